Crossing decode at a chosen step phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/review_lag/pwm_pixel_proposed.spice
.temp 27
.options gmin=1e-18 abstol=1e-18 reltol=1e-4 chgtol=1e-16
vdd vdd 0 3.3
vddb vddb 0 3.3
vref vref_src 0 1.3
rref vref_src vref 1k
ibias vddb vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
vrstb rstb_src 0 pwl(0.0000u 0.0 2.9000u 0.0 3.1000u 3.3)
rrstb rstb_src rstb 1k
vrst rst_src 0 pwl(0.0000u 3.3 2.9000u 3.3 3.1000u 0.0)
rrst rst_src rst 1k
vd0 d0_src 0 pulse(0 3.3 3.99u 0.02u 0.02u 1.98u 4u)
rd0 d0_src d0 1k
vd1 d1_src 0 pulse(0 3.3 4.99u 0.02u 0.02u 3.98u 8u)
rd1 d1_src d1 1k
vd2 d2_src 0 pulse(0 3.3 6.99u 0.02u 0.02u 7.98u 16u)
rd2 d2_src d2 1k
vd3 d3_src 0 pulse(0 3.3 10.99u 0.02u 0.02u 15.98u 32u)
rd3 d3_src d3 1k
vcclk cclk_src 0 pulse(0 3.3 17.99u 0.02u 0.02u 0.98u 16u)
rcclk cclk_src cclk 1k
vrmre rmre 0 0
vrrre rrre 0 0
xdut vdd 0 rstb rst vref vbn d0 d1 d2 d3 cclk rmre rrre rbl0 rbl1 rbl2 rbl3 prdy pwm_pixel
vrbl0 rbl0 0 3.3
vrbl1 rbl1 0 3.3
vrbl2 rbl2 0 3.3
vrbl3 rbl3 0 3.3
vprdy prdy 0 3.3
iph xdut.pd 0 6.40919e-11
cvbnload vbn 0 32.0p

.control
tran 10n 4008.95u 0 200n
meas tran cross when v(xdut.pd)=1.3 fall=1
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1
let cross_us = cross * 1e6 - 3.0
let wwl_us = wwl_down * 1e6 - 3.0
let sn0_end = v(xdut.sn0)[length(time)-1]
let sn1_end = v(xdut.sn1)[length(time)-1]
let sn2_end = v(xdut.sn2)[length(time)-1]
let sn3_end = v(xdut.sn3)[length(time)-1]
print cross_us wwl_us sn0_end sn1_end sn2_end sn3_end
.endc
.end
