COMP to PD coupling, first-pass comparator on a 0.41 mV/us ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param cc=CC iph=IPH cadd=CADD
.option reltol=1e-4 chgtol=1e-16

* supplies and bias
vdd vdd 0 3.3
vref vref 0 1.3
ibias vdd vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* stage 1
xin1 a pd t 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xin2 b vref t 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xld1 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xld2 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xtail t vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=2

* stage 2
xcs comp b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
xsrc comp vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.8 l=2
cload comp 0 5f

* photodiode node
x1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=48
cpd pd 0 {cadd}
iph pd 0 {iph}

* extracted coupling under test
ccomp comp pd {cc}

.ic v(pd)=1.304
.tran 10n 30u 0 10n
.control
run
meas tran tpd when v(pd)=1.3 fall=1
meas tran tcomp when v(comp)=1.65 rise=1
meas tran pd5 find v(pd) at=4u
meas tran pd8 find v(pd) at=8u
meas tran pdmax max v(pd) from=8u to=30u
meas tran compmax max v(comp) from=8u to=30u
meas tran compend find v(comp) at=30u
meas tran pdend find v(pd) at=30u
meas tran tfallback when v(comp)=1.65 fall=1
meas tran peak1 max v(comp) from=10u to=11.5u
meas tran trise2 when v(comp)=1.65 rise=2
meas tran pdmin1 min v(pd) from=9u to=11u
print tcomp-tpd
.endc
.end
