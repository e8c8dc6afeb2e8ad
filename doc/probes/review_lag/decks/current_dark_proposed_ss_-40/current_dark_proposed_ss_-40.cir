Pixel supply current over a frame
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /work/review_lag/pwm_pixel_proposed.spice
.temp -40
vdd vdd 0 3.3
vddb vddb 0 3.3
vref vref 0 1.3
ibias vddb vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
vrstb rstb 0 pwl(0.0000u 0.0 2.9000u 0.0 3.1000u 3.3)
vrst rst 0 pwl(0.0000u 3.3 2.9000u 3.3 3.1000u 0.0)
vd0 d0 0 pulse(0 3.3 3.99u 0.02u 0.02u 1.98u 4u)
vd1 d1 0 pulse(0 3.3 4.99u 0.02u 0.02u 3.98u 8u)
vd2 d2 0 pulse(0 3.3 6.99u 0.02u 0.02u 7.98u 16u)
vd3 d3 0 pulse(0 3.3 10.99u 0.02u 0.02u 15.98u 32u)
vcclk cclk 0 pulse(0 3.3 17.99u 0.02u 0.02u 0.98u 16u)
vrmre rmre 0 0
vrrre rrre 0 0
xdut vdd 0 rstb rst vref vbn d0 d1 d2 d3 cclk rmre rrre rbl0 rbl1 rbl2 rbl3 prdy pwm_pixel
vrbl0 rbl0 0 3.3
vrbl1 rbl1 0 3.3
vrbl2 rbl2 0 3.3
vrbl3 rbl3 0 3.3
vprdy prdy 0 3.3

.control
tran 5n 203.0u 0 50n
meas tran supply_window integ i(vdd) from=0.9u to=203.0u
meas tran supply_static avg i(vdd) from=183.0u to=203.0u
meas tran fire_time when v(xdut.wwl)=1.65 fall=1
let window_charge = -supply_window
let static_na = -supply_static * 1e9
let average_na = (window_charge + (-supply_static) * (4098.0 - 200.0 - 2.1) * 1e-6) / (4098.0e-6) * 1e9
print static_na average_na
.endc
.end
