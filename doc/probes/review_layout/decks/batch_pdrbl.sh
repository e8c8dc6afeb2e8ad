#!/bin/bash
# Floating read line crossing cases

# Run two ngspice processes at a time
cd "$(dirname "$0")"
cases=(
"pdrbl_tt_held_037 CORNER=tt CRBL=0.37f IPH=59.7p PREG=0"
"pdrbl_tt_float_037 CORNER=tt CRBL=0.37f IPH=59.7p PREG=3.3"
"pdrbl_tt_held_008 CORNER=tt CRBL=0.08f IPH=59.7p PREG=0"
"pdrbl_tt_float_008 CORNER=tt CRBL=0.08f IPH=59.7p PREG=3.3"
"pdrbl_ss_held_037 CORNER=ss CRBL=0.37f IPH=67.6p PREG=0"
"pdrbl_ss_float_037 CORNER=ss CRBL=0.37f IPH=67.6p PREG=3.3"
"pdrbl_ff_held_037 CORNER=ff CRBL=0.37f IPH=59.7p PREG=0"
"pdrbl_ff_float_037 CORNER=ff CRBL=0.37f IPH=59.7p PREG=3.3"
)
for ((i=0; i<${#cases[@]}; i+=2)); do
  ./run.sh pd_rbl.sp ${cases[i]} > /tmp/pa.txt &
  ./run.sh pd_rbl.sp ${cases[i+1]} > /tmp/pb.txt
  wait
  cat /tmp/pa.txt /tmp/pb.txt | grep -E "running|tpd|tcomp|vrbl"
done
