#!/bin/bash
# Runs of the layout-rule review

set -eu
here=$(cd "$(dirname "$0")" && pwd)

# run one deck in runs/NAME, pairs given on the command line come first and win
run() {
    local deck=$1
    shift
    "$here/../run_deck.sh" "$here/runs/$name" "$here/decks/$deck" "${extra[@]}" "$@"
}

# list the run names of the table below
names() {
    sed -n 's/^    \([a-z][^)]*\)) .*/\1/p' "$0" | grep -vx all
}

# take a run name or all, and KEY=value pairs that replace the recorded values
name=${1:-}
extra=("${@:2}")
case $name in
    pdrbl_tt_held_037) run pd_rbl.sp CORNER=tt CRBL=0.37f IPH=59.7p PREG=0 ;;
    pdrbl_tt_float_037) run pd_rbl.sp CORNER=tt CRBL=0.37f IPH=59.7p PREG=3.3 ;;
    pdrbl_tt_held_008) run pd_rbl.sp CORNER=tt CRBL=0.08f IPH=59.7p PREG=0 ;;
    pdrbl_tt_float_008) run pd_rbl.sp CORNER=tt CRBL=0.08f IPH=59.7p PREG=3.3 ;;
    pdrbl_ss_held_037) run pd_rbl.sp CORNER=ss CRBL=0.37f IPH=67.6p PREG=0 ;;
    pdrbl_ss_float_037) run pd_rbl.sp CORNER=ss CRBL=0.37f IPH=67.6p PREG=3.3 ;;
    pdrbl_ff_held_037) run pd_rbl.sp CORNER=ff CRBL=0.37f IPH=59.7p PREG=0 ;;
    pdrbl_ff_float_037) run pd_rbl.sp CORNER=ff CRBL=0.37f IPH=59.7p PREG=3.3 ;;
    drift_tt27_hi) run rbl_drift.sp CORNER=tt TEMPC=27 VSN=2.1 VSTART=3.3 ;;
    drift_ff27_hi) run rbl_drift.sp CORNER=ff TEMPC=27 VSN=2.1 VSTART=3.3 ;;
    drift_tt27_lo) run rbl_drift.sp CORNER=tt TEMPC=27 VSN=0 VSTART=0 ;;
    drift_ff27_lo) run rbl_drift.sp CORNER=ff TEMPC=27 VSN=0 VSTART=0 ;;
    drift_tt85_hi) run rbl_drift.sp CORNER=tt TEMPC=85 VSN=2.1 VSTART=3.3 ;;
    drift_ff85_hi) run rbl_drift.sp CORNER=ff TEMPC=85 VSN=2.1 VSTART=3.3 ;;
    drift_tt85_lo) run rbl_drift.sp CORNER=tt TEMPC=85 VSN=0 VSTART=0 ;;
    drift_ff85_lo) run rbl_drift.sp CORNER=ff TEMPC=85 VSN=0 VSTART=0 ;;
    ioff) run select_off.sp ;;
    fwd_tt) run pd_forward.sp CORNER=tt IPH=112n ;;
    read_tt) run read_margin.sp CORNER=tt ;;
    read_ss) run read_margin.sp CORNER=ss ;;
    kick_tt) run reset_kick.sp CORNER=tt CRST=0 CRSTB=0 ;;
    kick_ss) run reset_kick.sp CORNER=ss CRST=0 CRSTB=0 ;;
    kick_ff) run reset_kick.sp CORNER=ff CRST=0 CRSTB=0 ;;
    miller_tt_0) run comp_miller.sp CORNER=tt CC=0 IPH=57.4p CADD=6f ;;
    miller_tt_63) run comp_miller.sp CORNER=tt CC=63a IPH=57.4p CADD=6f ;;
    all) for each in $(names); do "$0" "$each" || echo "run $each failed" >&2; done ;;
    "") names ;;
    *) echo "unknown run $name, expected one of:" >&2; names >&2; exit 1 ;;
esac
