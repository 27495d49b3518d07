#!/bin/bash
# ----------------------------------------------------------------------------
# run_corner.sh  one bench deck at one named corner
# ----------------------------------------------------------------------------

set -euo pipefail
bench=$1
corner=$2
root=$(pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# corner name, for example ss_1v71_125c or tt_1v80_27c_rchigh
IFS=_ read -r process supply temp passives <<<"$corner"
supply=${supply//v/.}
temp=${temp%c}
temp=${temp/m/-}
case "${passives:-}" in
    "")     res=nom;  cap=nom;  rescap=res_typical__cap_typical ;;
    rclow)  res=low;  cap=low;  rescap=res_low__cap_low ;;
    rchigh) res=high; cap=high; rescap=res_high__cap_high ;;
    *)      echo "$bench: unknown passives corner $passives"; exit 1 ;;
esac

dir=build/corners/$corner
mkdir -p "$dir"
rm -f "$dir/$bench.log" "$dir/$bench.failed.log"

# ----------------------------------------------------------------------------
# Corner models
# ----------------------------------------------------------------------------

# The lines of the kit's .lib section, with the res and cap parameters of
# the named passives corner, since the kit has no section for ss or ff with
# low or high passives.
{
    echo "* $corner"
    printf '.param %s\n' MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    printf ".include $kit/%s.spice\n" \
        "continuous/parameters_fet_$process" "continuous/parameters_res_$res" "continuous/parameters_cap_$cap" \
        continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
        continuous/models_resistors continuous/models_capacitors \
        "corners/$process" "corners/$process/specialized_cells" "rescap/$rescap" "rescap/${rescap}__lin"
    echo ".temp $temp"
} >"$dir/corner.spice"

# ----------------------------------------------------------------------------
# DCO bench, shortest run
# ----------------------------------------------------------------------------

if [[ $bench == dco ]]; then
    { cat "$dir/corner.spice"; echo ".param vdd=$supply"; } >"$dir/header.spice"
    # the drawn DCO, extracted, on the schematic bias cell
    cat build/netlist/bias.spice build/layout/dco_extracted.spice >"$dir/cells.spice"
    mkdir -p "$dir/dco"
    if ! SPICE_USERINIT_DIR=$root/build/spice SIGNOFF_HEADER=$root/$dir/header.spice \
         SIGNOFF_NETLIST=$root/$dir/cells.spice SIGNOFF_DIR=$root/$dir/dco SIGNOFF_CORNER=$corner \
         SIGNOFF_PROCESS=$process SIGNOFF_VDD=$supply SIGNOFF_TEMP=$temp \
         python3 benches/dco.py --own-temperature >"$dir/dco.log" 2>&1; then
        mv "$dir/dco.log" "$dir/dco.failed.log"
        tail -5 "$dir/dco.failed.log"
        exit 1
    fi
    exit 0
fi

# ----------------------------------------------------------------------------
# Plain deck
# ----------------------------------------------------------------------------

# The deck's model and temperature lines give way to the corner's models,
# its supply line is rewritten, and its includes are made absolute, so the
# deck runs from the corner's own folder.
sed -e "s|^\.lib .*sky130\.lib\.spice tt\$|.include corner.spice|" \
    -e "/^\.temp 27\$/d" \
    -e "s#^\.param \(supply\|vsupply\|vdd\) *= *1\.80*\$#.param \1 = $supply#" \
    -e "s|\.\./build/|$root/build/|" "benches/$bench.spice" >"$dir/$bench.spice"
for line in "^\.include corner\.spice\$" "^\.param [a-z]* = $supply\$"; do
    grep -q "$line" "$dir/$bench.spice" || { echo "$bench: corner line $line not set"; exit 1; }
done
if grep -q "^\.temp " "$dir/$bench.spice"; then
    echo "$bench: a .temp line of the deck was left in"
    exit 1
fi

# A failed run keeps its log under another name, so that no figure of it is
# read as a result.
cd "$dir"
if ! SPICE_USERINIT_DIR=$root/build/spice ngspice -b "$bench.spice" >"$bench.log" 2>&1; then
    mv "$bench.log" "$bench.failed.log"
    tail -5 "$bench.failed.log"
    exit 1
fi
