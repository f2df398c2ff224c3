#!/bin/sh
# Usage: run.sh [output folder], /tmp/review7 by default.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-/tmp/review7}
mkdir -p "$out"

# The decks' .lib lines name $PDK_ROOT, which ngspice expands from the environment.
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# Decks read .spiceinit from the working folder.
cd "$here"

for deck in case1_shared_tail case2_noise_bias; do
    ngspice -b "$deck.sp" > "$out/$deck.log" 2>&1
done

# Corner copies of case 3
# The .lib section name cannot be a parameter, so each corner gets a copy with the section replaced.
for corner in tt ss ff; do
    sed "s|\(sky130.lib.spice\) tt$|\1 $corner|" case3_output_inverter.sp > "$out/case3_output_inverter_$corner.sp"
    cp .spiceinit "$out/.spiceinit"
    (cd "$out" && ngspice -b "case3_output_inverter_$corner.sp" > "case3_output_inverter_$corner.log" 2>&1)
done

grep -h -E '^[a-z_0-9]+ = |compare|^temperature' "$out"/*.log
