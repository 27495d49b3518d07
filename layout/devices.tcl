# ----------------------------------------------------------------------------
# devices.tcl  drawing helpers of the DCO's layout (Magic, SKY130)
#
# Every helper takes micrometres and paints the kit's Magic layers at explicit
# coordinates; no generator and no router is used. Distances snap to the
# 5 nm grid. A transistor is drawn as fingers in one diffusion with its
# sources strapped below on metal1, its drains strapped above on metal1 and its gates
# joined by a poly bar above the diffusion with a metal1 pad at its left end.
# ----------------------------------------------------------------------------

# micrometres, snapped to the 5 nm grid, as a Magic distance
proc u {x} { return [format "%.3fum" [expr {round($x / 0.005) * 0.005}]] }

# paint one rectangle of a layer
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# erase one rectangle of a layer
proc unrect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    erase $layer
}

# a port: a label on metal in the current cell, made a port
proc pin {name layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make
}

# label every port of a part's dict (name -> list of {layer x0 y0 x1 y1}) and
# return the dict with its coordinates rounded to 1 nm
proc label_ports {ports} {
    set rounded [dict create]
    dict for {name rects} $ports {
        foreach r $rects {
            pin $name {*}$r
            set r [lmap v $r { expr {[string is double $v] ? round($v * 1000) / 1000.0 : $v} }]
            dict lappend rounded $name $r
        }
    }
    return $rounded
}

# Geometry of the transistor helper (um). SD is one source or drain column:
# 0.06 to the gate, a 0.17 contact, 0.06 to the next gate (licon.11, licon.1).
set ::SD    0.29
set ::ENDC  0.13 ;# poly end cap past the diffusion (poly.8)
set ::PBAR  0.35 ;# poly bar that joins the gates, holds a 0.17 contact
set ::SBOT  0.60 ;# source strap: from y - SBOT to y - SBOT + 0.30
set ::DTOP  0.62 ;# drain strap: from y + w + DTOP to y + w + DTOP + 0.30

# mos kind x y w l nf: fingers left to right from (x, y), diffusion w high.
# kind is n, p, nlvt or plvt. Columns 0, 2, 4, ... are sources and 1, 3, ...
# drains. Returns a dict of metal1 rectangles: s (strap below), d (strap
# above), g (gate pad left of the diffusion) and bbox.
proc mos {kind x y w l nf} {
    switch $kind {
        n    { set dl ndiff; set cl ndc; set gl nfet }
        nlvt { set dl ndiff; set cl ndc; set gl nfetlvt }
        p    { set dl pdiff; set cl pdc; set gl pfet }
        plvt { set dl pdiff; set cl pdc; set gl pfetlvt }
        default { error "mos: unknown kind $kind" }
    }
    set sd $::SD
    set x1 [expr {$x + ($nf + 1) * $sd + $nf * $l}]
    set yt [expr {$y + $w}]
    rect $dl $x $y $x1 $yt
    # gates and the poly bar above them
    set yb0 [expr {$yt + $::ENDC}]
    set yb1 [expr {$yb0 + $::PBAR}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + ($i + 1) * $sd + $i * $l}]
        rect poly $gx [expr {$y - $::ENDC}] [expr {$gx + $l}] $yb1
        rect $gl $gx $y [expr {$gx + $l}] $yt
    }
    set glast [expr {$x1 - $sd}]
    rect poly [expr {$x - 0.62}] $yb0 $glast $yb1
    # gate contact and pad at the left end of the bar
    rect pc    [expr {$x - 0.52}] [expr {$yb0 + 0.09}] [expr {$x - 0.35}] [expr {$yb0 + 0.26}]
    rect li    [expr {$x - 0.70}] [expr {$yb0 + 0.09}] [expr {$x - 0.27}] [expr {$yb0 + 0.26}]
    rect mcon  [expr {$x - 0.52}] [expr {$yb0 + 0.09}] [expr {$x - 0.35}] [expr {$yb0 + 0.26}]
    set g [list [expr {$x - 0.90}] [expr {$yb0 + 0.03}] [expr {$x - 0.29}] [expr {$yb0 + 0.32}]]
    rect m1 {*}$g
    # source and drain columns with their straps
    set ys0 [expr {$y - $::SBOT}]
    set yd1 [expr {$yt + $::DTOP + 0.30}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * ($sd + $l)}]
        rect $cl  [expr {$cx + 0.06}] [expr {$y + 0.06}] [expr {$cx + 0.23}] [expr {$yt - 0.06}]
        rect li   [expr {$cx + 0.06}] [expr {$y - 0.02}] [expr {$cx + 0.23}] [expr {$yt + 0.02}]
        rect mcon [expr {$cx + 0.06}] [expr {$y + 0.06}] [expr {$cx + 0.23}] [expr {$yt - 0.06}]
        if {$i % 2 == 0} {
            rect m1 [expr {$cx + 0.03}] $ys0 [expr {$cx + 0.26}] [expr {$yt - 0.03}]
        } else {
            rect m1 [expr {$cx + 0.03}] [expr {$y + 0.03}] [expr {$cx + 0.26}] $yd1
        }
    }
    set s [list $x $ys0 $x1 [expr {$ys0 + 0.30}]]
    rect m1 {*}$s
    if {$nf >= 1} {
        set dx0 [expr {$x + $sd + $l}]
        set dx1 [expr {$x + (2 * (($nf - 1) / 2) + 1) * ($sd + $l) + $sd}]
        set d [list $dx0 [expr {$yd1 - 0.30}] $dx1 $yd1]
        rect m1 {*}$d
    }
    return [dict create s $s d $d g $g bbox [list [expr {$x - 0.90}] $ys0 $x1 $yd1]]
}

# Width of a transistor drawn by mos, from its left edge (gate pad included)
proc mos_width {l nf} { return [expr {0.90 + ($nf + 1) * $::SD + $nf * $l}] }

# Height of a transistor drawn by mos, strap to strap
proc mos_height {w} { return [expr {$w + $::SBOT + $::DTOP + 0.30}] }

# a substrate or well tap as a horizontal strip with metal1 over it
# kind p: p+ tap in the substrate; kind n: n+ tap (put it inside an nwell)
proc tap {kind x0 y0 x1} {
    if {$kind eq "p"} { set dl psd; set cl psc } else { set dl nsd; set cl nsc }
    set y1 [expr {$y0 + 0.53}]
    rect $dl $x0 $y0 $x1 $y1
    rect $cl   [expr {$x0 + 0.12}] [expr {$y0 + 0.18}] [expr {$x1 - 0.12}] [expr {$y0 + 0.35}]
    rect li    [expr {$x0 + 0.04}] [expr {$y0 + 0.18}] [expr {$x1 - 0.04}] [expr {$y0 + 0.35}]
    rect mcon  [expr {$x0 + 0.12}] [expr {$y0 + 0.18}] [expr {$x1 - 0.12}] [expr {$y0 + 0.35}]
    rect m1    [expr {$x0 + 0.06}] [expr {$y0 + 0.12}] [expr {$x1 - 0.06}] [expr {$y0 + 0.41}]
    return [list [expr {$x0 + 0.06}] [expr {$y0 + 0.12}] [expr {$x1 - 0.06}] [expr {$y0 + 0.41}]]
}

# an nwell rectangle
proc well {x0 y0 x1 y1} { rect nwell $x0 $y0 $x1 $y1 }

# Vias, centred on (cx, cy), with the metal around them on both sides.
proc via1 {cx cy} {
    rect m1 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
    rect m2 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
}
proc via2 {cx cy} {
    rect m2 [expr {$cx - 0.185}] [expr {$cy - 0.14}] [expr {$cx + 0.185}] [expr {$cy + 0.14}]
    rect m3 [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    rect via2 [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + 0.14}] [expr {$cy + 0.14}]
}
proc via3 {cx cy} {
    rect m3 [expr {$cx - 0.19}] [expr {$cy - 0.16}] [expr {$cx + 0.19}] [expr {$cy + 0.16}]
    rect m4 [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    rect via3 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
}

# a MIM capacitor (cap_mim_m3_1) of w by l with its lower-left plate corner at
# (x, y): the metal3 bottom plate 0.14 larger on each side (capm.3), the top
# plate contact 0.08 inside (capm.4). Returns dict top (metal4) and bot (metal3).
proc mim {x y w l} {
    set x1 [expr {$x + $w}]
    set y1 [expr {$y + $l}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x $y $x1 $y1
    rect mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    set top [list [expr {$x + 0.075}] [expr {$y + 0.075}] [expr {$x1 - 0.075}] [expr {$y1 - 0.075}]]
    rect m4 {*}$top
    return [dict create top $top bot [list [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]]]
}
