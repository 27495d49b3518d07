# ----------------------------------------------------------------------------
# dco_binary.tcl  binary bits 5 to 0 of the DCO fine bank
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# geometry (um)
# ----------------------------------------------------------------------------

set ::BINARY_LONG     20.0  ;# length of both long sinks of a unit
set ::BINARY_GAP      0.60  ;# diffusion gap between units
set ::BINARY_EDGE     2.60  ;# cell side to the array, holds the vss side straps
set ::BINARY_ROW      6.75  ;# row pitch, seven metal2 tracks per row
set ::BINARY_TRACK    0.50  ;# metal2 track pitch
set ::BINARY_RAIL     2.00  ;# supply strap width

# Units of the array, bottom row first; -1 is a dummy with every terminal on
# vss. Every bit is centred on the array (bit 0 as near as one unit allows) so
# that a linear gradient of threshold or thickness leaves the ratios alone.
set ::BINARY_PLAN {
    {5 5 5 5 5 5 5 5}
    {5 5 5 5 5 5 5 5}
    {4 4 4 4 4 4 4 4}
    {3 3 2 1 0 2 3 3}
    {3 3 2 -1 1 2 3 3}
    {4 4 4 4 4 4 4 4}
    {5 5 5 5 5 5 5 5}
    {5 5 5 5 5 5 5 5}
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# One unit: the long sinks XMFL (vss to fsm) and XMF (fsm to fsc) in one
# diffusion, gates joined by the row's poly bar below. Returns the left x of
# the three contact columns (vss, fsm, fsc).
proc binary_stack {x y w} {
    set sd   $::SD
    set long $::BINARY_LONG
    set x1   [expr {$x + 3 * $sd + 2 * $long}]
    set yt   [expr {$y + $w}]
    rect ndiff $x $y $x1 $yt

    foreach i {0 1} {
        set gx [expr {$x + $sd + $i * ($sd + $long)}]
        rect poly $gx [expr {$y - 0.48}] [expr {$gx + $long}] [expr {$yt + $::ENDC}]
        rect nfet $gx $y [expr {$gx + $long}] $yt
    }

    set columns {}
    foreach i {0 1 2} {
        set cx [expr {$x + $i * ($sd + $long)}]
        rect ndc  [expr {$cx + 0.06}] [expr {$y + 0.06}] [expr {$cx + 0.23}] [expr {$yt - 0.06}]
        rect li   [expr {$cx + 0.06}] [expr {$y - 0.02}] [expr {$cx + 0.23}] [expr {$yt + 0.02}]
        rect mcon [expr {$cx + 0.06}] [expr {$y + 0.06}] [expr {$cx + 0.23}] [expr {$yt - 0.06}]
        lappend columns $cx
    }
    return $columns
}

# metal1 over a contact column, from y0 to y1
proc binary_column {cx y0 y1} {
    rect m1 [expr {$cx + 0.03}] $y0 [expr {$cx + 0.26}] $y1
}

# metal1 to metal3
proc binary_via13 {cx cy} {
    via1 $cx $cy
    via2 $cx $cy
}

# vertical metal3 line centred on x
proc binary_trunk {x y0 y1 {half 0.20}} {
    rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

proc draw_binary {} {
    set sd     $::SD
    set unit_w [expr {3 * $sd + 2 * $::BINARY_LONG}]
    set pitch  [expr {$unit_w + $::BINARY_GAP}]
    set units  [llength [lindex $::BINARY_PLAN 0]]
    set rows   [llength $::BINARY_PLAN]
    set width  [expr {2 * $::BINARY_EDGE + ($units - 1) * $pitch + $unit_w}]
    set x_in   $::BINARY_EDGE
    set x_out  [expr {$width - $::BINARY_EDGE}]
    set rail   $::BINARY_RAIL

    # heights
    set row0      [expr {$rail + 0.30}]
    set array_top [expr {$row0 + ($rows - 1) * $::BINARY_ROW + 6.45}]
    set cb_y      [expr {$array_top + 1.00}]
    set sw_y      [expr {$cb_y + 1.72}]   ;# switch sources share the cascode drain strap
    set inv_y     [expr {$sw_y + 3.30}]
    set pinv_y    [expr {$inv_y + 1.64}]  ;# pfet source strap on the nfet drain strap
    set top       [expr {$inv_y + 2.68 + $rail}]

    # ------------------------------------------------------------------------
    # control block plan
    # ------------------------------------------------------------------------
    # Slots left to right hold bits 5 3 1 0 2 4. The wide bits have their
    # switches at the end of the slot nearest the middle, so pctrl stays short.
    set slot_gap   1.50
    set centre_gap 6.00
    set x 0.0
    foreach k {5 3 1 0 2 4} {
        set cb_w [mos_width 1.0 [expr {1 << $k}]]
        switch $k {
            5 - 3 {
                set cb   [expr {$x + 0.90}]
                set sw   [expr {$x + $cb_w - 3.03}]
                set fsc  [expr {$cb + 0.60}]
                set span $cb_w
            }
            1 - 0 {
                set sw   [expr {$x + 0.90}]
                set cb   [expr {$sw + 1.00}]
                set fsc  [expr {$cb + 1.30}]
                set span [expr {max($cb + $cb_w - 0.90, $sw + 2.73) - $x}]
            }
            default {
                set cb   [expr {$x + 0.90}]
                set sw   $cb
                set fsc  [expr {$cb + $cb_w - 1.50}]
                set span $cb_w
            }
        }
        dict set plan $k [list $cb $sw $fsc]
        set x [expr {$x + $span}]
        if {$k == 1} {
            set centre $x
            set x [expr {$x + $centre_gap}]
        } else {
            set x [expr {$x + $slot_gap}]
        }
    }
    set ctrl_w [expr {$x - $slot_gap}]
    set shift  [expr {round(($width - $ctrl_w) / 2.0 / 0.01) * 0.01}]
    foreach k {5 4 3 2 1 0} {
        lassign [dict get $plan $k] cb sw fsc
        set cb_x($k)   [expr {$cb + $shift}]
        set sw_x($k)   [expr {$sw + $shift}]
        set trunk(fsc$k)  [expr {$fsc + $shift}]
        set trunk(fine$k) [expr {$sw + $shift - 0.595}]
    }
    set centre    [expr {$centre + $shift}]
    set nfb_x     [expr {$centre + 1.00}]
    set pctrl_x   [expr {$centre + 3.00}]
    set pdump_x   [expr {$centre + 5.00}]
    set ctrl_left $shift
    set ctrl_right [expr {$shift + $ctrl_w}]

    # sink middles left of the control block, extra nfb trunks near the sides
    foreach k {5 4 3 2 1} i {0 1 2 3 4} {
        set trunk(fsm$k) [expr {$shift - 2.0 - $i}]
    }
    set nfb_side [list 30.0 [expr {round(($width - 30.0) / 0.01) * 0.01}]]

    # metal3 verticals, as {x half-width}, must keep clear of each other
    set verticals [list [list $nfb_x 0.60] [list $pctrl_x 0.20]]
    foreach {name xt} [array get trunk] { lappend verticals [list $xt 0.20] }
    foreach xt $nfb_side { lappend verticals [list $xt 0.60] }
    foreach k {5 4 3 2 1 0} { lappend verticals [list [expr {$sw_x($k) + 1.405}] 0.20] }
    set verticals [lsort -real -index 0 $verticals]
    foreach a [lrange $verticals 0 end-1] b [lrange $verticals 1 end] {
        lassign $a xa ha
        lassign $b xb hb
        if {$xb - $xa < $ha + $hb + 0.40} { error "dco_binary: metal3 at $xa and $xb too close" }
    }

    # ------------------------------------------------------------------------
    # long-channel array
    # ------------------------------------------------------------------------
    for {set r 0} {$r < $rows} {incr r} {
        set Y  [expr {$row0 + $r * $::BINARY_ROW}]
        set y0 [expr {$Y + 1.00}]
        set tap_y [expr {$Y + 5.85}]
        set bits [lindex $::BINARY_PLAN $r]

        # gate bar and nfb strap
        # The bar is broken under a dummy, whose gates go to vss instead, so
        # that LVS drops it as a shorted device.
        set bar [list $x_in]
        for {set i 0} {$i < $units} {incr i} {
            if {[lindex $bits $i] >= 0} continue
            set xd [expr {$x_in + $i * $pitch}]
            lappend bar [expr {$xd - 0.30}] [expr {$xd + $unit_w + 0.30}]
        }
        lappend bar $x_out
        foreach {b0 b1} $bar {
            rect poly $b0 [expr {$y0 - 0.48}] $b1 [expr {$y0 - 0.13}]
            rect pc   [expr {$b0 + 0.30}] [expr {$y0 - 0.39}] [expr {$b1 - 0.30}] [expr {$y0 - 0.22}]
        }
        rect li   $x_in [expr {$y0 - 0.39}] $x_out [expr {$y0 - 0.22}]
        rect mcon [expr {$x_in + 0.30}] [expr {$y0 - 0.39}] [expr {$x_out - 0.30}] [expr {$y0 - 0.22}]
        rect m1   $x_in $Y $x_out [expr {$y0 - 0.16}]
        foreach xt [concat $nfb_side $nfb_x] {
            foreach dx {-0.30 0.30} {
                binary_via13 [expr {$xt + $dx}] [expr {$Y + 0.42}]
            }
        }

        # track of each net in this row
        set nets {}
        foreach k [lsort -integer -decreasing -unique $bits] {
            if {$k < 0} continue
            if {$k > 0} { lappend nets fsm$k }
            lappend nets fsc$k
        }
        foreach net $nets {
            set track($net) [expr {$Y + 2.35 + [lsearch $nets $net] * $::BINARY_TRACK}]
            set reach($net) [list $trunk($net) $trunk($net)]
        }

        # sinks XMFL and XMF, and their columns
        for {set i 0} {$i < $units} {incr i} {
            set k [lindex $bits $i]
            set x [expr {$x_in + $i * $pitch}]
            set w [expr {$k == 5 ? 1.000 : 1.005}]  ;# bit 5 is drawn at W = 1 as in the schematic
            lassign [binary_stack $x $y0 $w] col_vss col_fsm col_fsc
            binary_column $col_vss [expr {$y0 + 0.03}] [expr {$tap_y + 0.30}]
            if {$k < 0} {
                binary_column $col_fsm [expr {$y0 + 0.03}] [expr {$tap_y + 0.30}]
                binary_column $col_fsc [expr {$y0 + 0.03}] [expr {$tap_y + 0.30}]
                # dummy gates joined above the diffusion, tied to the middle column
                set yt [expr {$y0 + $w}]
                rect poly [expr {$col_vss + $sd}] [expr {$yt + 0.13}] $col_fsc [expr {$yt + 0.48}]
                rect pc   [expr {$col_fsm + 0.06}] [expr {$yt + 0.22}] [expr {$col_fsm + 0.23}] [expr {$yt + 0.39}]
                rect li   [expr {$col_fsm + 0.06}] $yt [expr {$col_fsm + 0.23}] [expr {$yt + 0.47}]
                continue
            }
            set columns [list fsc$k $col_fsc]
            if {$k > 0} {
                lappend columns fsm$k $col_fsm
            } else {
                binary_column $col_fsm [expr {$y0 + 0.03}] [expr {$y0 + $w - 0.03}]
            }
            foreach {net cx} $columns {
                set ty [expr {$track($net) + 0.15}]
                binary_column $cx [expr {$y0 + 0.03}] [expr {$ty + 0.13}]
                via1 [expr {$cx + 0.145}] $ty
                lassign $reach($net) lo hi
                set reach($net) [list [expr {min($lo, $cx)}] [expr {max($hi, $cx + 0.29)}]]
            }
        }

        # tracks and their trunk vias
        foreach net $nets {
            lassign $reach($net) lo hi
            rect m2 [expr {$lo - 0.20}] $track($net) [expr {$hi + 0.20}] [expr {$track($net) + 0.30}]
            via2 $trunk($net) [expr {$track($net) + 0.15}]
            set ty [expr {$track($net) + 0.15}]
            if {![info exists span_y($net)]} { set span_y($net) [list $ty $ty] }
            lassign $span_y($net) lo hi
            set span_y($net) [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
        }

        # substrate tap and vss strap
        tap p 0.30 $tap_y [expr {$width - 0.30}]
        rect m1 0 $tap_y $width [expr {$Y + 6.45}]
    }

    # array trunks
    foreach k {5 4 3 2 1} {
        lassign $span_y(fsm$k) lo hi
        binary_trunk $trunk(fsm$k) [expr {$lo - 0.20}] [expr {$hi + 0.20}]
    }
    foreach k {5 4 3 2 1 0} {
        lassign $span_y(fsc$k) lo hi
        binary_trunk $trunk(fsc$k) [expr {$lo - 0.20}] [expr {$cb_y - 0.25}]
        binary_via13 $trunk(fsc$k) [expr {$cb_y - 0.45}]
    }
    set nfb_lo [expr {$row0 + 0.10}]
    set nfb_hi [expr {$row0 + ($rows - 1) * $::BINARY_ROW + 0.74}]
    foreach xt $nfb_side {
        binary_trunk $xt $nfb_lo $nfb_hi 0.60
    }
    binary_trunk $nfb_x $nfb_lo $top 0.60

    # ------------------------------------------------------------------------
    # cascodes, switches and inverters
    # ------------------------------------------------------------------------
    set pad_lo $width
    set pad_hi 0
    set ctrl_lo $width
    set ctrl_hi 0
    set dump_lo $width
    set dump_hi 0
    foreach k {5 4 3 2 1 0} {
        set cb $cb_x($k)
        set sw $sw_x($k)
        set sd_x [expr {$sw + 2.00}]

        # cascode XMFCB
        set cascode [mos nlvt $cb $cb_y 0.50 1.0 [expr {1 << $k}]]
        set pad_x [expr {$cb - 0.595}]
        via1 $pad_x [expr {$cb_y + 0.805}]
        set pad_lo [expr {min($pad_lo, $pad_x)}]
        set pad_hi [expr {max($pad_hi, $pad_x)}]

        # switches XMFS and XMFD on fs
        mos n $sw   $sw_y 0.42 0.15 1
        mos n $sd_x $sw_y 0.42 0.15 1
        lassign [dict get $cascode d] dx0 - dx1 -
        rect m1 [expr {min($sw, $dx0)}] [expr {$cb_y + 1.12}] \
                [expr {max($sd_x + 0.73, $dx1)}] [expr {$cb_y + 1.42}]

        # pctrl and pdump drains
        via1 [expr {$sw + 0.585}] [expr {$sw_y + 1.19}]
        rect m1 [expr {$sd_x + 0.44}] [expr {$sw_y + 1.04}] [expr {$sd_x + 0.73}] [expr {$sw_y + 1.94}]
        via1 [expr {$sd_x + 0.585}] [expr {$sw_y + 1.79}]
        rect m2 [expr {$sd_x + 0.435}] [expr {$sw_y + 1.66}] [expr {$sd_x + 0.735}] [expr {$sw_y + 2.90}]
        set ctrl_lo [expr {min($ctrl_lo, $sw + 0.585)}]
        set ctrl_hi [expr {max($ctrl_hi, $sw + 0.585)}]
        set dump_lo [expr {min($dump_lo, $sd_x + 0.585)}]
        set dump_hi [expr {max($dump_hi, $sd_x + 0.585)}]

        # inverter XMNFI and XMPFI
        mos n $sw $inv_y  0.42 0.15 1
        mos p $sw $pinv_y 0.42 0.15 1
        rect m1 [expr {$sw - 0.90}] [expr {$inv_y + 0.61}] [expr {$sw - 0.29}] [expr {$pinv_y + 0.87}]

        # fine and fine_off to the gates
        # fine comes in from the top edge. Run up from the bottom edge, it
        # crossed the array's fsc and fsm tracks and ran beside their trunks,
        # and the charge that each edge put there starved the bit for tens of
        # ns, because only the bit's own current takes it away.
        binary_trunk $trunk(fine$k) [expr {$sw_y + 0.525}] $top
        binary_via13 $trunk(fine$k) [expr {$sw_y + 0.725}]
        binary_via13 $trunk(fine$k) [expr {$inv_y + 0.725}]
        set off_x [expr {$sd_x - 0.595}]
        rect m1 [expr {$sw + 0.44}] [expr {$inv_y + 1.04}] [expr {$off_x + 0.16}] [expr {$inv_y + 1.34}]
        binary_via13 $off_x [expr {$inv_y + 1.19}]
        binary_via13 $off_x [expr {$sw_y + 0.725}]
        binary_trunk $off_x [expr {$sw_y + 0.525}] [expr {$inv_y + 1.39}]
    }

    # nfb to the cascode gates
    rect m2 [expr {$pad_lo - 0.20}] [expr {$cb_y + 0.66}] [expr {$pad_hi + 0.20}] [expr {$cb_y + 0.95}]
    foreach dx {-0.30 0.30} {
        via2 [expr {$nfb_x + $dx}] [expr {$cb_y + 0.805}]
    }

    # pctrl and pdump buses
    # pdump runs 1.3 um above pctrl, over the tap strip, to keep the two
    # switched lines from coupling along the whole control block.
    rect m2 [expr {$ctrl_lo - 0.20}] [expr {$sw_y + 1.04}] [expr {$ctrl_hi + 0.20}] [expr {$sw_y + 1.34}]
    rect m2 [expr {$dump_lo - 0.20}] [expr {$sw_y + 2.60}] [expr {$dump_hi + 0.20}] [expr {$sw_y + 2.90}]
    via2 $pctrl_x [expr {$sw_y + 1.19}]
    binary_trunk $pctrl_x [expr {$sw_y + 0.99}] $top
    rect m2 [expr {$pdump_x - 0.20}] [expr {$sw_y + 2.60}] [expr {$pdump_x + 0.20}] $top

    # substrate tap under the inverters
    tap p 0.30 [expr {$sw_y + 2.20}] [expr {$width - 0.30}]
    rect m1 0 [expr {$sw_y + 2.20}] $width [expr {$sw_y + 3.00}]

    # nwell and its tap under vdd
    well [expr {$ctrl_left - 1.00}] [expr {$inv_y + 1.20}] [expr {$ctrl_right + 1.00}] [expr {$inv_y + 4.20}]
    tap n [expr {$ctrl_left - 0.50}] [expr {$inv_y + 3.20}] [expr {$ctrl_right + 0.50}]

    # ------------------------------------------------------------------------
    # supplies
    # ------------------------------------------------------------------------
    tap p 0.30 0.70 [expr {$width - 0.30}]
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$top - $rail}] $width $top
    rect m1 0 0 1.50 [expr {$sw_y + 3.00}]
    rect m1 [expr {$width - 1.50}] 0 $width [expr {$sw_y + 3.00}]

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------
    set pins [dict create]
    foreach k {0 1 2 3 4 5} {
        set x $trunk(fine$k)
        dict set pins fine_$k [list [list m3 [expr {$x - 0.20}] [expr {$top - 1.00}] [expr {$x + 0.20}] $top]]
    }
    dict set pins nfb   [list [list m3 [expr {$nfb_x - 0.60}] [expr {$top - 1.00}] [expr {$nfb_x + 0.60}] $top]]
    dict set pins pctrl [list [list m3 [expr {$pctrl_x - 0.20}] [expr {$top - 1.00}] [expr {$pctrl_x + 0.20}] $top]]
    dict set pins pdump [list [list m2 [expr {$pdump_x - 0.20}] [expr {$top - 1.00}] [expr {$pdump_x + 0.20}] $top]]
    dict set pins vdd   [list [list m1 0 [expr {$top - $rail}] $width $top]]
    dict set pins vss   [list [list m1 0 0 $width $rail]]
    return [label_ports $pins]
}
