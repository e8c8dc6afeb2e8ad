* tail mirror against fixed 4.2/2 reference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
Vdd vdd 0 3.3
Iref vdd vbn 50n
Xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
Vt td 0 0.6
Xtail td vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=0.72
Xlong tdl vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=7.2
Vtl tdl 0 0.6
Xfp tdf vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=2
Vtf tdf 0 0.6
.control
foreach tk -40 27 85
  option temp=$tk
  dc Vt 0.3 3.0 0.1 
  let it = -i(Vt)*1e9
  meas dc i03 find it at=0.3
  meas dc i06 find it at=0.6
  meas dc i10 find it at=1.0
  meas dc i20 find it at=2.0
  meas dc i25 find it at=2.5
  meas dc i30 find it at=3.0
  op
  print -i(Vtl)*1e9 -i(Vtf)*1e9 v(vbn)
  echo "RESULT CORNER T=$tk"
end
.endc
.end
