* comparator stage 1 of a dark pixel, tail on fixed 4.2/2 reference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param vsup=3.3
Vdd vdd 0 {vsup}
Iref vdd vbn 50n
Xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
Vpd pd 0 {vsup}
Vref vref 0 1.3
Vm vdd vdda 0
Xp1 o1 pd cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xp2 o2 vref cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xl1 o1 o1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xl2 o2 o1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xtail cs vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=0.72
.control
foreach vs 3.3 3.6
alterparam vsup=$vs
reset
foreach tk -40 27 85
  option temp=$tk
  op
  let isup=-i(Vm)*1e9
  echo "RESULT CORNER vdd=$vs T=$tk isup_nA=$&isup cs=$&v(cs) o2=$&v(o2)"
end
end
.endc
.end
