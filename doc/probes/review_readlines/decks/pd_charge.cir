* PD charge from VDD to VREF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18 reltol=1e-4 seed=1
.temp 27

* set supplies and bias
vdd vdd 0 3.3
vref vref 0 1.3
vrstb rstb 0 3.3
vrst rst 0 0
ibias vdd vbn 50n
xmb vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2 ad=2.1 as=2.1 pd=9.2 ps=9.2

* add photodiode, reset and charge-cancel devices
x1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=48
xmr pd rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 ad=1.05 as=1.05 pd=5.2 ps=5.2
xmc pd rst pd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* add first-pass comparator
xm1 n1 pd tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xm2 n2 vref tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xm3 n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xm4 n2 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xmt tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=2 ad=4.2 as=4.2 pd=18.4 ps=18.4
xm5 comp n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.8 ps=2.8
xm6 comp vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.8 l=2 ad=3.4 as=3.4 pd=14.6 ps=14.6

* discharge PD at a constant current
iph pd 0 1n
.ic v(pd)=3.3

.control
tran 0.1u 300u 0 0.2u
meas tran t33 when v(pd)=3.29 fall=1
meas tran t13 when v(pd)=1.3 fall=1
meas tran t14 when v(pd)=1.35 fall=1
meas tran t12 when v(pd)=1.25 fall=1
meas tran t32 when v(pd)=3.25 fall=1
let c_vref_ff = 1e-9*(t12-t14)/0.1*1e15
let c_vdd_ff = 1e-9*(t32-t33)/0.04*1e15

* add the first 10 mV below VDD at the capacitance there
let q_fc = 1e-9*(t13 - t33)*1e15 + 0.01*c_vdd_ff
print q_fc c_vref_ff c_vdd_ff
.endc
.end
