#!/bin/sh
# Usage: offset.sh NETLIST CORNER FIRST_SEED COUNT
# Runs offset.sp once per seed, four at a time, and prints the mean and sigma.
set -eu

if [ $# -ne 4 ]; then
    echo "usage: $0 NETLIST CORNER FIRST_SEED COUNT" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
netlist=$1
corner=$2
first=$3
count=$4

# One ngspice process per seed
results=$(seq "$first" $((first + count - 1)) |
    xargs -P 4 -I{} env SEED={} "$here/run.sh" "$netlist" "$corner" offset.sp 2>&1 |
    sort -k 1,1 -k 2,2)
echo "$results"

# Statistics over the samples whose search ended
echo "$results" | awk -v count="$count" '
    / offset_mv = / { n++; sum += $5; squares += $5 * $5 }
    END {
        if (n < 2) { print "offset: fewer than two samples ended"; exit 1 }
        mean = sum / n
        sigma = sqrt((squares - n * mean * mean) / (n - 1))
        printf "offset_mean_mv = %.3f\noffset_sigma_mv = %.3f\nsamples = %d of %d\n", mean, sigma, n, count
        if (n < count) exit 1
    }'
