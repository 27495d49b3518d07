# ----------------------------------------------------------------------------
# dco_coarse.tcl  coarse MIM bank of one ring node
# ----------------------------------------------------------------------------

namespace eval coarse {
    variable side     1.57  ;# unit MIM plate
    variable near     0.84  ;# plate spacing inside one bit (capm.2a)
    variable far      1.48  ;# between bits, 1.34 from a plate to the other metal3 (capm.11)
    variable x0       1.50  ;# array origin
    variable y0       11.85 ;# 1.34 above the highest control line
    variable margin   1.50  ;# keeps a neighbour's metal3 at the cell side clear of capm.11
    variable rail     1.60  ;# supply strap height
    variable track    0.20  ;# cb track width

    # switch and holder rows
    variable ptap     0.55
    variable top_n    3.90  ;# top of every switch diffusion
    variable bottom_p 5.12  ;# holder sources sit on the switch drain strap
    variable n1_y     6.58  ;# n1 rail, level with the drain strap of the 0.84 um holder
    variable ntap     7.35  ;# 0.6 clear of the n1 rail, which lowers its coupling to vdd
    variable well     {2.40 4.80 20.20 8.10}
    variable n1_x     1.20  ;# n1 stack, metal1 to metal3
    variable n1_via3  0.50

    # Sites of the array, bottom row first. -1 is an empty site, which carries
    # the via tab of the bit above it.
    variable plan {
        {5 5 5 5 5 5 5 5}
        {5 5 5 5 5 5 5 5}
        {4 4 4 4 4 4 4 4}
        {3 3 2 1 -1 2 3 3}
        {3 3 2 1 0 2 3 3}
        {4 4 4 4 4 4 4 4}
        {5 5 5 5 5 5 5 5}
        {5 5 5 5 5 5 5 5}
    }

    # Switch slots left to right. Each holds the switch with its holder above
    # it: bit, diffusion x, cb track x, control line y, switch W and nf,
    # holder W.
    variable slots {
        3  3.090  3.490  6.30   4.0 2  0.42
        2  7.345  7.745  4.30   2.0 1  0.42
        1 10.395 10.795  2.30   1.0 1  0.42
        0 13.445 13.845  0.30   0.5 1  0.42
        4 15.500 15.700  8.30   8.0 4  0.42
        5 18.950 19.600 10.30  16.0 8  0.84
    }
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# two sites may sit at the narrow spacing when they hold the same bit
proc coarse_alike {a b} {
    return [expr {$a == $b || $a < 0 || $b < 0}]
}

# Lower-left plate corners of the columns (lines are rows) or of the rows
# (lines are columns). Sites of different bits take the wide spacing.
proc coarse_steps {origin lines} {
    set at [list $origin]
    for {set i 1} {$i < [llength [lindex $lines 0]]} {incr i} {
        set gap $coarse::near
        foreach line $lines {
            if {![coarse_alike [lindex $line [expr {$i - 1}]] [lindex $line $i]]} {
                set gap $coarse::far
            }
        }
        lappend at [expr {[lindex $at end] + $coarse::side + $gap}]
    }
    return $at
}

# centre of a gate pad of a transistor drawn by mos
proc coarse_gate {m} {
    lassign [dict get $m g] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# via1 and via2 stacked
proc coarse_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# coarse bank
# ----------------------------------------------------------------------------

proc draw_coarse {} {
    set side $coarse::side
    set plan $coarse::plan
    set rows [llength $plan]
    set cols [llength [lindex $plan 0]]

    # site grid
    set columns {}
    for {set c 0} {$c < $cols} {incr c} {
        lappend columns [lmap line $plan { lindex $line $c }]
    }
    set xs [coarse_steps $coarse::x0 $plan]
    set ys [coarse_steps $coarse::y0 $columns]
    set width  [expr {[lindex $xs end] + $side + $coarse::margin}]
    set array_top [expr {[lindex $ys end] + $side + 0.14}]
    set vdd_y  [expr {$array_top + 0.06}]
    set height [expr {$vdd_y + $coarse::rail}]
    for {set c 0} {$c < $cols} {incr c} {
        set cx($c) [expr {[lindex $xs $c] + $side / 2.0}]
        if {$c < $cols - 1} {
            set gx($c) [expr {([lindex $xs $c] + $side + [lindex $xs [expr {$c + 1}]]) / 2.0}]
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set cy($r) [expr {[lindex $ys $r] + $side / 2.0}]
        if {$r < $rows - 1} {
            set gy($r) [expr {([lindex $ys $r] + $side + [lindex $ys [expr {$r + 1}]]) / 2.0}]
        }
    }

    # ------------------------------------------------------------------------
    # MIM array
    # ------------------------------------------------------------------------
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set bit [lindex $plan $r $c]
            if {$bit < 0} continue
            set x [lindex $xs $c]
            set y [lindex $ys $r]
            # CC1_$bit unit
            mim $x $y $side $side

            # one bottom plate for each group of a bit
            set right [expr {$c + 1 < $cols ? [lindex $plan $r [expr {$c + 1}]] : -1}]
            set above [expr {$r + 1 < $rows ? [lindex $plan [expr {$r + 1}] $c] : -1}]
            set x1 [expr {$x + $side + 0.14}]
            set y1 [expr {$y + $side + 0.14}]
            if {$right == $bit} { set x1 [expr {[lindex $xs [expr {$c + 1}]] + $side + 0.14}] }
            if {$above == $bit} { set y1 [expr {[lindex $ys [expr {$r + 1}]] + $side + 0.14}] }
            if {$right == $bit && $above == $bit && [lindex $plan [expr {$r + 1}] [expr {$c + 1}]] != $bit} {
                error "dco_coarse: bit $bit at row $r column $c is not a rectangle"
            }
            if {$right == $bit || $above == $bit} {
                rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] $x1 $y1
            }

            # n1 bridges along every column and the outer rows
            if {$above >= 0} {
                rect m4 [expr {$cx($c) - 0.20}] [expr {$y + $side - 0.075}] \
                        [expr {$cx($c) + 0.20}] [expr {[lindex $ys [expr {$r + 1}]] + 0.075}]
            }
            if {$right >= 0 && ($r == 0 || $r == $rows - 1)} {
                rect m4 [expr {$x + $side - 0.075}] [expr {$cy($r) - 0.20}] \
                        [expr {[lindex $xs [expr {$c + 1}]] + 0.075}] [expr {$cy($r) + 0.20}]
            }
        }
    }

    # via tab of bit 0 in the empty site below it
    for {set r 0} {$r < $rows - 1} {incr r} {
        set c [lsearch [lindex $plan $r] -1]
        if {$c < 0} continue
        set x [lindex $xs $c]
        rect m3 [expr {$x - 0.14}] [expr {[lindex $ys $r] - 0.14}] \
                [expr {$x + $side + 0.14}] [expr {[lindex $ys [expr {$r + 1}]] - 0.14}]
        set tab [list $cx($c) $cy($r)]
    }

    # ------------------------------------------------------------------------
    # supplies and taps
    # ------------------------------------------------------------------------
    set rail $coarse::rail
    rect m1 0 0 $width $rail
    tap p 0.30 $coarse::ptap [expr {$width - 0.30}]
    rect m1 0 $vdd_y $width $height

    # nwell of the holders, its tap tied to vdd by a rail on the right
    well {*}$coarse::well
    lassign $coarse::well wx0 - wx1 -
    set ntap [tap n [expr {$wx0 + 0.20}] $coarse::ntap [expr {$wx1 - 0.20}]]
    set vdd_x [expr {$width - 1.04}]
    rect m1 [expr {[lindex $ntap 2] - 0.20}] [lindex $ntap 1] [expr {$vdd_x + 0.50}] [lindex $ntap 3]
    rect m1 $vdd_x [lindex $ntap 1] [expr {$vdd_x + 0.50}] $vdd_y

    # ------------------------------------------------------------------------
    # switches and holders
    # ------------------------------------------------------------------------
    set yt $coarse::top_n
    set yp $coarse::bottom_p
    set n1_y $coarse::n1_y
    set n1_end 0
    foreach {bit x track line w nf wh} $coarse::slots {
        # MC1_$bit, switch to vss
        set y [expr {$yt - $w / $nf}]
        set sw [mos n $x $y [expr {$w / $nf}] 0.15 $nf]
        if {$y - 0.60 > $rail} {
            # source strap down to vss
            lassign [dict get $sw s] sx0 sy0 sx1 -
            rect m1 $sx0 [expr {$rail - 0.10}] $sx1 $sy0
        }

        # MH1_$bit, holder to n1
        set hold [mos p $x $yp $wh 0.15 1]
        lassign [dict get $hold d] dx0 dy0 dx1 dy1
        rect m1 $dx0 $dy0 $dx1 [expr {$n1_y + 0.30}]
        set n1_end [expr {max($n1_end, $dx1)}]

        # cb strap to its track
        set ct($bit) $track
        via1 $track [expr {$yp - 0.45}]

        # coarse_$bit to both gates and out to the right side
        lassign [dict get $sw g] gx0 gy0 gx1 -
        lassign [dict get $hold g] - - - gy1
        rect m1 $gx0 $gy0 $gx1 $gy1
        lassign [coarse_gate $sw] px ny
        lassign [coarse_gate $hold] - py
        if {$line < $ny} {
            via1 $px $ny
            rect m2 [expr {$px - 0.15}] [expr {$line - 0.14}] [expr {$px + 0.15}] [expr {$ny + 0.13}]
            via2 $px $line
        } elseif {$line > $py} {
            via1 $px $py
            rect m2 [expr {$px - 0.15}] [expr {$py - 0.13}] [expr {$px + 0.15}] [expr {$line + 0.14}]
            via2 $px $line
        } else {
            coarse_stack $px $line
        }
        rect m3 [expr {$px - 0.165}] [expr {$line - 0.20}] $width [expr {$line + 0.20}]
        set control($bit) $line
    }

    # n1 rail over the holder drains, up to the top plates at the left
    set n1_c [expr {$n1_y + 0.15}]
    set v3 $coarse::n1_via3
    rect m1 [expr {$v3 - 0.10}] $n1_y $n1_end [expr {$n1_y + 0.30}]
    coarse_stack $coarse::n1_x $n1_c
    via3 $v3 $n1_c
    set n1_pin [list m3 0 [expr {$n1_c - 0.40}] [expr {$coarse::n1_x + 0.20}] [expr {$n1_c + 0.40}]]
    rect {*}$n1_pin
    rect m4 [expr {$v3 - 0.20}] [expr {$n1_c - 0.165}] [expr {$v3 + 0.20}] [expr {$cy(0) + 0.20}]
    rect m4 [expr {$v3 - 0.20}] [expr {$cy(0) - 0.20}] [expr {[lindex $xs 0] + 0.20}] [expr {$cy(0) + 0.20}]

    # ------------------------------------------------------------------------
    # cb tracks
    # ------------------------------------------------------------------------
    # Each bit's plates drop by via2 to a metal2 track down to its slot. Plates
    # off the track join it on metal1, under the array.
    set spots [dict create \
        5 [list [list $ct(5) $gy(0)] [list $ct(5) $gy(6)]] \
        4 [list [list $ct(4) $cy(2)] [list $ct(4) $cy(5)]] \
        3 [list [list $gx(0) $cy(3)] [list $gx(6) $cy(3)]] \
        2 [list [list $cx(2) $gy(3)] [list $cx(5) $gy(3)]] \
        1 [list [list $cx(3) $gy(3)]] \
        0 [list $tab]]
    set half [expr {$coarse::track / 2.0}]
    dict for {bit places} $spots {
        set x $ct($bit)
        set top 0
        foreach spot $places {
            lassign $spot sx sy
            via2 $sx $sy
            if {abs($sx - $x) > 0.001} {
                via1 $sx $sy
                via1 $x $sy
                rect m1 [expr {min($x, $sx)}] [expr {$sy - $half}] [expr {max($x, $sx)}] [expr {$sy + $half}]
            }
            set top [expr {max($top, $sy)}]
        }
        rect m2 [expr {$x - $half}] [expr {$yp - 0.45}] [expr {$x + $half}] $top
    }

    # ------------------------------------------------------------------------
    # ports
    # ------------------------------------------------------------------------
    set pins [dict create]
    dict set pins vss [list [list m1 0 0 $width $rail]]
    dict set pins vdd [list [list m1 0 $vdd_y $width $height]]
    dict set pins n1  [list $n1_pin]
    foreach bit {5 4 3 2 1 0} {
        set y $control($bit)
        dict set pins coarse_$bit [list [list m3 [expr {$width - 1.00}] [expr {$y - 0.20}] $width [expr {$y + 0.20}]]]
    }
    return [label_ports $pins]
}
