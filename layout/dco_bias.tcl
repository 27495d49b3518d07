# ----------------------------------------------------------------------------
# dco_bias.tcl  fine bank bias and dump-node tracker
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# geometry (um)
# ----------------------------------------------------------------------------

namespace eval bias {
    variable width      201.00
    variable rail       2.00
    variable left       3.00   ;# diffusion of the main rows, gate pads 0.9 left of it
    variable inner      1.30   ;# right side of the supply rails along the left edge

    # MIM block, CNB in columns 0 and 1 and CNA in columns 2 and 3
    variable mim_x0     3.00
    variable mim_y0     4.00
    variable mim_unit   30.00
    variable mim_pitch  31.00
    variable mim_cols   4
    variable mim_rows   5

    # MCN and the MFCR stack beside the MIM block
    variable mcn_x      130.00
    variable mcn_y0     3.00
    variable mcn_pitch  21.75  ;# 20 um device, its straps and a tap strip

    # mirror rows
    variable mcbd_x     13.00
    variable pair       5.33   ;# MFBD array, one pair of rows and its tap strip

    # tracker column
    variable mdt_x      169.50
    variable mpdx_x     170.50
    variable mda_x      175.50
    variable mdb_x      184.50
    variable mka_x      170.00
    variable mdla_x     177.00
    variable mdlb_x     184.50
    variable cdc_x      187.50
    variable rdz_x      193.50

    # metal trunks (x of their centres)
    variable nbf        6.00
    variable nfb        12.405 ;# over the MFCBD gate pad
    variable nfa        93.08
    variable nfd        89.50
    variable ncas       160.00
    variable pdump      174.905 ;# over the MDA gate pad
    variable pfr        1.85
    variable nfb_gate   2.405
    variable nbm        50.00
    variable nbc        80.00
    variable nbf_down   163.00
    variable dt         179.00
    variable da         181.00
    variable dg         183.00
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# diffusion width of a transistor drawn by mos
proc bias_diff {l nf} { return [expr {($nf + 1) * $::SD + $nf * $l}] }

# centre of a metal1 rectangle {x0 y0 x1 y1}
proc bias_mid {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# metal1 to metal3
proc bias_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# poly contact with a metal1 pad on a gate bar whose bottom edge is at y
proc bias_bar {x y} {
    rect pc   [expr {$x - 0.085}] [expr {$y + 0.09}]  [expr {$x + 0.085}] [expr {$y + 0.26}]
    rect li   [expr {$x - 0.215}] [expr {$y + 0.09}]  [expr {$x + 0.215}] [expr {$y + 0.26}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.09}]  [expr {$x + 0.085}] [expr {$y + 0.26}]
    rect m1   [expr {$x - 0.16}]  [expr {$y + 0.045}] [expr {$x + 0.16}]  [expr {$y + 0.305}]
    via1 $x [expr {$y + 0.175}]
}

# poly bar of transistor b continued left to the last gate of transistor a
proc bias_bridge {a b} {
    set xa [expr {[lindex [dict get $a bbox] 2] - $::SD}]
    lassign [dict get $b g] gx gy
    rect poly $xa [expr {$gy - 0.03}] [expr {$gx + 0.28}] [expr {$gy + 0.32}]
}

# Metal1 over every contact column of a transistor drawn by mos, over the
# whole diffusion. At W = 5 and 5.7 the cuts of a column end 0.03 um from the
# column's metal1 otherwise (met1.5).
proc bias_columns {x y w l nf} {
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * ($::SD + $l)}]
        rect m1 [expr {$cx + 0.03}] [expr {$y - 0.03}] [expr {$cx + 0.26}] [expr {$y + $w + 0.03}]
    }
}

# metal1 from a tap strip at y up to the source strap of transistor m
proc bias_seat {m y} {
    lassign [dict get $m s] x0 - x1 y1
    rect m1 $x0 [expr {$y + 0.12}] $x1 $y1
}

# gate pad of transistor m joined to its drain strap
proc bias_diode {m} {
    lassign [dict get $m g] gx0 gy0
    lassign [dict get $m d] dx0 dy0 - dy1
    rect m1 $gx0 $gy0 [expr {$gx0 + 0.30}] $dy1
    rect m1 $gx0 $dy0 $dx0 $dy1
}

# High-resistance poly resistor, 0.35 um wide, from (x, y) along dir (h or v)
# with y (h) or x (v) on its centre line. The body is drawn 0.16 um short
# because extraction adds that to the length. Returns the terminal centres.
proc bias_res {dir x y len} {
    set term 2.16
    set body [expr {$len - 0.16}]
    set far  [expr {2 * $term + $body}]
    set spans [list \
        xpc     0 $term 0.175 \
        xhrpoly $term [expr {$term + $body}] 0.175 \
        xpc     [expr {$term + $body}] $far 0.175 \
        mcon    0.09 [expr {$term - 0.085}] 0.095 \
        mcon    [expr {$term + $body + 0.085}] [expr {$far - 0.09}] 0.095 \
        m1      0.03 [expr {$term - 0.025}] 0.125 \
        m1      [expr {$term + $body + 0.025}] [expr {$far - 0.03}] 0.125]
    foreach {layer a b half} $spans {
        if {$dir eq "h"} {
            rect $layer [expr {$x + $a}] [expr {$y - $half}] [expr {$x + $b}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y + $a}] [expr {$x + $half}] [expr {$y + $b}]
        }
    }
    set c0 [expr {$term / 2.0}]
    set c1 [expr {$far - $term / 2.0}]
    if {$dir eq "h"} {
        return [list [list [expr {$x + $c0}] $y] [list [expr {$x + $c1}] $y]]
    }
    return [list [list $x [expr {$y + $c0}]] [list $x [expr {$y + $c1}]]]
}

# vertical metal line centred on x
proc bias_line {layer x y0 y1 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# horizontal metal line centred on y
proc bias_run {layer x0 x1 y {half 0.15}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

proc draw_bias {} {
    set W    $bias::width
    set x0   $bias::left

    # levels, bottom to top
    set mim_top [expr {$bias::mim_y0 + ($bias::mim_rows - 1) * $bias::mim_pitch + $bias::mim_unit}]
    set exit_y  [expr {$mim_top + 1.70}]  ;# via3 of the top plates, clear of capm.11
    set lane_y  [expr {$mim_top + 2.50}]
    set res0    [expr {$mim_top + 3.50}]
    set res1    [expr {$res0 + 1.30}]
    set t0      [expr {$res1 + 1.40}]
    set yr1     [expr {$t0 + 1.13}]
    set yr2     [expr {$yr1 + 11.22}]     ;# source strap on the drain strap below
    set tm      [expr {$yr2 + 11.05}]
    set yr3     [expr {$tm + 1.20}]
    set yfr     [expr {$tm + 1.13}]
    set t1      [expr {$tm + 12.25}]
    set t7      [expr {$t1 + 7 * $bias::pair}]
    set ydl     [expr {$t7 + 1.13}]
    set nw0     [expr {$t7 + 5.60}]
    set ta      [expr {$nw0 + 0.40}]
    set y2      [expr {$ta + 1.13}]
    set tb      [expr {$y2 + 20.95}]
    set y1      [expr {$tb + 1.13}]
    set tc      [expr {$y1 + 20.95}]
    set H       [expr {$tc + 2.05}]
    set ydab    [expr {$tc - 8.96}]
    set ycdc    $y1

    # ------------------------------------------------------------------------
    # supplies
    # ------------------------------------------------------------------------
    rect m1 0 0 $W $bias::rail
    tap p 0.30 0.70 [expr {$W - 0.30}]
    rect m1 0.40 0 $bias::inner [expr {$t7 + 0.41}]

    well 0 $nw0 $W [expr {$H - 0.35}]
    tap n 0.30 $ta [expr {$W - 0.30}]
    tap n 0.30 $tb [expr {$bias::cdc_x - 1.00}]
    tap n 0.30 $tc [expr {$W - 0.30}]
    rect m1 0 [expr {$tc + 0.12}] $W $H
    rect m1 0.40 [expr {$ta + 0.12}] $bias::inner $H

    # ------------------------------------------------------------------------
    # MIM block
    # ------------------------------------------------------------------------
    # CNB and CNA, ten units each
    set pitch $bias::mim_pitch
    set unit  $bias::mim_unit
    for {set c 0} {$c < $bias::mim_cols} {incr c} {
        for {set r 0} {$r < $bias::mim_rows} {incr r} {
            mim [expr {$bias::mim_x0 + $c * $pitch}] [expr {$bias::mim_y0 + $r * $pitch}] $unit $unit
        }
    }
    set mim_x1 [expr {$bias::mim_x0 + ($bias::mim_cols - 1) * $pitch + $unit}]

    # top plates joined in pairs of columns
    foreach c {0 2} {
        set xa [expr {$bias::mim_x0 + $c * $pitch}]
        for {set r 0} {$r < $bias::mim_rows} {incr r} {
            set y [expr {$bias::mim_y0 + $r * $pitch}]
            rect m4 [expr {$xa + $unit - 0.20}] [expr {$y + 12}] [expr {$xa + $pitch + 0.20}] [expr {$y + 18}]
            if {$r == $bias::mim_rows - 1} continue
            foreach x [list $xa [expr {$xa + $pitch}]] {
                rect m4 [expr {$x + 12}] [expr {$y + $unit - 0.20}] [expr {$x + 18}] [expr {$y + $pitch + 0.20}]
            }
        }
    }

    # bottom plates as one vss sheet, down to the strap
    rect m3 [expr {$bias::mim_x0 - 0.14}] 0.40 [expr {$mim_x1 + 0.14}] [expr {$mim_top + 0.14}]
    for {set x 4.0} {$x < $mim_x1} {set x [expr {$x + 2.0}]} {
        bias_stack $x 1.50
    }

    # top plates out to metal3
    foreach x [list $bias::nbf $bias::nfa] {
        rect m4 [expr {$x - 0.20}] [expr {$mim_top - 0.20}] [expr {$x + 0.20}] $exit_y
        via3 $x $exit_y
    }

    # ------------------------------------------------------------------------
    # MCN and the MFCR stack
    # ------------------------------------------------------------------------
    set gx [expr {$bias::mcn_x - 0.595}]
    set rail_x [expr {$W - 9.00}]
    rect m1 $bias::mcn_x $bias::rail $rail_x [expr {$bias::mcn_y0 - 0.30}]

    # MCN, ncas capacitor to vss, three fingers a row
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$bias::mcn_y0 + $r * $bias::mcn_pitch}]
        set m [mos n $bias::mcn_x $y 20 20 3]
        via1 {*}[bias_mid [dict get $m g]]
        set t [expr {$y + 20.62}]
        tap p $bias::mcn_x $t $rail_x
        rect m1 $bias::mcn_x [expr {$t + 0.12}] $rail_x [expr {$y + $bias::mcn_pitch - 0.30}]
    }

    # ncas branch MFCRL, MFCRU and the diode MFCR, a tap under MFCR
    set ys [expr {$bias::mcn_y0 + 5 * $bias::mcn_pitch}]
    set crl [mos n $bias::mcn_x $ys 10 20 1]
    set cru [mos n $bias::mcn_x [expr {$ys + 11.22}] 10 20 1]
    tap p $bias::mcn_x [expr {$ys + 22.27}] $rail_x
    set xcr [expr {$bias::mcn_x + [bias_diff 20 1] - [bias_diff 1 2]}]
    set cr  [mos nlvt $xcr [expr {$ys + 23.47}] 10 1 2]
    via1 {*}[bias_mid [dict get $crl g]]
    via1 {*}[bias_mid [dict get $cru g]]
    bias_diode $cr

    # fcr over the tap
    lassign [bias_mid [dict get $cru d]] fx fy
    via1 $fx $fy
    via1 $fx [expr {$ys + 23.02}]
    bias_line m2 $fx $fy [expr {$ys + 23.02}]

    lassign [bias_mid [dict get $cr g]] cx cy
    via1 $cx $cy
    bias_run m2 $gx [expr {$cx + 0.16}] $cy 0.145
    set t [expr {$ys + 34.50}]
    tap p $bias::mcn_x $t $rail_x
    rect m1 [expr {$rail_x - 0.60}] 0 $rail_x [expr {$t + 0.41}]

    # ncas trunk and its turn up to metal3
    set turn [expr {$ys + 36.20}]
    bias_line m2 $gx [expr {$bias::mcn_y0 + 20.175}] [expr {$turn + 0.15}]
    bias_run m2 [expr {$gx - 0.15}] [expr {$bias::ncas + 0.185}] $turn
    via2 $bias::ncas $turn

    # ------------------------------------------------------------------------
    # resistors
    # ------------------------------------------------------------------------
    # RNB1 and RNB2, nbias to nbf, folded
    lassign [bias_res h $x0 $res0 80] nbias_end nbr1_a
    lassign [bias_res h $x0 $res1 80] nbf_end nbr1_b
    bias_line m1 [lindex $nbr1_a 0] $res0 $res1

    # RNA1 and RNA2, nfd to nfa, folded
    set xna [expr {$bias::nfa - 1.08}]
    lassign [bias_res h $xna $res0 80] nfa_end nfr1_a
    lassign [bias_res h $xna $res1 80] nfd_end nfr1_b
    bias_line m1 [lindex $nfr1_a 0] $res0 $res1

    # nbias out to the left edge, nbf and nfa up to their trunks
    via1 {*}$nbias_end
    rect m2 0 [expr {$res0 - 0.20}] [expr {[lindex $nbias_end 0] + 0.16}] [expr {$res0 + 0.20}]
    bias_stack {*}$nbf_end
    bias_run m3 [expr {[lindex $nbf_end 0] - 0.165}] [expr {$bias::nbf + 0.20}] $res1 0.20
    bias_stack {*}$nfa_end
    rect m1 [expr {$bias::nfd - 0.16}] [expr {$res1 - 0.125}] [expr {$xna + 0.10}] [expr {$res1 + 0.125}]
    via1 $bias::nfd $res1

    # nbf lane to the tracker
    via2 $bias::nbf $lane_y
    bias_run m2 [expr {$bias::nbf - 0.185}] [expr {$bias::nbf_down + 0.15}] $lane_y

    # ------------------------------------------------------------------------
    # mirror rows
    # ------------------------------------------------------------------------
    set long [bias_diff 20 7]

    # nfd branch MFADL, MFAD and the diode MFCD, a tap under MFCD
    tap p 0.30 $t0 [expr {$x0 + $long + 0.60}]
    tap p 0.30 $tm [expr {$x0 + $long + 0.60}]
    set fadl [mos n $x0 $yr1 10 20 7]
    set fad  [mos n $x0 $yr2 10 20 7]
    set fcd  [mos nlvt [expr {$x0 + $long - [bias_diff 1 14]}] $yr3 10 1 14]
    bias_seat $fadl $t0

    # fcd over the tap
    foreach x {130.00 136.00 142.00} {
        via1 $x [expr {$yr2 + 10.77}]
        via1 $x [expr {$yr3 - 0.45}]
        bias_line m2 $x [expr {$yr2 + 10.77}] [expr {$yr3 - 0.45}]
    }

    # nfd to both gate bars and to the diode MFCD
    bias_bar $bias::nfd [expr {$yr1 + 10.13}]
    bias_bar $bias::nfd [expr {$yr2 + 10.13}]
    bias_diode $fcd
    lassign [dict get $fcd d] - dy0 - dy1
    rect m1 [expr {$bias::nfd - 0.16}] $dy0 [lindex [dict get $fcd g] 0] $dy1
    via1 $bias::nfd [expr {($dy0 + $dy1) / 2.0}]

    # MFCBD, diode from nbc to nfb
    set fcbd [mos nlvt $bias::mcbd_x $yr3 0.5 1 64]
    bias_diode $fcbd
    bias_stack {*}[bias_mid [dict get $fcbd g]]
    set nfb_lo [expr {[lindex [bias_mid [dict get $fcbd g]] 1] - 0.165}]
    via1 $bias::nbc [expr {$yr3 - 0.45}]

    # MFR, pfr sink with gate nbf
    set xfr [expr {$bias::nbf + 0.595}]
    set fr  [mos n $xfr $yfr 5.7 4 1]
    bias_columns $xfr $yfr 5.7 4 1
    bias_seat $fr $tm
    bias_stack {*}[bias_mid [dict get $fr g]]
    lassign [dict get $fr d] - dy0 dx1 dy1
    rect m1 [expr {$bias::pfr - 0.16}] $dy0 $dx1 $dy1
    via1 $bias::pfr [expr {($dy0 + $dy1) / 2.0}]
    set pfr_lo [expr {($dy0 + $dy1) / 2.0}]

    # ------------------------------------------------------------------------
    # MFBD array
    # ------------------------------------------------------------------------
    # Each pair is MFBDL (vss to nbm) with MFBD (nbm to nbc) on its drain
    # strap, eight fingers each. Eight pairs give the 64 of each.
    set array [bias_diff 20 8]
    for {set k 0} {$k < 8} {incr k} {
        set t [expr {$t1 + $k * $bias::pair}]
        set xt [expr {$k == 7 ? $bias::mdlb_x + [bias_diff 4 1] + 0.60 : $x0 + $array + 0.60}]
        tap p 0.30 $t $xt
        set low  [mos n $x0 [expr {$t + 1.13}] 1 20 8]
        set high [mos n $x0 [expr {$t + 3.35}] 1 20 8]
        bias_seat $low $t
        via1 {*}[bias_mid [dict get $low g]]
        via1 {*}[bias_mid [dict get $high g]]
        via1 $bias::nbm [expr {$t + 2.90}]
        via1 $bias::nbc [expr {$t + 5.12}]
    }
    set top_gate [expr {$t7 + 4.655}]
    bias_line m2 $bias::nbm [expr {$t1 + 2.77}] [expr {$t7 + 3.03}]
    bias_line m2 $bias::nbc [expr {$yr3 - 0.58}] [expr {$t7 + 5.25}]

    # nfb gate trunk and its turn to metal3
    bias_line m2 $bias::nfb_gate [expr {$t1 + 2.31}] [expr {$top_gate + 0.15}]
    bias_run m2 [expr {$bias::nfb_gate - 0.15}] [expr {$bias::nfb + 0.185}] $top_gate
    via2 $bias::nfb $top_gate

    # ------------------------------------------------------------------------
    # pfet rows
    # ------------------------------------------------------------------------
    # pfr mirror outputs MFA, MFCB and MDT on one gate bar, sources on tap a
    set fa  [mos p $x0 $y2 20 20 7]
    set xcb [expr {$x0 + $long + 2.10}]
    set fcb [mos p $xcb $y2 20 20 1]
    set mdt [mos p $bias::mdt_x [expr {$y2 + 12.00}] 8 4 1]
    bias_bridge $fa $fcb
    bias_bridge $fcb $mdt
    rect m1 $x0 [expr {$ta + 0.12}] [expr {$xcb + [bias_diff 20 1]}] [expr {$y2 - 0.30}]
    rect m1 [expr {$bias::mdt_x + 0.03}] [expr {$ta + 0.12}] [expr {$bias::mdt_x + 0.26}] [expr {$y2 + 11.70}]

    # diode MFRD and mirror output MFB on one gate bar, sources on tap b
    set fb  [mos p $x0 $y1 20 20 1]
    set xrd [expr {$x0 + [bias_diff 20 1] + 2.10}]
    set frd [mos p $xrd $y1 20 20 7]
    bias_bridge $fb $frd
    bias_diode $frd

    # MPDX, pdump pull-up with gate dg
    set px [mos p $bias::mpdx_x $y1 5 0.5 2]
    bias_columns $bias::mpdx_x $y1 5 0.5 2
    rect m1 $x0 [expr {$tb + 0.12}] [lindex [dict get $px s] 2] [expr {$y1 - 0.30}]

    # MDA and MDB, pair on dt with gates pdump and pctrl
    set mda [mos plvt $bias::mda_x $ydab 8 1 1]
    set mdb [mos plvt $bias::mdb_x $ydab 8 1 1]

    # pfr bars joined at the left and taken down to MFR
    foreach m [list $fa $fb] {
        lassign [dict get $m g] gx0 gy0 - gy1
        rect m1 [expr {$bias::pfr - 0.16}] $gy0 $gx0 $gy1
        via1 $bias::pfr [expr {($gy0 + $gy1) / 2.0}]
    }
    set pfr_hi [lindex [bias_mid [dict get $fb g]] 1]
    bias_line m2 $bias::pfr [expr {$pfr_lo - 0.13}] [expr {$pfr_hi + 0.13}]

    # drains to their trunks
    lassign [dict get $fa d] - dy0 - dy1
    via1 $bias::nfd [expr {($dy0 + $dy1) / 2.0}]
    bias_line m2 $bias::nfd [expr {$res1 - 0.13}] [expr {$dy1 - 0.02}]
    lassign [dict get $fcb d] - dy0 dx1 dy1
    rect m1 [expr {$bias::ncas - 0.16}] $dy0 $dx1 $dy1
    bias_stack $bias::ncas [expr {($dy0 + $dy1) / 2.0}]
    lassign [dict get $fb d] - dy0 dx1 dy1
    rect m1 [expr {$bias::nfb - 0.16}] $dy0 $dx1 $dy1
    bias_stack $bias::nfb [expr {($dy0 + $dy1) / 2.0}]

    # ------------------------------------------------------------------------
    # tracker
    # ------------------------------------------------------------------------
    # MKA (pdump sink) and the da mirror MDLA, MDLB on the last array tap strip
    set mka  [mos n $bias::mka_x  $ydl 3 4 1]
    set mdla [mos n $bias::mdla_x $ydl 2 4 1]
    set mdlb [mos n $bias::mdlb_x $ydl 2 4 1]
    foreach m [list $mka $mdla $mdlb] { bias_seat $m $t7 }

    # CDC, dz to pdump
    mim $bias::cdc_x $ycdc 12 12
    set dz_y [expr {$ycdc - 1.55}]
    rect m4 [expr {$bias::rdz_x - 0.20}] [expr {$dz_y - 0.20}] [expr {$bias::rdz_x + 0.20}] [expr {$ycdc + 0.20}]
    via3 $bias::rdz_x $dz_y

    # RDZ, dg below to dz above, clear of the nwell
    set rdz_y [expr {$nw0 - 1.00 - 34.16}]
    lassign [bias_res v $bias::rdz_x $rdz_y 30] dg_end dz_end
    bias_stack {*}$dz_end
    bias_line m3 $bias::rdz_x [expr {[lindex $dz_end 1] - 0.165}] $dz_y 0.20
    via1 {*}$dg_end

    # pdump to the MDA gate, the MPDX and MKA drains and the CDC bottom plate
    set x $bias::pdump
    bias_stack {*}[bias_mid [dict get $mda g]]
    lassign [dict get $px d] dx0 dy0 - dy1
    rect m1 $dx0 $dy0 [expr {$x + 0.16}] $dy1
    bias_stack $x [expr {($dy0 + $dy1) / 2.0}]
    lassign [dict get $mka d] dx0 dy0 - dy1
    rect m1 $dx0 $dy0 [expr {$x + 0.16}] $dy1
    bias_stack $x [expr {($dy0 + $dy1) / 2.0}]
    set pdump_lo [expr {($dy0 + $dy1) / 2.0 - 0.165}]
    bias_run m3 [expr {$x - 0.20}] [expr {$bias::cdc_x - 0.10}] [expr {$ycdc + 6.00}] 0.20

    # pctrl to the MDB gate
    lassign [bias_mid [dict get $mdb g]] pcx pcy
    bias_stack $pcx $pcy

    # dt from the MDT drain to the MDA and MDB sources
    lassign [dict get $mda s] sx0 sy0 - sy1
    rect m1 $sx0 $sy0 [lindex [dict get $mdb s] 2] $sy1
    via1 $bias::dt [expr {($sy0 + $sy1) / 2.0}]
    lassign [bias_mid [dict get $mdt d]] tx ty
    via1 $tx $ty
    bias_run m2 [expr {$tx - 0.16}] [expr {$bias::dt + 0.15}] $ty
    bias_line m2 $bias::dt $ty [expr {($sy0 + $sy1) / 2.0 + 0.13}]

    # da from the MDA drain to the diode MDLA and the MDLB gate
    lassign [dict get $mda d] dx0 dy0 - dy1
    rect m1 $dx0 $dy0 [expr {$bias::da + 0.16}] $dy1
    via1 $bias::da [expr {($dy0 + $dy1) / 2.0}]
    set da_hi [expr {($dy0 + $dy1) / 2.0}]
    bias_diode $mdla
    lassign [dict get $mdla d] - dy0 - dy1
    lassign [dict get $mdlb g] gx0 gy0
    rect m1 [lindex [dict get $mdla d] 2] $dy0 [expr {$gx0 + 0.30}] $dy1
    rect m1 $gx0 $gy0 [expr {$gx0 + 0.30}] $dy1
    via1 $bias::da [expr {($dy0 + $dy1) / 2.0}]
    bias_line m2 $bias::da [expr {($dy0 + $dy1) / 2.0 - 0.13}] [expr {$da_hi + 0.13}]

    # dg to the MDB and MDLB drains, the MPDX gate and RDZ
    lassign [dict get $mdb d] - dy0 dx1 dy1
    rect m1 [expr {$bias::dg - 0.16}] $dy0 $dx1 $dy1
    via1 $bias::dg [expr {($dy0 + $dy1) / 2.0}]
    set dg_hi [expr {($dy0 + $dy1) / 2.0}]
    lassign [dict get $px g] gx0 gy0
    set lane [expr {$y1 + 8.15}]
    rect m1 $gx0 $gy0 [expr {$gx0 + 0.30}] [expr {$lane + 0.15}]
    rect m1 $gx0 [expr {$lane - 0.15}] [expr {$bias::dg + 0.16}] [expr {$lane + 0.15}]
    via1 $bias::dg $lane
    lassign [bias_mid [dict get $mdlb d]] lx ly
    via1 $lx $ly
    bias_run m2 [expr {$bias::dg - 0.15}] [expr {$lx + 0.16}] $ly
    bias_run m2 [expr {$bias::dg - 0.15}] [expr {$bias::rdz_x + 0.16}] [lindex $dg_end 1]
    bias_line m2 $bias::dg [expr {[lindex $dg_end 1] - 0.15}] [expr {$dg_hi + 0.13}]

    # nbf from the lane up to the MKA gate
    lassign [bias_mid [dict get $mka g]] kx ky
    via1 $kx $ky
    bias_line m2 $bias::nbf_down [expr {$lane_y - 0.15}] [expr {$ky + 0.15}]
    bias_run m2 [expr {$bias::nbf_down - 0.15}] [expr {$kx + 0.16}] $ky

    # ------------------------------------------------------------------------
    # metal3 trunks and ports
    # ------------------------------------------------------------------------
    set trunks [dict create \
        nbf   [list $bias::nbf   [expr {$exit_y - 0.16}]] \
        nfb   [list $bias::nfb   $nfb_lo] \
        nfa   [list $bias::nfa   [expr {$exit_y - 0.16}]] \
        ncas  [list $bias::ncas  [expr {$turn - 0.165}]] \
        pdump [list $bias::pdump $pdump_lo] \
        pctrl [list $pcx         [expr {$pcy - 0.165}]]]
    set pins [dict create]
    dict for {name spec} $trunks {
        lassign $spec x y
        bias_line m3 $x $y $H 0.20
        dict set pins $name [list [list m3 [expr {$x - 0.20}] [expr {$H - 2.00}] [expr {$x + 0.20}] $H]]
    }
    dict set pins nbias [list [list m2 0 [expr {$res0 - 0.20}] 2.00 [expr {$res0 + 0.20}]]]
    dict set pins vss   [list [list m1 0 0 $W $bias::rail]]
    dict set pins vdd   [list [list m1 0 [expr {$tc + 0.12}] $W $H]]

    return [label_ports $pins]
}
