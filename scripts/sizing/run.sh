#!/bin/sh
# Usage: run.sh NETLIST CORNER DECK...
# Each (corner, deck) runs in build/sizing/CORNER/DECK, or under $SIZING_OUT.
# SEED selects the mismatch sample of offset.sp.
set -eu

if [ $# -lt 3 ]; then
    echo "usage: $0 NETLIST CORNER DECK..." >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2
shift 2
out=${SIZING_OUT:-$root/build/sizing}

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# Locked corners
case $corner in
    tt) process=tt; celsius=27 ;;
    ss_cold) process=ss; celsius=-40 ;;
    ss_hot) process=ss; celsius=125 ;;
    ff_cold) process=ff; celsius=-40 ;;
    ff_hot) process=ff; celsius=125 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# Figures each deck must print
figures_of() {
    case $1 in
        delay) echo "delay_ns fall_ns enable_ns t0_ns latch_ns a_peak_v common_edge_v gm_id_input" ;;
        idle) echo "first_delay_ns common_idle_v idle_gmin" ;;
        energy) echo "energy_fj vdd_fj clk_fj" ;;
        static) echo "static_na" ;;
        offset) echo "offset_mv" ;;
        noise) echo "mid_ns enable_ns a_mid_v b_mid_v common_mid_v tailcap_mid_v a_peak_v gm_id_input node_c_ff swing_v id_finger gm_finger sid_finger gamma_input noise_uv" ;;
        *) echo "" ;;
    esac
}

status=0
for deck in "$@"; do
    name=$(basename "$deck" .sp)
    section=$process
    run=$out/$corner/$name
    if [ "$name" = offset ]; then
        section=${process}_mm
        run=$out/$corner/offset_seed${SEED:?offset.sp needs SEED}
    fi
    mkdir -p "$run"

    # Corner, netlist and deck
    {
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $section"
        echo ".temp $celsius"
        echo ".param celsius=$celsius"
    } > "$run/corner.spice"
    if [ "$name" = offset ]; then
        echo ".option seed=$SEED" > "$run/seed.spice"
    fi
    cp "$netlist" "$run/comparator.spice"
    cp "$here/$name.sp" "$run/$name.sp"

    # The kit asks for these two settings before the models load.
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"

    if ! (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        echo "$corner $name: ngspice failed, see $run/$name.log" >&2
        status=1
        continue
    fi

    # Printed figures
    for figure in $(figures_of "$name"); do
        line=$(grep -E "^$figure = " "$run/$name.log" | tail -n 1 || true)
        if [ -z "$line" ]; then
            echo "$corner $(basename "$run"): $figure missing" >&2
            status=1
        else
            echo "$corner $(basename "$run") $line"
        fi
    done
done
exit $status
