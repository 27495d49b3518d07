#!/bin/bash
# ----------------------------------------------------------------------------
# run_corner.sh  one bench deck at one named corner
# ----------------------------------------------------------------------------

set -euo pipefail
bench=$1
corner=$2
root=$(pwd)

# corner name, for example ss_1v71_125c
IFS=_ read -r process supply temp <<<"$corner"
supply=${supply//v/.}
temp=${temp%c}
temp=${temp/m/-}

# The bench's process, supply and temperature lines are rewritten, and its
# includes made absolute, so the deck runs from the corner's own folder.
dir=build/corners/$corner
mkdir -p "$dir"
sed -e "s|^\(\.lib .*sky130\.lib\.spice\) tt\$|\1 $process|" \
    -e "s|^\.param supply = 1\.8\$|.param supply = $supply|" \
    -e "s|^\.temp 27\$|.temp $temp|" \
    -e "s|\.\./build/|$root/build/|" "benches/$bench.spice" >"$dir/$bench.spice"
for line in ".lib .* $process\$" "^\.param supply = $supply\$" "^\.temp $temp\$"; do
    grep -q "$line" "$dir/$bench.spice" || { echo "$bench: corner line $line not set"; exit 1; }
done

cd "$dir"
if ! SPICE_USERINIT_DIR=$root/build/spice ngspice -b "$bench.spice" >"$bench.log" 2>&1; then
    tail -5 "$bench.log"
    exit 1
fi
