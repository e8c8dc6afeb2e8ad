Shared VBN, groups of pixels
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/review_lag/pwm_pixel_proposed.spice
.temp 27
vdd vdd 0 3.3
vddb vddb 0 3.3
vref vref_src 0 1.3
rref vref_src vref 1k
ibias vddb vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
vrstb rstb_src 0 pwl(0.0000u 0.0 2.9000u 0.0 3.1000u 3.3 102.9000u 3.3 103.1000u 0.0 104.9000u 0.0 105.1000u 3.3)
rrstb rstb_src rstb 1k
vrst rst_src 0 pwl(0.0000u 3.3 2.9000u 3.3 3.1000u 0.0 102.9000u 0.0 103.1000u 3.3 104.9000u 3.3 105.1000u 0.0)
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
ebright vbn_bright_drv 0 vbn 0 1
vsense_bright vbn_bright_drv vbn_bright 0
fbright vbn 0 vsense_bright 322
xbright vdd 0 rstb rst vref vbn_bright d0 d1 d2 d3 cclk rmre rrre vdd vdd vdd vdd vdd pwm_pixel
iph_bright xbright.pd 0 pwl(0.000u 1.2835e-07 6.800u 1.2835e-07 6.900u 0.0000e+00 102.700u 0.0000e+00 102.800u 1.2835e-07 108.800u 1.2835e-07 108.900u 0.0000e+00)
evictim vbn_victim_drv 0 vbn 0 1
vsense_victim vbn_victim_drv vbn_victim 0
xvictim vdd 0 rstb rst vref vbn_victim d0 d1 d2 d3 cclk rmre rrre vdd vdd vdd vdd vdd pwm_pixel
iph_victim xvictim.pd 0 pwl(0.000u 4.8895e-09 77.500u 4.8895e-09 77.600u 0.0000e+00 102.700u 0.0000e+00 102.800u 4.8895e-09 179.500u 4.8895e-09 179.600u 0.0000e+00)

.control
tran 5n 182.5u 0 20n
meas tran vbn_base avg v(vbn) from=1.5u to=2.5u
meas tran vbn_max max v(vbn) from=102.8u to=182.5u
meas tran vbn_min min v(vbn) from=102.8u to=182.5u
meas tran vbn_at_victim find v(vbn) at=157.5u
meas tran victim_one when v(xvictim.wwl)=1.65 fall=1
meas tran victim_two when v(xvictim.wwl)=1.65 fall=1 from=105.0u
meas tran pd_two when v(xvictim.pd)=1.3 fall=1 from=105.0u
meas tran victim_fired_early find v(xvictim.fired) at=105.5u
meas tran vbn_at_fire find v(vbn) at=109.0u
let vbn_sag_mv = (vbn_at_fire - vbn_base) * 1000
let vbn_up_mv = (vbn_max - vbn_base) * 1000
let vbn_down_mv = (vbn_min - vbn_base) * 1000
let vbn_victim_mv = (vbn_at_victim - vbn_base) * 1000
let fire_one_us = victim_one * 1e6 - 3.0
let fire_two_us = victim_two * 1e6 - 105.0
let lag_two_us = (victim_two - pd_two) * 1e6
print vbn_sag_mv vbn_up_mv vbn_down_mv vbn_victim_mv fire_one_us fire_two_us lag_two_us
wrdata vic.txt v(xvictim.pd) v(vbn) v(xvictim.xcomp_tail)
.endc
.end
