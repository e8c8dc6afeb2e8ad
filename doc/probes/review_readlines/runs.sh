#!/bin/bash
# Runs of the read-line review

set -eu
here=$(cd "$(dirname "$0")" && pwd)

# run one deck in runs/NAME, pairs given on the command line come first and win
run() {
    local deck=$1
    shift
    "$here/../run_deck.sh" "$here/runs/$name" "$here/decks/$deck" "${extra[@]}" "$@"
}

# draw and extract the test layout with the kit's Magic setup
magic_shield() {
    local folder=$here/runs/$name
    mkdir -p "$folder"
    cp "$here/decks/shield_layout.tcl" "$folder/"
    echo "run $folder"
    ( cd "$folder" && magic -dnull -noconsole \
        -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc shield_layout.tcl > run.log 2>&1 )
    grep "cthresh default" "$folder/run.log"
    grep -H "^C" "$folder"/shield_*.spice || true
    echo "done $folder"
}

# solve the cross-section on three grids
fringe2d() {
    local folder=$here/runs/$name
    mkdir -p "$folder"
    echo "run $folder"
    ( cd "$folder" && python3 "$here/tools/fringe2d.py" | tee out.log )
    echo "done $folder"
}

# list the run names of the table below
names() {
    sed -n 's/^    \([a-z][^)]*\)) .*/\1/p' "$0" | grep -vx all
}

# take a run name or all, and KEY=value pairs that replace the recorded values
name=${1:-}
extra=("${@:2}")
case $name in
    magic_shield) magic_shield ;;
    fringe2d) fringe2d ;;
    charge_tt) run pd_charge.cir CORNER=tt ;;
    charge_ss) run pd_charge.cir CORNER=ss ;;
    charge_ff) run pd_charge.cir CORNER=ff ;;
    read_aligned_ss) run read_edge.cir CORNER=ss SNLEVEL=1.97 PREW=1 PREON=1.2u PREEND=1.22u ;;
    read_aligned_ss_w4) run read_edge.cir CORNER=ss SNLEVEL=1.97 PREW=4 PREON=1.2u PREEND=1.22u ;;
    read_aligned_ff) run read_edge.cir CORNER=ff SNLEVEL=1.97 PREW=1 PREON=1.2u PREEND=1.22u ;;
    read_guard_ss) run read_edge.cir CORNER=ss SNLEVEL=1.97 PREW=1 PREON=1.25u PREEND=1.27u ;;
    hold1_held_ff) run hold_rbl.cir CORNER=ff DSTART=0 DWRITE=3.3 DAFTER=0 PREB=0 ;;
    hold1_float_ff) run hold_rbl.cir CORNER=ff DSTART=0 DWRITE=3.3 DAFTER=0 PREB=3.3 ;;
    hold0_held_ff) run hold_rbl.cir CORNER=ff DSTART=3.3 DWRITE=0 DAFTER=3.3 PREB=0 ;;
    hold0_float_ff) run hold_rbl.cir CORNER=ff DSTART=3.3 DWRITE=0 DAFTER=3.3 PREB=3.3 ;;
    all) for each in $(names); do "$0" "$each" || echo "run $each failed" >&2; done ;;
    "") names ;;
    *) echo "unknown run $name, expected one of:" >&2; names >&2; exit 1 ;;
esac
