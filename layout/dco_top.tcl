# ----------------------------------------------------------------------------
# dco_top.tcl  top cell of the DCO: parts, supplies and wiring
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# floorplan (um)
# ----------------------------------------------------------------------------
#
#   +-- vss ring (metal5) ---------- unit_0..30 -- fine_5..0 -------+
#   | +-- vdd ring (metal5) -------------|-|-|-|------|-|-|------+ |
#   | |  ring   | | coarse n3 | | buses    | | | |      | | |      | |
#   | |         | | coarse n2 | |          | | | |      | | |      | |
#   | |         | | coarse n1 | |          | | | |      | | |      | |
#   | |  ======== channel: pctrl nbf pdump nfb ncas nfa ==========  | |
#   | |  bias   | | units                 | | binary              | |
#   | |         |                                                   | |
#   | +------------------------------------------------------------+ |
#   +----------------------------------------------------------------+
#
# Between the cells of a row run two metal4 verticals (vss, vdd) that take
# each cell's metal1 straps at their ends and reach the metal5 rings. The
# ring and the banks face each other across the n1..n3 jogs alone. The
# fine controls leave at the top edge, clear of the banks' bias lines.

set ::TOP_RING    3.0   ;# width of each metal5 ring
set ::TOP_RGAP    2.0   ;# between the two rings
set ::TOP_GAP     8.0   ;# supply gap between cells: clear, vss, clear, vdd, clear
set ::TOP_VERT    2.0   ;# width of a metal4 supply vertical
set ::TOP_JOG     1.0   ;# pitch of the n1..n3 jogs and the coarse buses
set ::TOP_TRACK   1.0   ;# pitch of the channel tracks
set ::TOP_STACKED 1.0   ;# between the stacked coarse banks

# bottom to top
set ::TOP_TRACKS {nfa ncas nfb pdump nbf pctrl}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# metal4 to metal5
proc via4 {cx cy} {
    rect m4 [expr {$cx - 0.60}] [expr {$cy - 0.60}] [expr {$cx + 0.60}] [expr {$cy + 0.60}]
    rect m5 [expr {$cx - 0.75}] [expr {$cy - 0.75}] [expr {$cx + 0.75}] [expr {$cy + 0.75}]
    rect via4 [expr {$cx - 0.60}] [expr {$cy - 0.60}] [expr {$cx + 0.60}] [expr {$cy + 0.60}]
}

# metal1 to metal4, one stack; the metal3 pad is widened to its minimum area
proc stack14 {cx cy} {
    via1 $cx $cy
    via2 $cx $cy
    via3 $cx $cy
    rect m3 [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]
}

# one via of the layer pair from metal2 to metal3
proc via23 {cx cy} { via2 $cx $cy }

# a rectangular frame of a layer
proc frame {layer x0 y0 x1 y1 w} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
}

# place a part with its bbox lower-left at (x, y) and remember its offset
proc place {part inst x y} {
    global bbox place_at
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $part
    identify $inst
    lassign $bbox($part) bx0 by0 bx1 by1
    set place_at($inst) [list $part [expr {$x - $bx0}] [expr {$y - $by0}] \
                             $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]]
}

# edges of a placed part: x0 y0 x1 y1
proc edges {inst} {
    global place_at
    return [lrange $place_at($inst) 3 6]
}

# the rectangles of a port of a placed part, in the top cell's coordinates
proc port_rects {inst name} {
    global pins place_at
    lassign $place_at($inst) part ox oy
    set out {}
    foreach r [dict get $pins($part) $name] {
        lassign $r layer x0 y0 x1 y1
        lappend out [list $layer [expr {$x0 + $ox}] [expr {$y0 + $oy}] \
                         [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    }
    return $out
}

# the one rectangle of a port that lies on the given edge
proc port_on {inst name side} {
    lassign [edges $inst] ex0 ey0 ex1 ey1
    set found {}
    foreach r [port_rects $inst $name] {
        lassign $r layer x0 y0 x1 y1
        switch $side {
            left   { set on [expr {abs($x0 - $ex0) < 0.01}] }
            right  { set on [expr {abs($x1 - $ex1) < 0.01}] }
            bottom { set on [expr {abs($y0 - $ey0) < 0.01}] }
            top    { set on [expr {abs($y1 - $ey1) < 0.01}] }
        }
        if {$on} { lappend found $r }
    }
    if {[llength $found] != 1} {
        error "dco: port $name of $inst has [llength $found] rectangles on its $side edge"
    }
    return [lindex $found 0]
}

# the metal1 supply strap of a placed part: vss along its bottom, vdd along its top
proc strap {inst name} {
    lassign [edges $inst] ex0 ey0 ex1 ey1
    foreach r [port_rects $inst $name] {
        lassign $r layer x0 y0 x1 y1
        if {$layer ne "m1" && $layer ne "metal1"} continue
        if {abs($x0 - $ex0) > 0.01 || abs($x1 - $ex1) > 0.01} continue
        if {$name eq "vss" && abs($y0 - $ey0) < 0.01} { return [list $y0 $y1] }
        if {$name eq "vdd" && abs($y1 - $ey1) < 0.01} { return [list $y0 $y1] }
    }
    error "dco: $inst has no full-width metal1 $name strap on its edge"
}

# A supply gap from x: the vss vertical and the vdd vertical, as their centres
proc gap_verticals {x} {
    set vss [expr {$x + 1.5 + $::TOP_VERT / 2}]
    set vdd [expr {$vss + $::TOP_VERT + 1.0}]
    return [list $vss $vdd]
}

# a cell's strap end carried into a gap to the vertical at xv; the stacks
# onto the vertical are placed afterwards by stacks_on, once per height
proc strap_to {inst name side xv} {
    global stack_rows
    lassign [edges $inst] ex0 ey0 ex1 ey1
    lassign [strap $inst $name] y0 y1
    set half [expr {$::TOP_VERT / 2}]
    if {$side eq "left"} {
        rect m1 [expr {$xv - $half}] $y0 [expr {$ex0 + 0.10}] $y1
    } else {
        rect m1 [expr {$ex1 - 0.10}] $y0 [expr {$xv + $half}] $y1
    }
    lappend stack_rows($xv) [list $y0 $y1]
}

# metal1 to metal4 stacks on a vertical, over the union of its strap ends
proc stacks_on {xv} {
    global stack_rows
    set spans {}
    foreach span [lsort -real -index 0 $stack_rows($xv)] {
        lassign $span y0 y1
        if {[llength $spans] && $y0 <= [lindex $spans end 1]} {
            lset spans end 1 [expr {max($y1, [lindex $spans end 1])}]
        } else {
            lappend spans $span
        }
    }
    foreach span $spans {
        lassign $span y0 y1
        set n [expr {int(($y1 - $y0 - 0.50) / 0.80) + 1}]
        set yc0 [expr {($y0 + $y1) / 2 - ($n - 1) * 0.40}]
        for {set i 0} {$i < $n} {incr i} {
            foreach dx {-0.45 0.45} {
                stack14 [expr {$xv + $dx}] [expr {$yc0 + $i * 0.80}]
            }
        }
    }
}

# A pin on a part's top edge continued on metal3: a metal2 pin changes layer
# just outside the part. Returns the centre x and the y where metal3 starts.
proc up_to_m3 {inst net} {
    lassign [port_on $inst $net top] lp px0 py0 px1 py1
    set xc [expr {($px0 + $px1) / 2}]
    if {$lp eq "m2" || $lp eq "metal2"} {
        rect m2 $px0 [expr {$py1 - 0.20}] $px1 [expr {$py1 + 0.80}]
        via23 $xc [expr {$py1 + 0.50}]
        return [list $xc [expr {$py1 + 0.30}]]
    }
    return [list $xc [expr {$py1 - 0.20}]]
}

# a metal4 vertical from y0 to y1 ending on a metal5 ring at yv
proc vertical {xv y0 y1 yv} {
    set half [expr {$::TOP_VERT / 2}]
    rect m4 [expr {$xv - $half}] $y0 [expr {$xv + $half}] $y1
    via4 $xv $yv
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

proc draw_dco {} {
    global bbox
    set ring  $::TOP_RING
    set inner [expr {$ring + $::TOP_RGAP}]
    set edge  [expr {2 * $ring + $::TOP_RGAP + 2.0}]

    foreach part {dco_ring dco_coarse dco_units dco_binary dco_bias} {
        lassign $bbox($part) x0 y0 x1 y1
        set w($part) [expr {$x1 - $x0}]
        set h($part) [expr {$y1 - $y0}]
    }

    # ------------------------------------------------------------------------
    # bottom row: bias, units, binary
    # ------------------------------------------------------------------------
    # The banks are placed against the channel, so that their bias pins
    # reach it by short stubs and no long bias stub runs beside a control
    # line. They share a bottom edge, so that their vss straps meet in the
    # gap between them.
    set base [expr {$edge + 1.0}]
    set row_top [expr {$base + max($h(dco_bias), $h(dco_units), $h(dco_binary))}]
    set banks_y [expr {$row_top - max($h(dco_units), $h(dco_binary))}]
    set x $edge
    set gaps_bottom {}
    foreach {part inst y} [list dco_bias bias $base dco_units units $banks_y dco_binary binary $banks_y] {
        lappend gaps_bottom $x
        set x [expr {$x + $::TOP_GAP}]
        place $part $inst $x $y
        set x [expr {$x + $w($part)}]
    }
    lappend gaps_bottom $x
    set right_bottom [expr {$x + $::TOP_GAP}]

    # ------------------------------------------------------------------------
    # channel
    # ------------------------------------------------------------------------
    set track0 [expr {$row_top + 2.0}]
    foreach net $::TOP_TRACKS {
        set track($net) [expr {$track0 + [lsearch $::TOP_TRACKS $net] * $::TOP_TRACK}]
    }
    set top_base [expr {$track0 + ([llength $::TOP_TRACKS] - 1) * $::TOP_TRACK + 2.0}]

    # ------------------------------------------------------------------------
    # top row: the ring beside the three coarse banks
    # ------------------------------------------------------------------------
    set stack_h [expr {3 * $h(dco_coarse) + 2 * $::TOP_STACKED}]
    set row_h   [expr {max($h(dco_ring), $stack_h)}]
    set x $edge
    set gap_ring $x
    set x [expr {$x + $::TOP_GAP}]
    place dco_ring ring $x [expr {$top_base + ($row_h - $h(dco_ring)) / 2}]
    set x [expr {$x + $w(dco_ring)}]
    set jog_x0 [expr {$x + 1.5}]
    set x [expr {$jog_x0 + 3 * $::TOP_JOG + 1.0}]
    set bank_y [expr {$top_base + ($row_h - $stack_h) / 2}]
    foreach k {1 2 3} {
        place dco_coarse coarse$k $x [expr {$bank_y + ($k - 1) * ($h(dco_coarse) + $::TOP_STACKED)}]
    }
    set x [expr {$x + $w(dco_coarse)}]
    set bus_x0 [expr {$x + 1.5}]
    set gap_bus [expr {$bus_x0 + 6 * $::TOP_JOG}]
    set right_top [expr {$gap_bus + $::TOP_GAP}]
    set top_end [expr {$top_base + $row_h}]

    # ------------------------------------------------------------------------
    # supply rings
    # ------------------------------------------------------------------------
    set width  [expr {max($right_bottom, $right_top) + $edge}]
    set height [expr {$top_end + 1.0 + $edge}]
    frame m5 0 0 $width $height $ring
    frame m5 $inner $inner [expr {$width - $inner}] [expr {$height - $inner}] $ring
    set vss_lo [expr {$ring / 2}]
    set vdd_lo [expr {$inner + $ring / 2}]
    set vss_hi [expr {$height - $ring / 2}]
    set vdd_hi [expr {$height - $inner - $ring / 2}]

    # ------------------------------------------------------------------------
    # supply verticals of the bottom row
    # ------------------------------------------------------------------------
    set cells {bias units binary}
    for {set i 0} {$i <= 3} {incr i} {
        lassign [gap_verticals [lindex $gaps_bottom $i]] xs xd
        set left  [expr {$i > 0 ? [lindex $cells [expr {$i - 1}]] : ""}]
        set right [expr {$i < 3 ? [lindex $cells $i] : ""}]
        set top $base
        set vss_top $base
        foreach inst [list $left $right] side {right left} {
            if {$inst eq ""} continue
            strap_to $inst vss $side $xs
            strap_to $inst vdd $side $xd
            set top [expr {max($top, [lindex [edges $inst] 3])}]
            set vss_top [expr {max($vss_top, [lindex [strap $inst vss] 1])}]
        }
        vertical $xs [expr {$vss_lo - 0.60}] $vss_top $vss_lo
        vertical $xd [expr {$vdd_lo - 0.60}] $top $vdd_lo
        stacks_on $xs
        stacks_on $xd
    }

    # ------------------------------------------------------------------------
    # supply verticals of the top row
    # ------------------------------------------------------------------------
    set banks {coarse1 coarse2 coarse3}
    # The ring takes its supplies on its left only and the banks on their
    # right only, so that n1..n3 cross no supply stacks.
    foreach x [list $gap_ring $gap_bus] left [list {} $banks] right [list ring {}] {
        lassign [gap_verticals $x] xs xd
        set bottom $top_end
        foreach group [list $left $right] side {right left} {
            foreach inst $group {
                strap_to $inst vss $side $xs
                strap_to $inst vdd $side $xd
                set bottom [expr {min($bottom, [lindex [edges $inst] 1])}]
            }
        }
        vertical $xs $bottom [expr {$vss_hi + 0.60}] $vss_hi
        vertical $xd $bottom [expr {$vdd_hi + 0.60}] $vdd_hi
        stacks_on $xs
        stacks_on $xd
    }

    # ------------------------------------------------------------------------
    # ring nodes to their coarse banks
    # ------------------------------------------------------------------------
    # n_k leaves the ring on its own layer, jogs on the other layer of the
    # metal2/metal3 pair and enters bank k on the bank's pin layer.
    foreach k {1 2 3} {
        lassign [port_on ring n$k right] lr rx0 ry0 rx1 ry1
        lassign [port_on coarse$k n1 left] lb bx0 by0 bx1 by1
        set xj [expr {$jog_x0 + ($k - 1) * $::TOP_JOG}]
        set ya [expr {($ry0 + $ry1) / 2}]
        set yb [expr {($by0 + $by1) / 2}]
        rect $lr [expr {$rx1 - 0.20}] [expr {$ya - 0.15}] [expr {$xj + 0.20}] [expr {$ya + 0.15}]
        rect $lb [expr {$xj - 0.20}] [expr {$yb - 0.15}] [expr {$bx0 + 0.20}] [expr {$yb + 0.15}]
        if {$lr eq $lb} {
            set lj [expr {$lr eq "m3" ? "m2" : "m3"}]
        } else {
            error "dco: n$k is on $lr at the ring and on $lb at the bank"
        }
        rect $lj [expr {$xj - 0.15}] [expr {min($ya, $yb) - 0.15}] \
                 [expr {$xj + 0.15}] [expr {max($ya, $yb) + 0.15}]
        via23 $xj $ya
        via23 $xj $yb
    }

    # ------------------------------------------------------------------------
    # coarse control buses
    # ------------------------------------------------------------------------
    foreach k {5 4 3 2 1 0} {
        set xb [expr {$bus_x0 + (5 - $k) * $::TOP_JOG + 0.5}]
        set lo $height
        set hi 0
        foreach inst $banks {
            lassign [port_on $inst coarse_$k right] lp px0 py0 px1 py1
            set yc [expr {($py0 + $py1) / 2}]
            rect $lp [expr {$px1 - 0.20}] [expr {$yc - 0.15}] [expr {$xb + 0.20}] [expr {$yc + 0.15}]
            via23 $xb $yc
            set lo [expr {min($lo, $yc)}]
            set hi [expr {max($hi, $yc)}]
        }
        set lbus [expr {$lp eq "m3" ? "m2" : "m3"}]
        set bus [list [expr {$xb - 0.15}] [expr {$lo - 0.15}] [expr {$xb + 0.15}] [expr {$hi + 0.15}]]
        rect $lbus {*}$bus
        pin coarse_$k $lbus {*}$bus
    }

    # ------------------------------------------------------------------------
    # channel nets
    # ------------------------------------------------------------------------
    # Every pin facing the channel rises (or falls) on metal3 to its net's
    # metal2 track; a metal2 pin first changes to metal3 just outside its cell.
    set taps {
        bias   {nbf nfb nfa ncas pdump pctrl}
        units  {nfa ncas pdump pctrl}
        binary {nfb pdump pctrl}
    }
    set stubs {}
    dict for {inst nets} $taps {
        foreach net $nets {
            lassign [up_to_m3 $inst $net] xc y0
            set ty $track($net)
            rect m3 [expr {$xc - 0.20}] $y0 [expr {$xc + 0.20}] [expr {$ty + 0.30}]
            via23 $xc [expr {$ty + 0.15}]
            lappend stubs [list $xc $y0 [expr {$ty + 0.30}] $net]
            lappend reach($net) $xc
        }
    }
    foreach net {pctrl nbf} {
        lassign [port_on ring $net bottom] lp px0 py0 px1 py1
        if {$lp ne "m3" && $lp ne "metal3"} { error "dco: ring pin $net must be on metal3" }
        set xc [expr {($px0 + $px1) / 2}]
        set ty $track($net)
        rect m3 [expr {$xc - 0.20}] $ty [expr {$xc + 0.20}] [expr {$py0 + 0.20}]
        via23 $xc [expr {$ty + 0.15}]
        lappend stubs [list $xc $ty [expr {$py0 + 0.20}] $net]
        lappend reach($net) $xc
    }
    foreach a $stubs {
        foreach b $stubs {
            lassign $a xa ya0 ya1 na
            lassign $b xb yb0 yb1 nb
            if {$na eq $nb} continue
            if {abs($xa - $xb) < 0.80 && $ya0 < $yb1 + 0.30 && $yb0 < $ya1 + 0.30} {
                error "dco: channel stubs of $na and $nb collide at x = $xa"
            }
        }
    }
    foreach net $::TOP_TRACKS {
        set xs [lsort -real $reach($net)]
        rect m2 [expr {[lindex $xs 0] - 0.25}] $track($net) \
                [expr {[lindex $xs end] + 0.25}] [expr {$track($net) + 0.30}]
    }

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------
    # Unit and fine controls rise on metal3 from the banks' top edges, over
    # the channel and the free space right of the top row, to the top edge,
    # so that they cross no bias line of the banks.
    set controls {}
    for {set i 0} {$i <= 30} {incr i} { lappend controls units unit_$i }
    foreach k {5 4 3 2 1 0} { lappend controls binary fine_$k }
    foreach {inst net} $controls {
        lassign [up_to_m3 $inst $net] xc y0
        if {$xc < $right_top + 2.0} { error "dco: control $net at x = $xc runs into the top row" }
        rect m3 [expr {$xc - 0.20}] $y0 [expr {$xc + 0.20}] $height
        pin $net m3 [expr {$xc - 0.20}] [expr {$height - 1.0}] [expr {$xc + 0.20}] $height
        lappend controls_x [list $xc $y0 $net]
    }
    foreach a $controls_x {
        lassign $a xa ya na
        foreach b $stubs {
            lassign $b xb yb0 yb1 nb
            if {abs($xa - $xb) < 0.80 && $ya < $yb1 + 0.30} {
                error "dco: control $na crosses the channel stub of $nb at x = $xa"
            }
        }
    }

    # nbias and out to the left edge
    foreach {inst net} {bias nbias ring out} {
        lassign [port_on $inst $net left] lp px0 py0 px1 py1
        rect $lp 0 $py0 [expr {$px0 + 0.20}] $py1
        pin $net $lp 0 $py0 1.0 $py1
    }

    # supplies on their rings
    pin vss m5 0 0 $width $ring
    pin vdd m5 $inner $inner [expr {$width - $inner}] [expr {$inner + $ring}]
}
