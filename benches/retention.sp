* pwm_pixel retention of a weakly written 1 and 0, one read per run

* Each bus reaches its weak level exactly one step before WWL falls and leaves it 50 ns
* after. Every hold time gets a run of its own, because a read lifts the storage node and
* would flatter the reads after it.

.option gmin=1e-18 abstol=1e-18
.param vdd=3.3 vref=1.3 ibias=50n
.param twwl=1 hold=0.5m light=0

* Switches for runs outside the sign-off: the hold grid to 20 ms, and one long run without
* reads that times the droop of SN0 to droop_level
.csparam reads=1 full_grid=0 droop_stop=0 droop_step=20u droop_level=1

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* pixels that store a 1 and a 0
xone VDD 0 RST_B RST VREF VBN DONE DONE DONE DONE 0 RMRE 0 RBL0_1 RBL1_1 RBL2_1 RBL3_1 VDD pwm_pixel
xzero VDD 0 RST_B RST VREF VBN DZERO DZERO DZERO DZERO 0 RMRE 0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 VDD pwm_pixel

* flash of 0.3 pC that takes PD well below VREF and stops short of ground
iflash1 xone.pd 0 pwl(0 0 4u 0 4.001u 10u 4.031u 10u 4.032u 0)
iflash0 xzero.pd 0 pwl(0 0 4u 0 4.001u 10u 4.031u 10u 4.032u 0)

* residual light on every storage node, zero unless a lit bench sets it
ilit10 xone.sn0 0 {light}
ilit11 xone.sn1 0 {light}
ilit12 xone.sn2 0 {light}
ilit13 xone.sn3 0 {light}
ilit1r xone.snr 0 {light}
ilit00 xzero.sn0 0 {light}
ilit01 xzero.sn1 0 {light}
ilit02 xzero.sn2 0 {light}
ilit03 xzero.sn3 0 {light}
ilit0r xzero.snr 0 {light}

* Every input is driven through 1 kOhm. An ideal source on a bare gate stopped the run on a
* timestep too small at abstol 1e-18.
vrst_b RST_B_DRIVE 0 pwl(0 0 2u 0 2.2u {vdd})
rrst_b RST_B_DRIVE RST_B 1k
vrst RST_DRIVE 0 pwl(0 {vdd} 2u {vdd} 2.2u 0)
rrst RST_DRIVE RST 1k

* buses at their weak level from one step before the WWL fall to 50 ns after it
vdone DONE_DRIVE 0 pwl(0 0 {twwl-1u} 0 {twwl-1u+20n} {vdd} {twwl+50n} {vdd} {twwl+70n} 0)
rdone DONE_DRIVE DONE 1k
cdone DONE 0 50f
vdzero DZERO_DRIVE 0 pwl(0 {vdd} {twwl-1u} {vdd} {twwl-1u+20n} 0 {twwl+50n} 0 {twwl+70n} {vdd})
rdzero DZERO_DRIVE DZERO 1k
cdzero DZERO 0 50f

* Breakpoints every 10 ns through the write, so that every run takes the same steps there
* whatever its length and largest step
vgrid GRID 0 pulse(0 1m {twwl-1.2u} 1n 1n 3n 10n 140)
rgrid GRID 0 1k

* one read at the end of the hold, with the lines held at VDD until it starts
vrmre RMRE_DRIVE 0 pwl(0 0 {twwl+hold} 0 {twwl+hold+20n} {vdd} {twwl+hold+200n} {vdd} {twwl+hold+220n} 0)
rrmre RMRE_DRIVE RMRE 1k
vhold HOLD_B_DRIVE 0 pwl(0 0 {twwl+hold-20n} 0 {twwl+hold} {vdd} {twwl+hold+250n} {vdd} {twwl+hold+270n} 0)
rhold HOLD_B_DRIVE HOLD_B 1k

* read lines, each with its precharge device and 100 fF for the rest of a 16-row column
xpch01 RBL0_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch11 RBL1_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch21 RBL2_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch31 RBL3_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch00 RBL0_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch10 RBL1_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch20 RBL2_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch30 RBL3_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
cline01 RBL0_1 0 100f
cline11 RBL1_1 0 100f
cline21 RBL2_1 0 100f
cline31 RBL3_1 0 100f
cline00 RBL0_0 0 100f
cline10 RBL1_0 0 100f
cline20 RBL2_0 0 100f
cline30 RBL3_0 0 100f

.control
set reads = $&reads
set full_grid = $&full_grid
set droop_stop = $&droop_stop
set droop_step = $&droop_step
set droop_level = $&droop_level
let half = @vdd[dc] / 2
set half = $&half

* find the WWL fall with both buses still
tran 1n 8u 0 5n
meas tran fall when v(xone.wwl)=$half fall=1
set fall = $&fall
alterparam twwl = $fall

* Hold times in us; each read's figures are printed under its hold time. The grid stops at
* 8 ms unless full_grid is set.
if $reads = 1
  set holds = ( 500 1000 2000 3000 4000 5000 6000 8000 )
  if $full_grid = 1
    set holds = ( $holds 10000 13000 16000 20000 )
  end
  set hold1 = 0
  set hold0 = 0
  set ones = 1
  set zeros = 1
  set slip = 0
  foreach us $holds
    let hold = $us * 1e-6
    let sense = $fall + hold + 200n
    let stop = sense + 200n
    let before = sense - 210n
    set sense = $&sense
    set before = $&before
    set stop = $&stop
    alterparam hold = $&hold
    reset
    tran 1n $stop 0 2u
    meas tran wwl_fall when v(xone.wwl)=$half fall=1
    meas tran sn_one find v(xone.sn0) at=$before
    meas tran sn_zero find v(xzero.sn0) at=$before
    meas tran one0 find v(rbl0_1) at=$sense
    meas tran one1 find v(rbl1_1) at=$sense
    meas tran one2 find v(rbl2_1) at=$sense
    meas tran one3 find v(rbl3_1) at=$sense
    meas tran zero0 find v(rbl0_0) at=$sense
    meas tran zero1 find v(rbl1_0) at=$sense
    meas tran zero2 find v(rbl2_0) at=$sense
    meas tran zero3 find v(rbl3_0) at=$sense

    * a 1 pulls every line of the word below half the supply, a 0 leaves them above
    let read_one = (one0 lt $half) and (one1 lt $half) and (one2 lt $half) and (one3 lt $half)
    let read_zero = (zero0 gt $half) and (zero1 gt $half) and (zero2 gt $half) and (zero3 gt $half)
    let moved = abs(wwl_fall - $fall) * 1e9
    if moved gt $slip
      set slip = $&moved
    end
    echo "sn_one_$us = $&sn_one"
    echo "sn_zero_$us = $&sn_zero"
    echo "read_one_$us = $&read_one"
    echo "read_zero_$us = $&read_zero"
    if read_one = 0
      set ones = 0
    end
    if $ones = 1
      set hold1 = $us
    end
    if read_zero = 0
      set zeros = 0
    end
    if $zeros = 1
      set hold0 = $us
    end
  end

  * The write window must be one step, to within the breakpoint grid
  echo "wwl_slip_ns = $slip"
  if $slip gt 10
    echo "Error: the WWL fall moved by $slip ns between runs"
  end
  let grid_stop_ms = $us / 1000
  let hold_ms = $hold1 / 1000
  let hold0_ms = $hold0 / 1000
  print grid_stop_ms
  print hold_ms
  print hold0_ms
end

* time the droop of both storage nodes to droop_level, with no read in the run
if $droop_stop > 0
  alterparam hold = 100
  reset
  tran 1n $droop_stop 0 $droop_step
  let written_at = $fall + 270n
  set written_at = $&written_at
  meas tran droop_fall when v(xone.wwl)=$half fall=1
  meas tran written_one find v(xone.sn0) at=$written_at
  meas tran written_zero find v(xzero.sn0) at=$written_at
  foreach us 1000 5000 20000
    let at = $fall + $us * 1e-6
    if at lt $droop_stop
      set at = $&at
      meas tran sample_one_$us find v(xone.sn0) at=$at
      meas tran sample_zero_$us find v(xzero.sn0) at=$at
    end
  end
  let final_one = v(xone.sn0)[length(time) - 1]
  let final_zero = v(xzero.sn0)[length(time) - 1]
  let final_time = time[length(time) - 1] - $fall
  print final_one
  print final_zero
  print final_time
  if final_one lt $droop_level
    meas tran reached_one when v(xone.sn0)=$droop_level fall=1 td=$written_at
    let droop_ms = (reached_one - $fall) * 1e3
    print droop_ms
  end
  if final_zero gt $droop_level
    meas tran reached_zero when v(xzero.sn0)=$droop_level rise=1 td=$written_at
    let droop0_ms = (reached_zero - $fall) * 1e3
    print droop0_ms
  end
end
rusage totalcputime
.endc
.end
