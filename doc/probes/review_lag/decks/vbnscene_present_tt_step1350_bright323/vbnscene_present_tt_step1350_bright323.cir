Dim pixel in a bright scene
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/review_lag/pwm_pixel_present.spice
.temp 27
.options gmin=1e-18 abstol=1e-18 reltol=1e-4 chgtol=1e-16
vdd vdd 0 3.3
vddb vddb 0 3.3
vref vref_src 0 1.3
rref vref_src vref 1k
ibias vddb vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
vrstb rstb_src 0 pwl(0.0000u 0.0 2.9000u 0.0 3.1000u 3.3 62.9000u 3.3 63.1000u 0.0 64.9000u 0.0 65.1000u 3.3)
rrstb rstb_src rstb 1k
vrst rst_src 0 pwl(0.0000u 3.3 2.9000u 3.3 3.1000u 0.0 62.9000u 0.0 63.1000u 3.3 64.9000u 3.3 65.1000u 0.0)
rrst rst_src rst 1k
vd0 d0_src 0 pulse(0 3.3 65.99u 0.02u 0.02u 1.98u 4u)
rd0 d0_src d0 1k
vd1 d1_src 0 pulse(0 3.3 66.99u 0.02u 0.02u 3.98u 8u)
rd1 d1_src d1 1k
vd2 d2_src 0 pulse(0 3.3 68.99u 0.02u 0.02u 7.98u 16u)
rd2 d2_src d2 1k
vd3 d3_src 0 pulse(0 3.3 72.99u 0.02u 0.02u 15.98u 32u)
rd3 d3_src d3 1k
vcclk cclk_src 0 pulse(0 3.3 79.99u 0.02u 0.02u 0.98u 16u)
rcclk cclk_src cclk 1k
vrmre rmre 0 0
vrrre rrre 0 0
ebright vbn_bright_drv 0 vbn 0 1
vsense_bright vbn_bright_drv vbn_bright 0
fbright vbn 0 vsense_bright 322
xbright vdd 0 rstb rst vref vbn_bright d0 d1 d2 d3 cclk rmre rrre vdd vdd vdd vdd vdd pwm_pixel
iph_bright xbright.pd 0 pwl(0.000u 1.2867e-07 6.800u 1.2867e-07 6.900u 0.0000e+00 62.700u 0.0000e+00 62.800u 1.2867e-07 68.800u 1.2867e-07 68.900u 0.0000e+00)
evictim vbn_victim_drv 0 vbn 0 1
vsense_victim vbn_victim_drv vbn_victim 0
xvictim vdd 0 rstb rst vref vbn_victim d0 d1 d2 d3 cclk rmre rrre vdd vdd vdd vdd vdd pwm_pixel
iph_victim xvictim.pd 0 pwl(0.000u 1.9026e-10)

.control
tran 10n 1515.5u 0 68n
meas tran vbn_base avg v(vbn) from=1.5u to=2.5u
meas tran vbn_release find v(vbn) at=65.0u
meas tran pd_cross when v(xvictim.pd)=1.3 fall=1 from=65.0u
meas tran wwl_down when v(xvictim.wwl)=1.65 fall=1 from=65.0u
let vbn_release_mv = (vbn_release - vbn_base) * 1000
let cross_us = pd_cross * 1e6 - 65.0
let wwl_us = wwl_down * 1e6 - 65.0
let sn0_end = v(xvictim.sn0)[length(time)-1]
let sn1_end = v(xvictim.sn1)[length(time)-1]
let sn2_end = v(xvictim.sn2)[length(time)-1]
let sn3_end = v(xvictim.sn3)[length(time)-1]
print vbn_release_mv cross_us wwl_us sn0_end sn1_end sn2_end sn3_end
.endc
.end
