VBN disturbance at fire and reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/review_lag/pwm_pixel_proposed.spice
.temp 27
vdd vdd 0 3.3
vddb vddb 0 3.3
vref vref_src 0 1.3
rref vref_src vref 1k
ibias vddb vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
vrstb rstb_src 0 pwl(0.0000u 0.0 2.9000u 0.0 3.1000u 3.3 60.9000u 3.3 61.1000u 0.0 62.9000u 0.0 63.1000u 3.3)
rrstb rstb_src rstb 1k
vrst rst_src 0 pwl(0.0000u 3.3 2.9000u 3.3 3.1000u 0.0 60.9000u 0.0 61.1000u 3.3 62.9000u 3.3 63.1000u 0.0)
rrst rst_src rst 1k
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vcclk cclk 0 0
vrmre rmre 0 0
vrrre rrre 0 0
xdut vdd 0 rstb rst vref vbn d0 d1 d2 d3 cclk rmre rrre rbl0 rbl1 rbl2 rbl3 prdy pwm_pixel
vrbl0 rbl0 0 3.3
vrbl1 rbl1 0 3.3
vrbl2 rbl2 0 3.3
vrbl3 rbl3 0 3.3
vprdy prdy 0 3.3
iph xdut.pd 0 pwl(0 1.2835e-08 31.0u 1.2835e-08 31.1u 0)

.control
tran 2n 73.0u 0 10n
meas tran vbn_base avg v(vbn) from=17.0u to=19.0u
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1
meas tran vbn_fire_max max v(vbn) from=19.0u to=29.0u
meas tran vbn_fire_min min v(vbn) from=19.0u to=29.0u
meas tran vbn_reset_max max v(vbn) from=60.5u to=68.0u
meas tran vbn_reset_min min v(vbn) from=60.5u to=68.0u
let fire_up_mv = (vbn_fire_max - vbn_base) * 1000
let fire_down_mv = (vbn_fire_min - vbn_base) * 1000
let reset_up_mv = (vbn_reset_max - vbn_base) * 1000
let reset_down_mv = (vbn_reset_min - vbn_base) * 1000
print fire_up_mv fire_down_mv reset_up_mv reset_down_mv
.endc
.end
