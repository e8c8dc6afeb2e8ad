* pwm_pixel dark pixel, PD falling from reset to VREF under its own leakage

* The pixel is reset for 2 us and then left with no light, its bus and row lines quiet and its
* read lines precharged. The run ends at stop, which the dark bench sets from the integral of
* the photodiode node, and the crossing is timed from frame t = 0, where RST_B starts to rise.

* Gear integration, because with the trapezoidal rule the run at tt and 85 C stopped on a
* timestep too small just before the reset edge once the stage-2 switch was drawn
.option gmin=1e-18 abstol=1e-18 method=gear
.param vdd=3.3 vref=1.3 ibias=50n
.csparam stop=5m max_step=2u

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* Every input is driven through 1 kOhm, because an ideal source on a bare gate stopped a run
* on a timestep too small at abstol 1e-18
vrst_b RST_B_DRIVE 0 pwl(0 0 2u 0 2.2u {vdd})
rrst_b RST_B_DRIVE RST_B 1k
vrst RST_DRIVE 0 pwl(0 {vdd} 2u {vdd} 2.2u 0)
rrst RST_DRIVE RST 1k

* Breakpoints every 5 ns through the reset edge and 400 ns after it. With 2 us steps there the
* reset kick came out 2.5 mV larger than with 5 ns steps.
vgrid GRID 0 pulse(0 1m 1.95u 1n 1n 1n 5n 130)
rgrid GRID 0 1k

* pixel with the bus and row lines quiet and the read lines precharged
vbus BUS_DRIVE 0 0
rbus BUS_DRIVE BUS 1k
vrow ROW_DRIVE 0 0
rrow ROW_DRIVE ROW 1k
vlines LINES_DRIVE 0 {vdd}
rlines LINES_DRIVE LINES 1k
xdut VDD 0 RST_B RST VREF VBN BUS BUS BUS BUS ROW ROW ROW LINES LINES LINES LINES LINES pwm_pixel

.control
set stop = $&stop
set max_step = $&max_step
let bottom = @vref[dc]
set bottom = $&bottom

tran 1n $stop 0 $max_step
let final_pd = v(xdut.pd)[length(time) - 1]
let final_ms = (time[length(time) - 1] - 2u) * 1e3
meas tran start_pd find v(xdut.pd) at=3.2u
let kick_mv = (start_pd - @vdd[dc]) * 1e3
print final_pd
print final_ms
print start_pd
print kick_mv
if final_pd < bottom
  meas tran crossing when v(xdut.pd)=$bottom fall=1 td=2.2u
  let crossing_ms = (crossing - 2u) * 1e3
  print crossing_ms
end
rusage totalcputime
.endc
.end
