#!/bin/bash
# Runs of the sizer review

set -eu
here=$(cd "$(dirname "$0")" && pwd)

# run one deck in runs/NAME, pairs given on the command line come first and win
run() {
    local deck=$1
    shift
    "$here/../run_deck.sh" "$here/runs/$name" "$here/decks/$deck" "${extra[@]}" "$@"
}

# run the gain cell deck from corner, supply, bit, temperature, write L, read W x L,
# read level and stop time, then the gate shift and WWL fall time where they differ from 0 and 20 ns
gc() {
    run gc.sp CORNER="$1" VDD="$2" BIT="$3" TEMP="$4" WRITEL="$5" READW="${6%x*}" READL="${6#*x}" \
        LEVEL="$7" STOP="$8" SHIFT="${9:-0}" EDGE="${10:-20n}"
}

# list the run names of the table below
names() {
    sed -n 's/^    \([a-z][^)]*\)) .*/\1/p' "$0" | grep -vx all
}

# take a run name or all, and KEY=value pairs that replace the recorded values
name=${1:-}
extra=("${@:2}")
case $name in
    gc_ff_3.0_1_27_2.09_0.42x0.5) gc ff 3.0 1 27 2.09 0.42x0.5 0.739 8.3m ;;
    gc_ff_3.0_1_27_1.0_0.42x0.5) gc ff 3.0 1 27 1.0 0.42x0.5 0.739 6.3m ;;
    gc_ff_3.0_1_27_0.5_0.42x0.5) gc ff 3.0 1 27 0.5 0.42x0.5 0.739 6.3m ;;
    gc_ff_3.0_0_27_2.09_0.42x0.5) gc ff 3.0 0 27 2.09 0.42x0.5 0.739 20.3m ;;
    gc_ff_3.3_1_27_2.09_0.42x0.5) gc ff 3.3 1 27 2.09 0.42x0.5 0.740 8.3m ;;
    gc_ff_3.3_0_27_2.09_0.42x0.5) gc ff 3.3 0 27 2.09 0.42x0.5 0.740 20.3m ;;
    gc_ff_3.3_1_85_2.09_0.42x0.5) gc ff 3.3 1 85 2.09 0.42x0.5 0.681 20.3m ;;
    gc_ff_3.3_0_85_2.09_0.42x0.5) gc ff 3.3 0 85 2.09 0.42x0.5 0.681 6.3m ;;
    gc_ff_3.3_1_85_1.5_1.5x1.5) gc ff 3.3 1 85 1.5 1.5x1.5 0.825 6.3m ;;
    gc_ss_3.0_1_27_2.09_0.42x0.5) gc ss 3.0 1 27 2.09 0.42x0.5 0.895 20.3m ;;
    gc_ss_3.0_1_27_1.0_0.42x0.5) gc ss 3.0 1 27 1.0 0.42x0.5 0.895 20.3m ;;
    gc_ss_3.0_1_27_0.5_0.42x0.5) gc ss 3.0 1 27 0.5 0.42x0.5 0.895 20.3m ;;
    gc_tt_3.0_1_27_2.09_0.42x0.5) gc tt 3.0 1 27 2.09 0.42x0.5 0.818 20.3m ;;
    gc_tt_3.3_1_27_2.09_0.42x0.5) gc tt 3.3 1 27 2.09 0.42x0.5 0.819 6.3m ;;
    gc_tt_3.3_1_85_2.09_0.42x0.5) gc tt 3.3 1 85 2.09 0.42x0.5 0.763 6.3m ;;
    sig33_3.0) gc ff 3.0 1 27 2.09 0.42x0.5 0.739 8.3m 0.0282 ;;
    sig33_3.3) gc ff 3.3 1 27 2.09 0.42x0.5 0.740 8.3m 0.0282 ;;
    edge2ns) gc ff 3.0 1 27 2.09 0.42x0.5 0.739 8.3m 0 2n ;;
    mm_tt_mm) run mm.sp CORNER=tt_mm ;;
    mm_ff_mm) run mm.sp CORNER=ff_mm ;;
    dvt) run dvt.sp ;;
    tail_tt) run tail.sp CORNER=tt ;;
    tail_ss) run tail.sp CORNER=ss ;;
    tail_ff) run tail.sp CORNER=ff ;;
    interp_tt) run tail_interp.sp CORNER=tt ;;
    interp_ss) run tail_interp.sp CORNER=ss ;;
    interp_ff) run tail_interp.sp CORNER=ff ;;
    stage1_tt) run stage1.sp CORNER=tt ;;
    stage1_ss) run stage1.sp CORNER=ss ;;
    stage1_ff) run stage1.sp CORNER=ff ;;
    kick_tt) run kick.sp CORNER=tt ;;
    kick_ss) run kick.sp CORNER=ss ;;
    kick_ff) run kick.sp CORNER=ff ;;
    pdcap) run pdcap.sp ;;
    comp_tt_0.72) run comp.sp CORNER=tt TAILL=0.72 ;;
    comp_ss_0.72) run comp.sp CORNER=ss TAILL=0.72 ;;
    comp_ff_0.72) run comp.sp CORNER=ff TAILL=0.72 ;;
    comp_tt_7.2) run comp.sp CORNER=tt TAILL=7.2 ;;
    comp_ss_7.2) run comp.sp CORNER=ss TAILL=7.2 ;;
    comp_ff_7.2) run comp.sp CORNER=ff TAILL=7.2 ;;
    sense_tt) run sense.sp CORNER=tt READW=0.42 READL=0.5 ;;
    sense_ss) run sense.sp CORNER=ss READW=0.42 READL=0.5 ;;
    sense_ff) run sense.sp CORNER=ff READW=0.42 READL=0.5 ;;
    sense_ff_fp) run sense.sp CORNER=ff READW=1.5 READL=1.5 ;;
    all) for each in $(names); do "$0" "$each" || echo "run $each failed" >&2; done ;;
    "") names ;;
    *) echo "unknown run $name, expected one of:" >&2; names >&2; exit 1 ;;
esac
