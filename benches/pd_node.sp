* pwm_pixel photodiode node, capacitance and dark current against voltage

* A source holds PD on a grid from VDD down to VREF with the rest of the pixel in its pre-fire
* state. The dark current is the current that the source must feed into PD to hold it, and the
* capacitance comes from a small-signal run far below every pole of the comparator, so that
* its inner nodes follow PD as they do on the slow fall of a dark pixel.

.option gmin=1e-18 abstol=1e-18
.param vdd=3.3 vref=1.3 ibias=50n

* Ramp for the cross-check: PD falls at check_slew (V/s) through check_at
.param check_at=2.3 check_slew=1e4

* Switches: grid step in volts, small-signal frequency in Hz, and the slow ramp that checks
* the capacitance at check_at. The comparator's input capacitance moves by about 1 fF over the
* last few millivolts above VREF, and a 2 mV grid takes the charge to within 0.001 % of a
* 0.8 mV grid, where 0.01 % is 0.4 us of a 4 ms crossing.
.csparam step=0.002 frequency=1000 check=0 check_level={check_at} check_rate={check_slew}

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* pixel after its reset, with the bus and row lines quiet and the read lines precharged
vrst_b RST_B 0 {vdd}
vrst RST 0 0
vbus BUS 0 0
vrow ROW 0 0
vlines LINES 0 {vdd}
xdut VDD 0 RST_B RST VREF VBN BUS BUS BUS BUS ROW ROW ROW LINES LINES LINES LINES LINES pwm_pixel

* The fire latch holds either state with RST low, and a nodeset still let operating points
* at ss and -40 C settle with it set, so FIRED is held low by a source
vfired xdut.fired 0 0

* PD held by a source, which ramps through check_at in the cross-check
vpd xdut.pd 0 dc {vdd} ac 1
+ pwl(0 {check_at + 0.1} 2u {check_at + 0.1} {2u + 0.2 / check_slew} {check_at - 0.1})

.control
set step = $&step
set frequency = $&frequency
set check = $&check
let top = @vdd[dc]
let bottom = @vref[dc]
let half = top / 2
let guard = 0.02
let count = floor((top - bottom) / $step + 0.5) + 1
if count < 2
  echo "Error: a grid step of $step V leaves fewer than two points from VDD to VREF"
  quit 1
end
let spacing = (top - bottom) / (count - 1)
let middle = (top + bottom) / 2
set top = $&top
set bottom = $&bottom
set spacing = $&spacing

* Dark current at mid-swing, from an operating point of its own
alter vpd dc = middle
op
let held = -i(vpd)
set operating = $curplot
setplot const
let dark_mid_fa = {$operating}.held * 1e15

* Dark current on the grid from a sweep, which starts each point from the one before. Single
* operating points between small-signal runs fell back to a transient start at tt and -40 C
* and returned nanoamperes.
dc vpd $top $bottom -$spacing
let held = -i(vpd)
let level = v(xdut.pd)
let comp = v(xdut.comp)
let wwl = v(xdut.wwl)
set sweep = $curplot
setplot const
let volts = {$sweep}.level
let leaks = {$sweep}.held
let comps = {$sweep}.comp
let wwls = {$sweep}.wwl
let swept = length(volts)
if swept ne count
  echo "Error: the sweep gave $&swept points, not $&count"
  quit 1
end

* Capacitance at each point of the sweep
let caps = volts * 0
let index = 0
while index < count
  let level = volts[index]
  alter vpd dc = level
  ac lin 1 $frequency $frequency
  let admittance = -i(vpd)
  set small = $curplot
  setplot const
  let caps[index] = imag({$small}.admittance) / (2 * pi * $frequency)
  destroy $small
  let index = index + 1
end

* Print the grid with COMP at each point, and check that the pixel stayed in its pre-fire
* state. The comparator trips within a few mV of VREF, so COMP may be high at the last point.
let index = 0
while index < count
  let level = volts[index]
  let point_c = caps[index]
  let point_i = leaks[index]
  let point_comp = comps[index]
  let point_wwl = wwls[index]
  echo "pd_point $&level $&point_c $&point_i $&point_comp"
  if point_wwl < half or (level > bottom + guard and point_comp > half)
    echo "Error: the pixel left its pre-fire state at PD $&level V (COMP $&point_comp V, WWL $&point_wwl V)"
  end
  let index = index + 1
end

* Charge from VDD to VREF
let charge = 0
let index = 1
while index < count
  let charge = charge + (caps[index] + caps[index - 1]) / 2 * (volts[index - 1] - volts[index])
  let index = index + 1
end
let charge_fc = charge * 1e15
let grid_points = count
let grid_step_mv = spacing * 1e3
print grid_points
print grid_step_mv
print charge_fc
print dark_mid_fa

* Capacitance at check_level from a slow ramp, against the small-signal figure there
if $check = 1
  let at = $&check_level
  let slew = $&check_rate
  alter vpd dc = at
  op
  let held = -i(vpd)
  set operating = $curplot
  ac lin 1 $frequency $frequency
  let admittance = -i(vpd)
  set small = $curplot
  setplot const
  let check_leak = {$operating}.held
  let check_ac_ff = imag({$small}.admittance) / (2 * pi * $frequency) * 1e15

  * PD falls 100 mV to check_level and on, and the current is averaged over 20 mV around it
  let middle_time = 2u + 0.1 / slew
  let window_start = middle_time - 0.01 / slew
  let window_end = middle_time + 0.01 / slew
  let ramp_stop = 2u + 0.2 / slew
  let ramp_step = 0.001 / slew
  set window_start = $&window_start
  set window_end = $&window_end
  set ramp_stop = $&ramp_stop
  set ramp_step = $&ramp_step
  tran $ramp_step $ramp_stop 0 $ramp_step
  meas tran ramp_held avg i(vpd) from=$window_start to=$window_end
  set transient = $curplot
  setplot const
  let check_ramp_ff = (check_leak + {$transient}.ramp_held) / slew * 1e15
  let check_v = at
  print check_v
  print check_ac_ff
  print check_ramp_ff
end
rusage totalcputime
.endc
.end
