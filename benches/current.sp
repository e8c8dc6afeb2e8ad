* pwm_pixel supply current over a frame, dark and bright

* A dark pixel and a bright one that fires near frame step 2 share one column through the
* first two cycles of the counter. The bright pixel's light ends 2.25 us into the frame and
* leaves PD between ground and VREF, because light left on forward-biased PD and stopped the
* run at ss on a timestep too small. A third pixel is held fired with PD set by a source,
* at VREF - 0.5 V for the sizer's check and then swept. Each pixel's VDD has an ammeter of its own, so that the bias reference, the bus and
* the read lines are not counted.

.param vdd=3.3 vref=1.3 ibias=50n
.param photocurrent=160n

* A full-frame run sets window to 4098u and a longer max_step
.csparam window=34u static_from=18u max_step=20n

* supplies and the VBN reference device, fed apart from the pixels
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* frame stimulus for two rows
.include ../build/stimulus/pixel_frame.spice

* dark pixel in row 0 and bright pixel in row 1 of one column
vdark VDD VDD_DARK 0
xdark VDD_DARK 0 RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE_0 RRRE_0 RBL0 RBL1 RBL2 RBL3 PRDY pwm_pixel
vbright VDD VDD_BRIGHT 0
xbright VDD_BRIGHT 0 RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE_1 RRRE_1 RBL0 RBL1 RBL2 RBL3 PRDY pwm_pixel
iph xbright.pd 0 pwl(0 0 2u 0 2.02u {photocurrent} 4.25u {photocurrent} 4.27u 0)

* pixel held in the fired state, with its lines and selects quiet
vfired VDD VDD_FIRED 0
xfired VDD_FIRED 0 VDD 0 VREF VBN 0 0 0 0 0 0 0 QUIET QUIET QUIET QUIET QUIET pwm_pixel
vpd xfired.pd 0 {vref - 0.5}
vquiet QUIET 0 {vdd}

* column read lines, precharged, with 100 fF each for the rest of a 16-row column
xpch0 RBL0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch1 RBL1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch2 RBL2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch3 RBL3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpchr PRDY PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
cline0 RBL0 0 100f
cline1 RBL1 0 100f
cline2 RBL2 0 100f
cline3 RBL3 0 100f
cliner PRDY 0 100f

.control
* The frame runs from the start of the reset to the end of step 4095. The window covers the
* reset and 32 steps, and its last whole cycle is the static part that fills the rest of the
* frame.
let frame = 2u + 4096u
set window = $&window
set static_from = $&static_from
set max_step = $&max_step
tran 1n $window 0 $max_step

* the bright pixel's fire, in frame time
meas tran fire when v(xbright.wwl)=1.65 fall=1
let fire_us = (fire - 2u) * 1e6

* charge over the window and the static currents
meas tran dark_charge integ i(vdark) from=0 to=$window
meas tran bright_charge integ i(vbright) from=0 to=$window
meas tran dark_static avg i(vdark) from=$static_from to=$window
meas tran bright_static avg i(vbright) from=$static_from to=$window
meas tran fired_static avg i(vfired) from=$static_from to=$window

* states that the static part stands for
meas tran dark_comp find v(xdark.comp) at=$static_from
meas tran bright_comp find v(xbright.comp) at=$static_from
meas tran fired_comp find v(xfired.comp) at=$static_from
meas tran bright_pd find v(xbright.pd) at=$static_from
let window = $window
print fire_us
print frame
print window

* Sweep the held pixel's PD from ground to just below VREF for the most that a fired pixel
* can draw. A fired pixel's PD drifts up through the frame on the reset device's leakage, so
* its current at the end of the window does not stand for the rest.
let top = @vref[dc] - 10m
set top = $&top
dc vpd 0 $top 25m
let fired_peak = vecmax(i(vfired))
let fired_floor = vecmin(i(vfired))
print fired_peak
print fired_floor
rusage totalcputime
.endc
.end
