* two-stage comparator delay and ramp lag, tail 2.9 um wide
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
Vdd vdd 0 3.3
Iref vdd vbn 50n
Xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
Vref vref 0 1.3
Vpd pd 0 PWL(0 1.4 10u 1.4 10.001u 1.28 30u 1.28)
Vramp pr 0 PWL(0 1.35 100u 1.30 200u 1.25)
Xp1 o1 pd cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xp2 o2 vref cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xl1 o1 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xl2 o2 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xtail cs vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=TAILL
Co2 o2 0 2.51f
Xs2 comp o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
Xcs comp vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.8 l=2
Cc comp 0 7.34f
* ramp copy
Xq1 q1 pr qs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xq2 q2 vref qs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xm1 q1 q1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xm2 q2 q1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xqt qs vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=TAILL
Cq2 q2 0 2.51f
Xr2 rcomp q2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
Xrc rcomp vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.8 l=2
Cr rcomp 0 7.34f
.control
foreach tk -40 27 85
  option temp=$tk
  tran 5n 120u 0 20n
  meas tran tcomp when v(comp)=1.65 rise=1 from=10u
  let dly = (tcomp - 10.001u)*1e6
  meas tran tr when v(rcomp)=1.65 rise=1 from=50u
  let lag = (tr - 100u)*1e6
  echo "RESULT CORNER tail=2.9/TAILL T=$tk delay20_us=$&dly ramplag_us=$&lag"
end
.endc
.end
