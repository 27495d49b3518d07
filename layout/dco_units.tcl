# ----------------------------------------------------------------------------
# dco_units.tcl  segment units of the fine bank
# ----------------------------------------------------------------------------

namespace eval units {
    variable count    31
    variable columns  16
    variable pitch_x  22.50 ;# 20.58 um of diffusion, gate pad and a 1 um gap
    variable pitch_y  12.00 ;# long device plus a tap row between rows
    variable half     11.25
    variable x0       4.00  ;# room for the nfa, ncas and pdump rails
    variable y0       2.44
    variable width    365.00

    # offsets inside one unit's half column
    variable track    0.405 ;# unit line, under the inverter gate pads
    variable inv      1.00
    variable cas      1.70
    variable dump     3.40
    variable sel      5.60
    variable fu       3.60
    variable fc       4.20
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# gate pad centre of a transistor drawn by mos
proc units_gate {m} {
    lassign [dict get $m g] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# via1 and via2 stacked on a metal1 pad
proc units_stack {xy} {
    via1 {*}$xy
    via2 {*}$xy
}

# cascode, switches and inverter of one unit, from half column origin h
proc units_switch {h ym ys yp ts top} {
    set cas [mos nlvt [expr {$h + $units::cas}] $ym 10 1 2]
    units_stack [units_gate $cas]

    # drain to the switch sources
    set fu [expr {$h + $units::fu}]
    rect m1 [lindex [dict get $cas d] 0] [expr {$ym + 10.62}] [expr {$fu + 0.16}] [expr {$ym + 10.92}]
    via1 $fu [expr {$ym + 10.77}]
    rect m2 [expr {$fu - 0.15}] [expr {$ym + 10.64}] [expr {$fu + 0.15}] [expr {$ys - 0.32}]
    via1 $fu [expr {$ys - 0.45}]

    # switches and inverter
    set inv  [expr {$h + $units::inv}]
    set dump [expr {$h + $units::dump}]
    set sel  [expr {$h + $units::sel}]
    set n [mos n $inv  $ys 0.42 0.15 1]
    set d [mos n $dump $ys 0.42 0.15 1]
    set s [mos n $sel  $ys 0.42 0.15 1]
    set p [mos p $inv  $yp 0.42 0.15 1]

    # inverter source to the tap row below
    rect m1 $inv [expr {$ts + 0.12}] [expr {$inv + 0.73}] [expr {$ys - 0.3}]
    # shared switch source
    rect m1 $dump [expr {$ys - 0.6}] [expr {$sel + 0.73}] [expr {$ys - 0.3}]

    # unit_off to the dump gate and the pfet
    rect m1 [expr {$inv + 0.44}] [expr {$ys + 1.04}] [expr {$dump - 0.6}] [expr {$ys + 1.34}]
    rect m1 [expr {$dump - 0.9}] [expr {$ys + 0.58}] [expr {$dump - 0.6}] [expr {$ys + 1.34}]
    rect m1 [expr {$inv + 0.44}] [expr {$ys + 1.04}] [expr {$inv + 0.73}] [expr {$yp - 0.3}]

    # unit line to three gates
    # The line comes in from the top edge. Run up from the bottom edge, it
    # crossed the long devices' gates and middles, and each switching edge
    # then put charge on nfa and fm that the slow sinks took tens of ns to
    # work off, so the ring's phase lagged the code.
    set t [expr {$h + $units::track}]
    lassign [units_gate $n] gx gy
    lassign [units_gate $s] sx sy
    lassign [units_gate $p] px py
    via1 $gx $gy
    via1 $sx $sy
    via1 $px $py
    rect m2 [expr {$t - 0.15}] [expr {$gy - 0.15}] [expr {$t + 0.15}] $top
    rect m2 [expr {$t - 0.15}] [expr {$gy - 0.15}] [expr {$sx + 0.16}] [expr {$gy + 0.15}]

    # dump and control drains up to metal3
    set dd [expr {$dump + 0.585}]
    set sd [expr {$sel + 0.585}]
    units_stack [list $dd [expr {$ys + 1.19}]]
    via1 $sd [expr {$ys + 1.19}]
    rect m2 [expr {$sd - 0.15}] [expr {$ys + 1.06}] [expr {$sd + 0.15}] [expr {$ys + 4.79}]
    via2 $sd [expr {$ys + 4.65}]

    # pfet drain up to the vdd strap
    rect m1 [expr {$inv + 0.44}] [expr {$yp + 1.04}] [expr {$inv + 0.73}] [expr {$yp + 1.4}]

    return [dict create unit $t dump $dd sel $sd gate [lindex [units_gate $cas] 0]]
}

# ----------------------------------------------------------------------------
# fine bank units
# ----------------------------------------------------------------------------

proc draw_units {} {
    set px $units::pitch_x
    set py $units::pitch_y
    set w  $units::width

    # rows, bottom to top
    set tap3 [expr {$units::y0 + 3 * $py + 11.06}]
    set ym   [expr {$tap3 + 1.30}] ;# cascode sources clear of the tap metal
    set ts   [expr {$ym + 11.06}]
    set ys   [expr {$ts + 1.24}]
    set yp   [expr {$ys + 2.20}]   ;# nwell 0.58 above the switch diffusion
    set top  [expr {$yp + 3.65}]

    # long devices
    # Rows 0 and 1 hold the sinks of the even units, rows 2 and 3 the odd
    # ones, so every column carries two units and the unit pins come in order.
    for {set c 0} {$c < $units::columns} {incr c} {
        set xc [expr {$units::x0 + $c * $px}]
        for {set r 0} {$r < 4} {incr r} {
            set unit [expr {2 * $c + $r / 2}]
            if {$unit >= $units::count} continue
            set y [expr {$units::y0 + $r * $py}]
            set m [mos n $xc $y 10 20 1]
            units_stack [units_gate $m]
            if {$r % 2 == 0} {
                # fm up to the source strap of the device above
                rect m1 [expr {$xc + 20.29}] [expr {$y + 10.62}] [expr {$xc + 20.58}] [expr {$y + $py - 0.3}]
            } else {
                # fc up to the cascode
                set h [expr {$xc + 0.3 + ($r / 2) * $units::half}]
                set f [expr {$h + $units::fc}]
                rect m1 [expr {$f - 0.2}] [expr {$y + 10.62}] [expr {$xc + 20.58}] [expr {$y + 10.92}]
                via1 $f [expr {$y + 10.77}]
                rect m2 [expr {$f - 0.15}] [expr {$y + 10.64}] [expr {$f + 0.15}] [expr {$ym - 0.32}]
                via1 $f [expr {$ym - 0.45}]
            }
        }
    }

    # cascodes, switches and inverters
    set cells {}
    for {set i 0} {$i < $units::count} {incr i} {
        set h [expr {$units::x0 + ($i / 2) * $px + 0.3 + ($i % 2) * $units::half}]
        lappend cells [units_switch $h $ym $ys $yp $ts $top]
    }
    set first [lindex $cells 0]
    set last  [lindex $cells end]

    # substrate taps and vss
    rect m1 0 0 $w 2.2
    foreach y [list 1.5 [expr {$units::y0 + $py + 11.06}] $tap3 $ts] {
        tap p 0.3 $y [expr {$w - 0.3}]
    }
    rect m1 0 0 2.0 [expr {$ts + 0.41}]
    rect m1 [expr {$w - 2.0}] 0 $w [expr {$ts + 0.41}]

    # nwell, tap and vdd
    well 0 [expr {$ys + 1.0}] $w [expr {$yp + 3.3}]
    tap n 0.3 [expr {$yp + 1.9}] [expr {$w - 0.3}]
    rect m1 0 [expr {$yp + 1.25}] $w $top

    # nfa: one wide strap per row, joined at the left rail
    set xend [expr {$units::x0 + ($units::columns - 1) * $px + 20.58}]
    rect m2 0.2 0 1.4 $top
    for {set r 0} {$r < 4} {incr r} {
        set yg [expr {$units::y0 + $r * $py + 10.305}]
        rect m3 0.2 [expr {$yg - 1.0}] $xend [expr {$yg + 1.0}]
        foreach dy {-0.6 0 0.6} { via2 0.8 [expr {$yg + $dy}] }
    }

    # ncas
    set yc [expr {$ym + 10.305}]
    rect m2 1.8 0 2.3 $top
    rect m3 1.6 [expr {$yc - 0.3}] [expr {[dict get $last gate] + 0.3}] [expr {$yc + 0.3}]
    via2 2.05 $yc

    # pdump
    rect m2 2.7 [expr {$ys + 1.05}] 3.1 $top
    rect m3 2.7 [expr {$ys + 0.99}] [expr {[dict get $last dump] + 0.3}] [expr {$ys + 1.39}]
    via2 2.9 [expr {$ys + 1.19}]

    # pctrl
    # One narrow line with its pin at mid width. It runs over the vdd strap,
    # 3 um above pdump, to keep the coupling between the switched lines low.
    set xm [expr {$w / 2.0}]
    rect m3 [expr {[dict get $first sel] - 0.3}] [expr {$ys + 4.5}] [expr {[dict get $last sel] + 0.3}] [expr {$ys + 4.8}]
    rect m3 [expr {$xm - 0.3}] [expr {$ys + 4.5}] [expr {$xm + 0.3}] $top

    # ports
    set ports [dict create]
    dict set ports vss   [list [list m1 0 0 $w 2.2]]
    dict set ports vdd   [list [list m1 0 [expr {$yp + 1.25}] $w $top]]
    dict set ports nfa   [list [list m2 0.2 0 1.4 0.6] [list m2 0.2 [expr {$top - 0.6}] 1.4 $top]]
    dict set ports ncas  [list [list m2 1.8 0 2.3 0.6] [list m2 1.8 [expr {$top - 0.6}] 2.3 $top]]
    dict set ports pdump [list [list m2 2.7 [expr {$top - 0.6}] 3.1 $top]]
    dict set ports pctrl [list [list m3 [expr {$xm - 0.3}] [expr {$top - 0.6}] [expr {$xm + 0.3}] $top]]
    for {set i 0} {$i < $units::count} {incr i} {
        set t [dict get [lindex $cells $i] unit]
        dict set ports unit_$i [list [list m2 [expr {$t - 0.15}] [expr {$top - 0.6}] [expr {$t + 0.15}] $top]]
    }
    return [label_ports $ports]
}
