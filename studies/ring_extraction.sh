#!/usr/bin/env bash
# Usage: studies/ring_extraction.sh [CELL [CORNER [SCHEMATIC EXTRACTED]]], after make, which extracts the cells
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
cell=${1:-delay_cell_m1}
corner=${2:-tt}
work=$root/build/studies/ring_extraction/$cell-$corner
library=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
declare -A netlists=([schematic]=${3:-$root/cells/$cell.spice} [extracted]=${4:-$root/build/extracted/$cell.spice})

for view in schematic extracted; do
    [ -f "${netlists[$view]}" ] || { echo "missing ${netlists[$view]}" >&2; exit 1; }
    mkdir -p "$work/$view"
    cp "$here/ring_extraction.sp" "$work/$view/"
    echo ".lib $library $corner" > "$work/$view/corner.spice"
    { cat "${netlists[$view]}"; printf '.subckt stage in out vdd vss\nx in out vdd vss %s\n.ends stage\n' "$cell"; } \
        > "$work/$view/stage.spice"
    (cd "$work/$view" && ngspice -b ring_extraction.sp > run.log 2>&1) &
done
wait

for view in schematic extracted; do
    hz=$(awk '$1 == "hz" && $2 == "=" { print $3 }' "$work/$view/run.log")
    [ -n "$hz" ] || { echo "no frequency in $work/$view/run.log" >&2; exit 1; }
    declare "$view=$hz"
done
awk -v c="$cell" -v k="$corner" -v s="$schematic" -v e="$extracted" \
    'BEGIN { printf "%s at %s, 100 mV: schematic %.1f Hz, extracted %.1f Hz, ratio %.3f\n", c, k, s, e, e / s }'
