# ----------------------------------------------------------------------------
# dco.tcl  layout of the digitally controlled oscillator
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/dco.tcl   with DCO_CELL (dco or one part) and LAYOUT_DIR set

set here [file dirname [file normalize [info script]]]
source $here/devices.tcl
foreach part {ring coarse units binary bias top} {
    source $here/dco_$part.tcl
}

set cell dco
if {[info exists ::env(DCO_CELL)]} { set cell $::env(DCO_CELL) }
set out $::env(LAYOUT_DIR)

# parts
# Each part is its own cell, drawn from its origin, and its draw procedure
# returns its pins: name -> list of {layer x0 y0 x1 y1}. Boxes are in um.
set draw [dict create dco_ring draw_ring dco_coarse draw_coarse \
              dco_units draw_units dco_binary draw_binary dco_bias draw_bias]

proc build_part {name} {
    global draw pins bbox
    load $name
    set pins($name) [[dict get $draw $name]]
    select top cell
    set bbox($name) [lmap v [box values] {expr {$v * 0.005}}]
    puts "pins of $name: $pins($name)"
    puts "bbox of $name: $bbox($name)"
}

if {$cell eq "dco"} {
    dict for {name proc} $draw { build_part $name }
    load dco
    draw_dco
} elseif {[dict exists $draw $cell]} {
    build_part $cell
} else {
    error "dco.tcl: unknown cell $cell"
}

load $cell
select top cell
gds write $out/$cell.gds
quit -noprompt
