* pwm_tile4 line dip, RBL1_1 pulled to ground while every other read line floats at VDD

* No pixel resets or reads, so after the precharge releases a floating line moves only by its
* coupling to RBL1_1 and by leakage. The PRDY precharge shares HOLD_B in this bench, so the
* PRDY lines float as well.

.param vdd=3.3 vref=1.3 ibias=50n
.param release=100n pull=200n edge=20n gpull=1m
.csparam stop=600n max_step=1n

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* rows idle, reset released
vrst_b RST_B 0 {vdd}
vrst RST 0 0
vcclk CCLK 0 0
vrmre_0 RMRE_0 0 0
vrmre_1 RMRE_1 0 0
vrmre_2 RMRE_2 0 0
vrmre_3 RMRE_3 0 0
vrrre_0 RRRE_0 0 0
vrrre_1 RRRE_1 0 0
vrrre_2 RRRE_2 0 0
vrrre_3 RRRE_3 0 0

* data bus held low
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0
vd3 D3 0 0

* precharge on until release, then off with a 20 ns edge
vhold_b HOLD_B 0 pwl(0 0 {release} 0 {release+edge} {vdd})

* tile
xdut VDD 0 VREF VBN
+ RST_B RST CCLK RMRE_0 RRRE_0 RST_B RST CCLK RMRE_1 RRRE_1
+ RST_B RST CCLK RMRE_2 RRRE_2 RST_B RST CCLK RMRE_3 RRRE_3
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ pwm_tile4

* precharge of every column line
xpch_rbl0_0 RBL0_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_0 RBL1_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_0 RBL2_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_0 RBL3_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_0 PRDY_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_1 RBL0_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_1 RBL1_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_1 RBL2_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_1 RBL3_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_1 PRDY_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_2 RBL0_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_2 RBL1_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_2 RBL2_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_2 RBL3_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_2 PRDY_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_3 RBL0_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_3 RBL1_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_3 RBL2_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_3 RBL3_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_3 PRDY_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* rest of a 16-row column on every line, from the extracted pwm_array16
.include tile4_column_load.spice
xload VDD 0
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ column_load_4x4

* pull-down of RBL1_1, an ideal conductance to a ramp from VDD to ground
* The conductance closes 2 ns before the ramp starts, so the line is first taken from its
* floating level to VDD and then ramps with the 20 ns edge.
vpull PULL 0 pwl(0 0 {pull-2n} 0 {pull-1n} 1)
vtarget TARGET 0 pwl(0 {vdd} {pull} {vdd} {pull+edge} 0)
bpull RBL1_1 0 i={gpull}*v(PULL)*(v(RBL1_1)-v(TARGET))

.control
set num_threads=1
set stop = $&stop
set max_step = $&max_step
tran $max_step $stop 0 $max_step
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(PRDY_0) v(RBL0_0) v(RBL1_0) v(RBL2_0) v(RBL3_0) v(PRDY_1) v(RBL0_1) v(RBL1_1) v(RBL2_1) v(RBL3_1) v(PRDY_2) v(RBL0_2) v(RBL1_2) v(RBL2_2) v(RBL3_2) v(PRDY_3) v(RBL0_3) v(RBL1_3) v(RBL2_3) v(RBL3_3)
rusage totalcputime
.endc
.end
