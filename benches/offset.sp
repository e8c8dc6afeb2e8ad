* pwm_pixel comparator offset, PD swept down and up through VREF

* The offset is the mean of the two trip points minus VREF, so the comparator's lag, which
* moves the falling trip down and the rising trip up, cancels to first order. At 0.1 mV/us
* what remains moves the offset by less than 0.02 mV against a sweep at half that rate.

.param vdd=3.3 vref=1.3 ibias=50n

* PD sweep, span either side of VREF and rate in V/s (100 is 0.1 mV/us)
.param span=40m rate=100 settle=2u
.csparam tstop={settle + 4*span/rate} turn={settle + 2*span/rate} half={vdd/2}
.csparam max_step=200n

* Turn on the kit's mismatch, which signoff reads as a request for its statistical models.
* The deck sets no seed, because signoff gives each sample its own, so a run by hand draws a
* new sample every time. A nominal run sets mc_mm_switch=0 after this line.
.param mc_mm_switch=1

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* Pixel out of reset, bus low, reads off and read lines high. RST is held high, because a
* fired latch switches stage 2's sink off and COMP would then never fall on the way back up.
xdut VDD 0 VDD VDD VREF VBN 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel

* triangle on PD, down through VREF and back
vpd xdut.pd 0 pwl(0 {vref+span} {settle} {vref+span} {settle+2*span/rate} {vref-span}
+ {settle+4*span/rate} {vref+span})

.control
set numdgt=10
set tstop = $&tstop
set max_step = $&max_step
tran 1n $tstop 0 $max_step

* trip points where COMP crosses VDD/2 on the way down and up
meas tran trip_down_v find v(xdut.pd) when v(xdut.comp)=$&half rise=1
meas tran trip_up_v find v(xdut.pd) when v(xdut.comp)=$&half fall=1 td=$&turn

* offset and hysteresis
let offset_mv = ((trip_down_v + trip_up_v) / 2 - v(vref)[0]) * 1e3
let hysteresis_mv = (trip_up_v - trip_down_v) * 1e3
print offset_mv
print hysteresis_mv
rusage totalcputime
.endc
.end
