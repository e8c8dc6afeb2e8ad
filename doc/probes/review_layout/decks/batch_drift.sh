#!/bin/bash
# Floating read line drift cases

# Run two ngspice processes at a time
cd "$(dirname "$0")"
cases=(
"drift_tt27_hi CORNER=tt TEMPC=27 VSN=2.1 VSTART=3.3"
"drift_ff27_hi CORNER=ff TEMPC=27 VSN=2.1 VSTART=3.3"
"drift_tt27_lo CORNER=tt TEMPC=27 VSN=0 VSTART=0"
"drift_ff27_lo CORNER=ff TEMPC=27 VSN=0 VSTART=0"
"drift_ff85_hi CORNER=ff TEMPC=85 VSN=2.1 VSTART=3.3"
"drift_ff85_lo CORNER=ff TEMPC=85 VSN=0 VSTART=0"
"drift_tt85_hi CORNER=tt TEMPC=85 VSN=2.1 VSTART=3.3"
"drift_tt85_lo CORNER=tt TEMPC=85 VSN=0 VSTART=0"
)
for ((i=0; i<${#cases[@]}; i+=2)); do
  ./run.sh rbl_drift.sp ${cases[i]} > /tmp/drift_a.txt &
  ./run.sh rbl_drift.sp ${cases[i+1]} > /tmp/drift_b.txt
  wait
  cat /tmp/drift_a.txt /tmp/drift_b.txt
done
