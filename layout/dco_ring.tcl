# ----------------------------------------------------------------------------
# dco_ring.tcl  current-starved ring, its mirror and the output buffer
# ----------------------------------------------------------------------------

namespace eval ring {
    variable pitch    9.40  ;# stage column
    variable inset    1.80  ;# column side to the diffusion, room for the n tap and gate pads
    variable first    26.40 ;# column of stage 1, stages 2 and 3 follow
    variable buf_tap  20.60 ;# n tap column of the buffer
    variable inv2_x   22.40 ;# MOP2, MON2
    variable inv1_x   25.00 ;# MOP1, MON1

    # control mirror
    variable bias_x   2.00  ;# MBASE and MND
    variable mpd_x    3.00
    variable mpm_x    8.20
    variable pctrl_x  4.00  ;# pctrl vertical, under MPD
    variable nctrl_x  9.50  ;# nctrl vertical, under MPM
    variable bias_tap 15.30
    variable mnd_y    16.50

    # heights
    variable rail     2.20  ;# vss strap
    variable y0       2.44  ;# lowest diffusion
    variable vdd_y    42.90
    variable height   44.90
    variable well_y   12.40 ;# nwell bottom under the inverter pfets
    variable well_mp  36.90 ;# nwell bottom under MPD and MPM

    # metal lines (centre y)
    variable track    {n1 9.00 n2 11.00 n3 13.00}
    variable out_y    12.43
    variable ob_y     14.00
    variable pbus_y   43.75
    variable nbus_y   0.55
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# y of a device whose source strap is the drain strap of one w high at y
proc ring_above {y w} { return [expr {$y + $w + $::DTOP + $::SBOT}] }

# y of a device w high whose drain strap is the source strap of one at y
proc ring_below {y w} { return [expr {$y - $w - $::DTOP - $::SBOT}] }

# centre of a rectangle
proc ring_centre {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# via1 and via2 stacked
proc ring_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# n tap as a vertical strip from y0 to y1, left side at x0, metal1 over it
proc ring_tap_column {x0 y0 y1} {
    set x1 [expr {$x0 + 0.53}]
    rect nsd  $x0 $y0 $x1 $y1
    rect nsc  [expr {$x0 + 0.18}] [expr {$y0 + 0.12}] [expr {$x0 + 0.35}] [expr {$y1 - 0.12}]
    rect li   [expr {$x0 + 0.18}] [expr {$y0 + 0.04}] [expr {$x0 + 0.35}] [expr {$y1 - 0.04}]
    rect mcon [expr {$x0 + 0.18}] [expr {$y0 + 0.12}] [expr {$x0 + 0.35}] [expr {$y1 - 0.12}]
    rect m1   [expr {$x0 + 0.12}] $y0 [expr {$x0 + 0.41}] $y1
}

# Extends the metal1 of every contact column of a mos device 0.03 past the
# diffusion at its open end. At W = 5 and 5.375 the cuts reach within 0.045
# of the column ends, and the helper's metal1 alone fails met1.5 there.
proc ring_column_ends {x y w l nf} {
    set yt [expr {$y + $w}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * ($::SD + $l)}]
        if {$i % 2 == 0} {
            rect m1 [expr {$cx + 0.03}] [expr {$yt - 0.10}] [expr {$cx + 0.26}] [expr {$yt + 0.03}]
        } else {
            rect m1 [expr {$cx + 0.03}] [expr {$y - 0.03}] [expr {$cx + 0.26}] [expr {$y + 0.10}]
        }
    }
}

# horizontal metal3 line of width w centred on y
proc ring_line {x0 x1 y {w 0.30}} {
    rect m3 $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

# ----------------------------------------------------------------------------
# one stage
# ----------------------------------------------------------------------------

# Stage column from c, bottom to top: MSNk, MNk, MPk and MSPk in four rows,
# each device on the strap of the one below. t_in and t_out are the tracks of
# the gate and of the node. Returns the x of the node jog.
proc ring_stage {c t_in t_out} {
    set x    [expr {$c + $ring::inset}]
    set y_sn $ring::y0
    set y_n  [ring_above $y_sn 4]
    set y_p  [ring_above $y_n 4]
    set y_sp [ring_above $y_p 4]
    set step [ring_above 0 5]

    # MSNk, bottom current source
    set msn [mos n $x $y_sn 4 0.5 8]

    # MNk and MPk, the inverter, on one node strap
    set mn [mos n $x $y_n 4 0.15 2]
    set mp [mos p $x $y_p 4 0.15 4]

    # MSPk, top current source
    # Even rows carry ap on their bottom strap and odd rows on their top
    # strap, which lets neighbouring rows share every strap.
    set rows {}
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$y_sp + $r * $step}]
        lappend rows [mos p $x $y 5 0.5 8]
        ring_column_ends $x $y 5 0.5 8
    }

    # ap straps to a rail on the right, vdd straps to the tap on the left
    set x1   [lindex [dict get [lindex $rows 0] s] 2]
    set ap_x [expr {$x1 + 0.20}]
    set r 0
    foreach m $rows {
        lassign [dict get $m s] - sy0 - sy1
        if {$r % 2 == 0} {
            rect m1 $x1 $sy0 [expr {$ap_x + 0.30}] $sy1
        } else {
            rect m1 [expr {$c + 0.12}] $sy0 $x $sy1
        }
        incr r
    }
    lassign [dict get [lindex $rows end] d] - dy0 dx1 dy1
    rect m1 $dx1 $dy0 [expr {$ap_x + 0.30}] $dy1
    rect m1 $ap_x [lindex [dict get [lindex $rows 0] s] 1] [expr {$ap_x + 0.30}] $dy1

    # n tap and vdd
    ring_tap_column $c [expr {$y_p + 0.12}] $ring::vdd_y

    # pctrl up to the bus
    set pads [lmap m $rows { ring_centre [dict get $m g] }]
    foreach p $pads { via1 {*}$p }
    set gx [lindex $pads 0 0]
    rect m2 [expr {$gx - 0.15}] [expr {[lindex $pads 0 1] - 0.13}] [expr {$gx + 0.15}] $ring::pbus_y
    via2 $gx $ring::pbus_y

    # nctrl down to the bus
    lassign [ring_centre [dict get $msn g]] kx ky
    via1 $kx $ky
    rect m2 [expr {$kx - 0.15}] [expr {$ring::nbus_y - 0.15}] [expr {$kx + 0.15}] [expr {$ky + 0.13}]

    # gate strip on the previous node, down to its track
    set sx [expr {$x - 0.755}]
    set sy [expr {min($t_in - 0.15, [lindex [dict get $mn g] 1])}]
    rect m1 [expr {$x - 0.90}] $sy [expr {$x - 0.61}] [lindex [dict get $mp g] 3]
    ring_stack $sx $t_in

    # node strap out to its jog
    set jx [expr {$x + 2.35}]
    set ny [expr {$y_p - 0.45}]
    rect m1 $x [expr {$ny - 0.15}] [expr {$jx + 0.16}] [expr {$ny + 0.15}]
    via1 $jx $ny
    rect m2 [expr {$jx - 0.15}] [expr {min($ny, $t_out) - 0.13}] [expr {$jx + 0.15}] [expr {max($ny, $t_out) + 0.13}]
    via2 $jx $t_out

    # CFk, fixed load over MSNk
    # The bottom plate reaches down to the vss strap for its via. The top
    # plate climbs on metal4 to the node track.
    set cf [mim [expr {$x + 1.20}] 2.70 3.0 3.0]
    lassign [dict get $cf bot] bx0 by0 bx1 -
    rect m3 $bx0 1.55 $bx1 $by0
    ring_stack [expr {$x + 2.70}] 1.75
    set lx [expr {$x + 3.85}]
    rect m4 [expr {$lx - 0.15}] [expr {[lindex [dict get $cf top] 3] - 0.20}] [expr {$lx + 0.15}] $t_out
    via3 $lx $t_out

    return $jx
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

proc draw_ring {} {
    set width  [expr {$ring::first + 3 * $ring::pitch}]
    set height $ring::height
    set vdd_y  $ring::vdd_y
    array set track $ring::track

    # ------------------------------------------------------------------------
    # supplies and wells
    # ------------------------------------------------------------------------
    rect m1 0 0 $width $ring::rail
    tap p 0.30 1.50 [expr {$width - 0.30}]
    rect m1 0 $vdd_y $width $height
    tap n 1.80 $vdd_y [expr {$width - 0.50}]
    well 1.50 $ring::well_mp [expr {$width - 0.30}] [expr {$height - 0.50}]
    well 20.30 $ring::well_y [expr {$width - 0.30}] [expr {$height - 0.50}]

    # ------------------------------------------------------------------------
    # control mirror
    # ------------------------------------------------------------------------
    set bx   $ring::bias_x
    set pc_x $ring::pctrl_x
    set nc_x $ring::nctrl_x

    # MBASE, base current, four rows of four fingers
    # The bottom straps of rows 1 and 3 carry pctrl, the other straps vss.
    set rows {}
    for {set r 0} {$r < 4} {incr r} {
        lappend rows [mos n $bx [expr {$ring::y0 + $r * [ring_above 0 2]}] 2 4 4]
    }
    set bx1 [lindex [dict get [lindex $rows 0] s] 2]
    set vss_x [expr {$bx1 + 0.20}]
    foreach r {1 3} {
        lassign [dict get [lindex $rows $r] s] - sy0 - sy1
        via1 $pc_x [expr {($sy0 + $sy1) / 2.0}]
    }
    lassign [dict get [lindex $rows 2] s] - sy0 - sy1
    rect m1 $bx1 $sy0 [expr {$vss_x + 0.50}] $sy1

    # nbf strip on the gate pads, pin at the bottom
    lassign [dict get [lindex $rows 0] g] gx0 gy0
    lassign [dict get [lindex $rows 3] g] - - - gy1
    rect m1 $gx0 $gy0 [expr {$gx0 + 0.29}] $gy1
    set nbf_x [expr {$gx0 + 0.145}]
    ring_stack $nbf_x [expr {$gy0 + 0.145}]
    rect m3 [expr {$nbf_x - 0.20}] 0 [expr {$nbf_x + 0.20}] [expr {$gy0 + 0.31}]

    # substrate tap above MBASE, with the vss rail on the right
    lassign [dict get [lindex $rows 3] d] - ty0
    set mnd_y $ring::mnd_y
    tap p $bx $ring::bias_tap $bx1
    rect m1 $bx $ty0 [expr {$vss_x + 0.50}] [expr {$mnd_y - 0.30}]
    rect m1 $vss_x 0 [expr {$vss_x + 0.50}] [expr {$mnd_y - 0.30}]

    # MND, nctrl diode
    set mnd [mos n $bx $mnd_y 5.375 4 4]
    ring_column_ends $bx $mnd_y 5.375 4 4
    lassign [dict get $mnd g] gx0 gy0 gx1
    lassign [dict get $mnd d] dx0 dy0 - dy1
    rect m1 $gx0 $gy0 $gx1 $dy1
    rect m1 $gx0 $dy0 $dx0 $dy1
    via1 $nc_x [expr {($dy0 + $dy1) / 2.0}]

    # MPD, pctrl diode, and MPM, mirror to nctrl
    set mp_y [expr {$vdd_y - 5.0 - $::DTOP}]
    set mpd [mos p $ring::mpd_x $mp_y 5 0.5 4]
    set mpm [mos p $ring::mpm_x $mp_y 5 0.5 4]
    ring_column_ends $ring::mpd_x $mp_y 5 0.5 4
    ring_column_ends $ring::mpm_x $mp_y 5 0.5 4
    via1 $pc_x [expr {$mp_y - 0.45}]
    via1 $nc_x [expr {$mp_y - 0.45}]
    lassign [ring_centre [dict get $mpd g]] dx gy
    lassign [ring_centre [dict get $mpm g]] mx -
    via1 $dx $gy
    via1 $mx $gy
    rect m2 [expr {$dx - 0.16}] [expr {$gy - 0.15}] [expr {$mx + 0.16}] [expr {$gy + 0.15}]

    # pctrl and nctrl verticals
    rect m2 [expr {$pc_x - 0.15}] 0.86 [expr {$pc_x + 0.15}] [expr {$ring::pbus_y + 0.14}]
    via2 $pc_x 1.00
    rect m3 [expr {$pc_x - 0.20}] 0 [expr {$pc_x + 0.20}] 1.20
    via2 $pc_x $ring::pbus_y
    rect m2 [expr {$nc_x - 0.15}] [expr {$ring::nbus_y - 0.15}] [expr {$nc_x + 0.15}] [expr {$mp_y - 0.32}]

    # ------------------------------------------------------------------------
    # output buffer
    # ------------------------------------------------------------------------
    set b1 $ring::inv1_x
    set b2 $ring::inv2_x
    set y_p [ring_above [ring_above $ring::y0 4] 4]
    ring_tap_column $ring::buf_tap [expr {$y_p + 0.12}] $vdd_y

    # MON2 and MOP2, output inverter on ob
    set mon2 [mos n $b2 [ring_below $y_p 3] 3 0.15 1]
    set mop2 [mos p $b2 $y_p 3 0.15 2]
    rect m1 [expr {$b2 - 0.90}] [lindex [dict get $mon2 g] 1] [expr {$b2 - 0.61}] [lindex [dict get $mop2 g] 3]
    rect m1 $b2 0 [expr {$b2 + 0.73}] [lindex [dict get $mon2 s] 3]

    # MON1 and MOP1, buffer inverter on n3
    set mon1 [mos n $b1 [ring_below $y_p 1] 1 0.15 1]
    set mop1 [mos p $b1 $y_p 2 0.15 1]
    rect m1 [expr {$b1 - 0.90}] [lindex [dict get $mon1 g] 1] [expr {$b1 - 0.61}] [lindex [dict get $mop1 g] 3]
    rect m1 $b1 0 [expr {$b1 + 0.73}] [lindex [dict get $mon1 s] 3]

    # pfet sources to the tap columns
    lassign [dict get $mop2 d] - vy0 - vy1
    lassign [dict get $mop1 d] - py0
    rect m1 [expr {$ring::buf_tap + 0.12}] $vy0 [expr {$ring::first + 0.41}] $vy1
    rect m1 [expr {$b1 + 0.44}] $py0 [expr {$b1 + 0.73}] $vy1

    # ob, over MOP2 to its gate strip
    set ny [expr {$y_p - 0.45}]
    set oy $ring::ob_y
    via1 [expr {$b1 + 0.365}] $ny
    rect m2 [expr {$b1 + 0.215}] [expr {$ny - 0.13}] [expr {$b1 + 0.515}] [expr {$oy + 0.15}]
    rect m2 [expr {$b2 - 0.915}] [expr {$oy - 0.15}] [expr {$b1 + 0.515}] [expr {$oy + 0.15}]
    via1 [expr {$b2 - 0.755}] $oy

    # out, to the left side
    set ox [expr {$b2 + 0.585}]
    ring_stack $ox $ring::out_y
    ring_line 0 [expr {$ox + 0.165}] $ring::out_y

    # ------------------------------------------------------------------------
    # ring
    # ------------------------------------------------------------------------
    # Stage 1 is next to the buffer. Each node runs on its own track to the
    # right side, and n3 also reaches back over stages 2 and 1 to the buffer.
    set input {1 n3 2 n1 3 n2}
    foreach k {1 2 3} {
        set c [expr {$ring::first + ($k - 1) * $ring::pitch}]
        set jog($k) [ring_stage $c $track([dict get $input $k]) $track(n$k)]
    }
    foreach k {1 2} {
        ring_line [expr {$jog($k) - 0.165}] $width $track(n$k)
    }
    set n3_x [expr {$b1 - 0.755}]
    ring_line [expr {$n3_x - 0.19}] $width $track(n3)
    ring_stack $n3_x $track(n3)

    # control buses
    set drop [expr {$ring::first + 2 * $ring::pitch + $ring::inset - 0.595}]
    ring_line [expr {$pc_x - 0.165}] [expr {$drop + 0.165}] $ring::pbus_y
    rect m2 [expr {$nc_x - 0.15}] [expr {$ring::nbus_y - 0.15}] [expr {$drop + 0.15}] [expr {$ring::nbus_y + 0.15}]

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------
    set ports [dict create]
    dict set ports vss   [list [list m1 0 0 $width $ring::rail]]
    dict set ports vdd   [list [list m1 0 $vdd_y $width $height]]
    dict set ports pctrl [list [list m3 [expr {$pc_x - 0.20}] 0 [expr {$pc_x + 0.20}] 1.20]]
    dict set ports nbf   [list [list m3 [expr {$nbf_x - 0.20}] 0 [expr {$nbf_x + 0.20}] 1.20]]
    foreach k {1 2 3} {
        set y $track(n$k)
        ring_line [expr {$width - 2.0}] $width $y 0.40
        dict set ports n$k [list [list m3 [expr {$width - 2.0}] [expr {$y - 0.20}] $width [expr {$y + 0.20}]]]
    }
    ring_line 0 2.0 $ring::out_y 0.40
    dict set ports out   [list [list m3 0 [expr {$ring::out_y - 0.20}] 2.0 [expr {$ring::out_y + 0.20}]]]

    return [label_ports $ports]
}
