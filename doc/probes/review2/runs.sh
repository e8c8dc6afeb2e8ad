#!/bin/bash
# Runs of the second review

set -eu
here=$(cd "$(dirname "$0")" && pwd)

# run one deck in runs/NAME, pairs given on the command line come first and win
run() {
    local deck=$1
    shift
    "$here/../run_deck.sh" "$here/runs/$name" "$here/$deck" "${extra[@]}" "$@" \
        PARTS="$here/lib/parts.spice"
}

# reduce the SN waveforms of a hold run against a read level
hold_report() {
    local waves
    mapfile -t waves < <(ls -v "$here/runs/$name"/sn_*)
    python3 "$here/hold_report.py" "$1" 2.02e-6 "${waves[@]}"
}

# interpolate the read level from a read sweep
read_level() {
    python3 "$here/find_level.py" "$here/runs/$name/read_sweep.txt"
}

# list the run names of the table below
names() {
    sed -n 's/^    \([a-z][^)]*\)) .*/\1/p' "$0" | grep -vx all
}

# take a run name or all, and KEY=value pairs that replace the recorded values
name=${1:-}
extra=("${@:2}")
case $name in
    case1/hold_light) run case1/hold.cir CORNER=tt "CURRENTS=0 0.1p 0.2p 0.5p 0.75p 1p 1.25p 1.5p 2p 5p 90p"; hold_report 0.902 ;;
    case1/hold_fine) run case1/hold.cir CORNER=tt "CURRENTS=1.55p 1.6p 1.65p 1.7p"; hold_report 0.902 ;;
    case1/hold_ss) run case1/hold.cir CORNER=ss "CURRENTS=0 0.5p 1p 1.2p 1.4p 1.6p"; hold_report 0.938 ;;
    case1/hold_ff) run case1/hold.cir CORNER=ff "CURRENTS=0 0.5p 1p 1.2p 1.4p 1.6p"; hold_report 0.866 ;;
    case2/pd_coupling) run case2/pd_coupling.cir CORNER=tt ;;
    case3/run_tt_27_6.8) run case3/recovery.cir CORNER=tt TEMP=27 SINKW=6.8 ;;
    case3/run_ss_27_6.8) run case3/recovery.cir CORNER=ss TEMP=27 SINKW=6.8 ;;
    case3/run_ff_27_6.8) run case3/recovery.cir CORNER=ff TEMP=27 SINKW=6.8 ;;
    case3/run_ss_m40_6.8) run case3/recovery.cir CORNER=ss TEMP=-40 SINKW=6.8 ;;
    case3/run_tt_27_0.85) run case3/recovery.cir CORNER=tt TEMP=27 SINKW=0.85 ;;
    case3/run_ss_27_0.85) run case3/recovery.cir CORNER=ss TEMP=27 SINKW=0.85 ;;
    case3/run_ff_27_0.85) run case3/recovery.cir CORNER=ff TEMP=27 SINKW=0.85 ;;
    case3/run_ss_m40_0.85) run case3/recovery.cir CORNER=ss TEMP=-40 SINKW=0.85 ;;
    case4/read_tt) run case4/read.cir CORNER=tt TEMP=27; read_level ;;
    case4/read_ss) run case4/read.cir CORNER=ss TEMP=27; read_level ;;
    case4/read_ff) run case4/read.cir CORNER=ff TEMP=27; read_level ;;
    case4/read_ff85) run case4/read.cir CORNER=ff TEMP=85; read_level ;;
    case4/hold_ff) run case4/hold.cir CORNER=ff TEMP=27 GMIN=1e-18 "SHIFTS=0 10.33m 30.99m 34.09m" STOP=120m STEP=20u; hold_report 0.866 ;;
    case4/hold_ff_gmin) run case4/hold.cir CORNER=ff TEMP=27 GMIN=5e-19 "SHIFTS=0 34.09m" STOP=120m STEP=20u; hold_report 0.866 ;;
    case4/hold_ff85) run case4/hold.cir CORNER=ff TEMP=85 GMIN=1e-18 "SHIFTS=0 34.09m" STOP=20m STEP=5u; hold_report 0.806 ;;
    case4/delvto_check) run case4/delvto_check.cir CORNER=ff; hold_report 0.866 ;;
    all) for each in $(names); do "$0" "$each" || echo "run $each failed" >&2; done ;;
    "") names ;;
    *) echo "unknown run $name, expected one of:" >&2; names >&2; exit 1 ;;
esac
