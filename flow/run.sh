#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock OpenROAD flow of the logic with its figures
# ----------------------------------------------------------------------------

set -euo pipefail

source_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${FLOW_BUILD:-$source_dir/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys's abc can hang on a long TMPDIR, so keep it short.
export TMPDIR=/tmp

fail() { echo "flow: $*" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/flow/config.mk" "$@")
setting() { "${orfs[@]}" -s "print-$1" 2> /dev/null | sed -n "s/^$1: *//p"; }

rm -rf "$build"
mkdir -p "$build"
cd "$build"

[[ -n $(setting VERILOG_FILES) ]] || fail "no RTL under rtl/"

"${orfs[@]}" NUM_CORES="$(nproc)" > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; fail "make failed, see $build/flow.log"; }

results=$build/results/sky130hd/clkgen_ctrl/base
logs=$build/logs/sky130hd/clkgen_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [[ -s $file ]] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

cat > sta.tcl <<'TCL'
read_db      $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "worst_setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "worst_hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
TCL

declare -A corner_lib=(
    [slow]=$(setting SLOW_LIB_FILES)
    [fast]=$(setting FAST_LIB_FILES)
)

setup=""
hold=""
for corner in slow fast; do
    [[ -f ${corner_lib[$corner]} ]] || fail "no Liberty file for the $corner corner"
    STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$source_dir/flow/constraint.sdc STA_LIB=${corner_lib[$corner]} \
        openroad -no_init -no_splash -exit sta.tcl > "sta_$corner.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner, see $build/sta_$corner.log"

    corner_setup=$(awk '$1 == "worst_setup" { print $2 }' "sta_$corner.log")
    corner_hold=$(awk '$1 == "worst_hold" { print $2 }' "sta_$corner.log")
    # OpenSTA reports a huge slack where nothing is constrained, which must not pass.
    for value in "$corner_setup" "$corner_hold"; do
        awk -v x="$value" 'BEGIN { exit !(x ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ && x > -1e6 && x < 1e6) }' \
            || fail "no slack read at the $corner corner (got '$value')"
    done
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns" >&2

    setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { print (a < b ? a : b) }')
    hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { print (a < b ? a : b) }')
done

# ----------------------------------------------------------------------------
# Fine lines
# ----------------------------------------------------------------------------

# The DCO's fine lines must each leave from a flip-flop through buffers only,
# because a gate on the way can pulse a unit at a multi-bit code change.
cat > lines.tcl <<'TCL'
read_db $::env(STA_ODB)
proc driver {net} {
    foreach pin [get_pins -of_objects $net] {
        if {[get_property $pin direction] == "output"} { return $pin }
    }
    return ""
}
set lines 0
set from_flops 0
foreach port [get_ports {fine_bits[*] fine_units[*]}] {
    incr lines
    set pin [driver [get_nets [get_full_name $port]]]
    while {$pin != ""} {
        set cell [get_cells -of_objects $pin]
        set kind [get_property $cell ref_name]
        if {[string match "sky130_fd_sc_hd__df*" $kind]} {
            incr from_flops
            break
        }
        if {![string match "sky130_fd_sc_hd__*buf*" $kind]} {
            puts "gate $kind drives [get_full_name $port]"
            break
        }
        set pin [driver [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]]
    }
}
puts "fine_lines $lines"
puts "from_flops $from_flops"
TCL

STA_ODB=$results/6_final.odb openroad -no_init -no_splash -exit lines.tcl > lines.log 2>&1 \
    || fail "line check failed, see $build/lines.log"
lines=$(awk '$1 == "fine_lines" { print $2 }' lines.log)
from_flops=$(awk '$1 == "from_flops" { print $2 }' lines.log)
[[ $lines == 37 ]] || fail "expected 37 fine lines, found '${lines}'"
[[ $from_flops == "$lines" ]] || fail "only $from_flops of $lines fine lines leave from a flip-flop, see $build/lines.log"

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

drc_report=$build/reports/sky130hd/clkgen_ctrl/base/5_route_drc.rpt
[[ -f $drc_report ]] || fail "missing $drc_report"
violations=$(grep -c 'violation type' "$drc_report" || true)
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | awk '{ print $NF }')
[[ -n $logged ]] || fail "no violation count in the detailed router's log"
[[ $violations -eq $logged ]] || fail "router report lists $violations violations, its log $logged"

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "route_violations = $violations"
echo "fine_lines_from_flops = $from_flops"
