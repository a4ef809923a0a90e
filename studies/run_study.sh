#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/studies/member_supply_switch}
library=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
ratios=(0.01 0.03 0.1 0.3 1 3 10 30 100 300 1000 3000 10000 30000)

for corner in tt ss ff sf fs; do
    mkdir -p "$work/$corner"
    cp "$here/member_supply_switch.sp" "$work/$corner/"
    echo ".lib $library $corner" > "$work/$corner/corner.spice"
    (cd "$work/$corner" && ngspice -b member_supply_switch.sp > run.log 2>&1) &
done
wait

for corner in tt ss ff sf fs; do
    for kind in n p; do
        line="$corner ${kind}fet-clamp"
        for index in "${!ratios[@]}"; do
            selected=$(awk -v name="${kind}s$index" '$1 == name { print $3 }' "$work/$corner/run.log")
            unselected=$(awk -v name="${kind}u$index" '$1 == name { print $3 }' "$work/$corner/run.log")
            [ -n "$selected" ] && [ -n "$unselected" ] || { echo "no result for ratio ${ratios[$index]} at $corner" >&2; exit 1; }
            line+=$(awk -v r="${ratios[$index]}" -v s="$selected" -v u="$unselected" 'BEGIN { printf " %s:%.2f/%.2f", r, s / 0.1, u / 0.1 }')
        done
        echo "$line"
    done
done
