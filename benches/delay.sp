* pwm_pixel comparator delay against overdrive, and lag on a slow ramp

* Seven pixels see PD step from 100 mV above VREF to VREF minus their overdrive in 1 ns, and
* an eighth sees PD fall through VREF at 0.5 mV/us. Each has its own VBN reference, so that
* one firing never kicks another's bias.

.param vdd=3.3 vref=1.3 ibias=50n
.param step_at=1u ramp_rate=500 ramp_above=25m

* supplies
vdd VDD 0 {vdd}
vref VREF 0 {vref}

* VBN references, one per pixel
ibias2 VDD VBN2 {ibias}
xbias2 VBN2 VBN2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibias5 VDD VBN5 {ibias}
xbias5 VBN5 VBN5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibias10 VDD VBN10 {ibias}
xbias10 VBN10 VBN10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibias20 VDD VBN20 {ibias}
xbias20 VBN20 VBN20 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibias50 VDD VBN50 {ibias}
xbias50 VBN50 VBN50 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibias100 VDD VBN100 {ibias}
xbias100 VBN100 VBN100 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibias200 VDD VBN200 {ibias}
xbias200 VBN200 VBN200 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
ibiasr VDD VBNR {ibias}
xbiasr VBNR VBNR 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* Pixels out of reset with quiet inputs, named by overdrive in mV. RST is held high, because
* the latch may settle either way at the operating point, and a set latch switches stage 2's
* sink off.
xod2 VDD 0 VDD VDD VREF VBN2 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xod5 VDD 0 VDD VDD VREF VBN5 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xod10 VDD 0 VDD VDD VREF VBN10 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xod20 VDD 0 VDD VDD VREF VBN20 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xod50 VDD 0 VDD VDD VREF VBN50 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xod100 VDD 0 VDD VDD VREF VBN100 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xod200 VDD 0 VDD VDD VREF VBN200 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel
xramp VDD 0 VDD VDD VREF VBNR 0 0 0 0 0 0 0 VDD VDD VDD VDD VDD pwm_pixel

* PD steps
vpd2 xod2.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-2m})
vpd5 xod5.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-5m})
vpd10 xod10.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-10m})
vpd20 xod20.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-20m})
vpd50 xod50.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-50m})
vpd100 xod100.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-100m})
vpd200 xod200.pd 0 pwl(0 {vref+0.1} {step_at} {vref+0.1} {step_at+1n} {vref-200m})

* PD ramp, crossing VREF 50 us after it starts
vpdr xramp.pd 0 pwl(0 {vref+ramp_above} {step_at} {vref+ramp_above} {step_at+100u} {vref+ramp_above-ramp_rate*100u})

.control
let half = @vdd[dc] / 2
set half = $&half
tran 1n 71u 0 10n

* time each step; a COMP that never crosses is reported, not invented
foreach od 2 5 10 20 50 100 200
  set comp = xod{$od}.comp
  let top = vecmax(v($comp))
  if top gt $half
    meas tran comp_$od when v($comp)=$half rise=1 td=1u
    let delay = (comp_$od - 1u) * 1e6
    set name = delay_{$od}mv_us
    echo "$name = $&delay"
  else
    echo "no delay at $od mV: COMP stayed below $half V"
  end
end
let delay_us = (comp_20 - 1u) * 1e6
print delay_us

* lag of COMP behind PD on the ramp
meas tran pd_cross when v(xramp.pd)=@vref[dc] fall=1
let top = vecmax(v(xramp.comp))
if top gt $half
  meas tran comp_rise when v(xramp.comp)=$half rise=1 td=1u
  let ramp_lag_us = (comp_rise - pd_cross) * 1e6
  print ramp_lag_us
else
  echo "no ramp lag: COMP stayed below $half V"
end
rusage totalcputime
.endc
.end
