* gate offset that raises the write device's off current by exp(3.3 sigma)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.option gmin=1e-18 abstol=1e-18 temp=27
Vd d 0 1.4
Vg g 0 0
Xw d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
.control
dc Vg -0.05 0.1 0.001
let i=-i(Vd)
let r=i/i[50]
meas dc i0 find i at=0
meas dc dv when r=1.84
meas dc dv2 when r=1.84
let gmid = deriv(ln(i))
meas dc gmid0 find gmid at=0
.endc
.end
