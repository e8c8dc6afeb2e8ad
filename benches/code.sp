* pwm_pixel code error, one pixel through a frame of the counter, its R0 scans and its readout

* The pixel sits in row 0 of a column. The frame's sources (counter, CCLK, the row
* scans and readout, the precharge gates) come from the stimulus that rhips stimulus writes,
* which the code bench places before this deck. The frame ends at the end of the cycle after
* the one that holds the target, so the last R0 scan and the readout follow it. For the bus-worst
* target the bench also adds a fired pixel's R0 read path in row 5 of a 16-row column.

.option reltol=1e-4 gmin=1e-18 chgtol=1e-15
.param vdd=3.3 vref=1.3 ibias=50n
.param photocurrent=1n
.csparam stop=100u max_step=50n

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* pixel in row 0 of column 0
xdut VDD 0 RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE_0 RRRE_0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 pwm_pixel

* Light from the start, ended as WWL falls or as PD reaches 0.6 V below VREF, whichever comes
* first. The word is frozen once WWL falls, so the light after it changes nothing that is read.
* A comparator too slow to fire before PD is 0.6 V below VREF still sees that overdrive and
* fires later, while PD is never driven below ground, where a light left on stopped runs.
.param light_floor={vref - 0.6}
bph xdut.pd 0 i={photocurrent} * 0.25 * (1 + tanh((v(xdut.wwl) - {vdd / 2}) / 0.05)) * (1 + tanh((v(xdut.pd) - {light_floor}) / 0.05))

* column lines, precharged, with 100 fF each for the rest of a 16-row column
xpch0 RBL0_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch1 RBL1_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch2 RBL2_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch3 RBL3_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpchr PRDY_0 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
cline0 RBL0_0 0 100f
cline1 RBL1_0 0 100f
cline2 RBL2_0 0 100f
cline3 RBL3_0 0 100f
cliner PRDY_0 0 100f

* Breakpoints every 5 ns across the RST_B edge, which decides the reset kick
vgrid GRID 0 pulse(0 1m 1.95u 1n 1n 1n 5n 100)
rgrid GRID 0 1k

.control
set stop = $&stop
set max_step = $&max_step
let half = @vdd[dc] / 2
set half = $&half
tran 1n $stop 0 $max_step

* crossing and fire in frame time, which starts 2 us into the run
meas tran pd_cross when v(xdut.pd)=@vref[dc] fall=1 td=2.2u
let cross_us = (pd_cross - 2u) * 1e6
print cross_us
let lowest = vecmin(v(xdut.wwl))
if lowest lt $half
  meas tran wwl_fall when v(xdut.wwl)=$half fall=1 td=2.2u
  let fall_us = (wwl_fall - 2u) * 1e6
  print fall_us
else
  echo "WWL did not fall within the run"
end
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(PRDY_0) v(RBL0_0) v(RBL1_0) v(RBL2_0) v(RBL3_0)
rusage totalcputime
.endc
.end
