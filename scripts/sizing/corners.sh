#!/bin/sh
# Usage: corners.sh NETLIST [OUT]
set -eu

here=$(cd "$(dirname "$0")" && pwd)
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
out=${2:-$here/../../build/sizing/corners}
corners="tt ss_cold ss_hot ff_cold ff_hot"
mkdir -p "$out/printed"
out=$(cd "$out" && pwd)

# Halved latch tail
# The copy keeps the first half of Mtail2's finger lines, as the fault patch does.
fingers=$(grep -c '^XMtail2_' "$netlist")
awk -v keep=$((fingers / 2)) '
    /^XMtail2_/ { split($1, name, "_"); if (name[2] + 0 > keep) next }
    { print }
' "$netlist" > "$out/halved.spice"

# One job per run
job() {
    variant=$1 corner=$2 deck=$3 seed=$4 file=$5
    echo "SEED=$seed SIZING_OUT=$out/$variant/$seed $here/run.sh $file $corner $here/$deck.sp > $out/printed/$variant-$corner-$deck-$seed.txt 2>&1"
}
{
    for corner in $corners; do
        for deck in delay idle energy static noise; do
            job full "$corner" "$deck" 0 "$netlist"
        done
        job halved "$corner" delay 0 "$out/halved.spice"
    done
    for corner in $corners; do
        for seed in $(seq 1 "${SEEDS:-20}"); do
            job full "$corner" offset "$seed" "$netlist"
        done
    done
} > "$out/jobs.txt"

# A failed run leaves its file without figures, and the script fails.
status=0
xargs -P "${JOBS:-2}" -I{} sh -c "{}" < "$out/jobs.txt" || status=1
for file in "$out"/printed/*.txt; do
    name=$(basename "$file" .txt)
    variant=${name%%-*}
    rest=${name#*-}
    seed=${rest##*-}
    rest=${rest%-*}
    deck=${rest##*-}
    corner=${rest%-*}
    grep -E '^[a-z_]+ [a-z0-9_]+ [a-z0-9_]+ = ' "$file" | while read -r _ _ figure _ value; do
        echo "$variant $corner $deck $seed $figure = $value"
    done
done | sort
exit $status
