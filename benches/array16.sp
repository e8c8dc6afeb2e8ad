* pwm_array16 array bench, four corner pixels lit across the first two cycle boundaries and 252 dark
* Written by python3 -m rhips.measure.array --deck --size 16 > benches/array16.sp; tests/test_array_bench.py
* checks that the committed deck is what this writes.

* The array bench places the corner lights, the WWL, current and PD probes, the breakpoint grid and
* the frame's sources before this deck. Every column line has its precharge device.

.param vdd=3.3 vref=1.3 ibias=50n
.csparam stop=81.5u max_step=200n

* KLU solved the 8 x 8 array's 22 000 equations in two thirds of the time that the default
* solver took, with the same waveforms
.option klu

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* array on an ammeter of its own, rows and columns sharing the frame's row and bus sources
varray VDD VDD_ARRAY 0
xdut VDD_ARRAY 0 VREF VBN
+ RST_B RST CCLK RMRE_0 RRRE_0 RST_B RST CCLK RMRE_1 RRRE_1
+ RST_B RST CCLK RMRE_2 RRRE_2 RST_B RST CCLK RMRE_3 RRRE_3
+ RST_B RST CCLK RMRE_4 RRRE_4 RST_B RST CCLK RMRE_5 RRRE_5
+ RST_B RST CCLK RMRE_6 RRRE_6 RST_B RST CCLK RMRE_7 RRRE_7
+ RST_B RST CCLK RMRE_8 RRRE_8 RST_B RST CCLK RMRE_9 RRRE_9
+ RST_B RST CCLK RMRE_10 RRRE_10 RST_B RST CCLK RMRE_11 RRRE_11
+ RST_B RST CCLK RMRE_12 RRRE_12 RST_B RST CCLK RMRE_13 RRRE_13
+ RST_B RST CCLK RMRE_14 RRRE_14 RST_B RST CCLK RMRE_15 RRRE_15
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ D0 D1 D2 D3 RBL0_4 RBL1_4 RBL2_4 RBL3_4 PRDY_4 D0 D1 D2 D3 RBL0_5 RBL1_5 RBL2_5 RBL3_5 PRDY_5
+ D0 D1 D2 D3 RBL0_6 RBL1_6 RBL2_6 RBL3_6 PRDY_6 D0 D1 D2 D3 RBL0_7 RBL1_7 RBL2_7 RBL3_7 PRDY_7
+ D0 D1 D2 D3 RBL0_8 RBL1_8 RBL2_8 RBL3_8 PRDY_8 D0 D1 D2 D3 RBL0_9 RBL1_9 RBL2_9 RBL3_9 PRDY_9
+ D0 D1 D2 D3 RBL0_10 RBL1_10 RBL2_10 RBL3_10 PRDY_10 D0 D1 D2 D3 RBL0_11 RBL1_11 RBL2_11 RBL3_11 PRDY_11
+ D0 D1 D2 D3 RBL0_12 RBL1_12 RBL2_12 RBL3_12 PRDY_12 D0 D1 D2 D3 RBL0_13 RBL1_13 RBL2_13 RBL3_13 PRDY_13
+ D0 D1 D2 D3 RBL0_14 RBL1_14 RBL2_14 RBL3_14 PRDY_14 D0 D1 D2 D3 RBL0_15 RBL1_15 RBL2_15 RBL3_15 PRDY_15
+ pwm_array16

* precharge of the memory lines (HOLD_B) and the PRDY lines (PCH_B)
xpch_rbl0_0 RBL0_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_0 RBL1_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_0 RBL2_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_0 RBL3_0 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_0 PRDY_0 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_1 RBL0_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_1 RBL1_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_1 RBL2_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_1 RBL3_1 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_1 PRDY_1 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_2 RBL0_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_2 RBL1_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_2 RBL2_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_2 RBL3_2 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_2 PRDY_2 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_3 RBL0_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_3 RBL1_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_3 RBL2_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_3 RBL3_3 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_3 PRDY_3 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_4 RBL0_4 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_4 RBL1_4 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_4 RBL2_4 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_4 RBL3_4 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_4 PRDY_4 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_5 RBL0_5 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_5 RBL1_5 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_5 RBL2_5 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_5 RBL3_5 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_5 PRDY_5 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_6 RBL0_6 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_6 RBL1_6 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_6 RBL2_6 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_6 RBL3_6 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_6 PRDY_6 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_7 RBL0_7 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_7 RBL1_7 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_7 RBL2_7 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_7 RBL3_7 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_7 PRDY_7 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_8 RBL0_8 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_8 RBL1_8 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_8 RBL2_8 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_8 RBL3_8 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_8 PRDY_8 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_9 RBL0_9 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_9 RBL1_9 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_9 RBL2_9 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_9 RBL3_9 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_9 PRDY_9 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_10 RBL0_10 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_10 RBL1_10 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_10 RBL2_10 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_10 RBL3_10 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_10 PRDY_10 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_11 RBL0_11 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_11 RBL1_11 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_11 RBL2_11 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_11 RBL3_11 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_11 PRDY_11 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_12 RBL0_12 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_12 RBL1_12 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_12 RBL2_12 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_12 RBL3_12 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_12 PRDY_12 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_13 RBL0_13 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_13 RBL1_13 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_13 RBL2_13 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_13 RBL3_13 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_13 PRDY_13 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_14 RBL0_14 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_14 RBL1_14 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_14 RBL2_14 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_14 RBL3_14 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_14 PRDY_14 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl0_15 RBL0_15 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl1_15 RBL1_15 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl2_15 RBL2_15 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_rbl3_15 RBL3_15 HOLD_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpch_prdy_15 PRDY_15 PCH_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

.control
set num_threads=1
set stop = $&stop
set max_step = $&max_step
tran 10n $stop 0 $max_step
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(PRDY_0) v(RBL0_0) v(RBL1_0) v(RBL2_0) v(RBL3_0) v(PRDY_1) v(RBL0_1) v(RBL1_1) v(RBL2_1) v(RBL3_1) v(PRDY_2) v(RBL0_2) v(RBL1_2) v(RBL2_2) v(RBL3_2) v(PRDY_3) v(RBL0_3) v(RBL1_3) v(RBL2_3) v(RBL3_3) v(PRDY_4) v(RBL0_4) v(RBL1_4) v(RBL2_4) v(RBL3_4) v(PRDY_5) v(RBL0_5) v(RBL1_5) v(RBL2_5) v(RBL3_5) v(PRDY_6) v(RBL0_6) v(RBL1_6) v(RBL2_6) v(RBL3_6) v(PRDY_7) v(RBL0_7) v(RBL1_7) v(RBL2_7) v(RBL3_7) v(PRDY_8) v(RBL0_8) v(RBL1_8) v(RBL2_8) v(RBL3_8) v(PRDY_9) v(RBL0_9) v(RBL1_9) v(RBL2_9) v(RBL3_9) v(PRDY_10) v(RBL0_10) v(RBL1_10) v(RBL2_10) v(RBL3_10) v(PRDY_11) v(RBL0_11) v(RBL1_11) v(RBL2_11) v(RBL3_11) v(PRDY_12) v(RBL0_12) v(RBL1_12) v(RBL2_12) v(RBL3_12) v(PRDY_13) v(RBL0_13) v(RBL1_13) v(RBL2_13) v(RBL3_13) v(PRDY_14) v(RBL0_14) v(RBL1_14) v(RBL2_14) v(RBL3_14) v(PRDY_15) v(RBL0_15) v(RBL1_15) v(RBL2_15) v(RBL3_15)
wrdata wwl.txt v(WWL_0_0) v(WWL_0_1) v(WWL_0_2) v(WWL_0_3) v(WWL_0_4) v(WWL_0_5) v(WWL_0_6) v(WWL_0_7) v(WWL_0_8) v(WWL_0_9) v(WWL_0_10) v(WWL_0_11) v(WWL_0_12) v(WWL_0_13) v(WWL_0_14) v(WWL_0_15) v(WWL_1_0) v(WWL_1_1) v(WWL_1_2) v(WWL_1_3) v(WWL_1_4) v(WWL_1_5) v(WWL_1_6) v(WWL_1_7) v(WWL_1_8) v(WWL_1_9) v(WWL_1_10) v(WWL_1_11) v(WWL_1_12) v(WWL_1_13) v(WWL_1_14) v(WWL_1_15) v(WWL_2_0) v(WWL_2_1) v(WWL_2_2) v(WWL_2_3) v(WWL_2_4) v(WWL_2_5) v(WWL_2_6) v(WWL_2_7) v(WWL_2_8) v(WWL_2_9) v(WWL_2_10) v(WWL_2_11) v(WWL_2_12) v(WWL_2_13) v(WWL_2_14) v(WWL_2_15) v(WWL_3_0) v(WWL_3_1) v(WWL_3_2) v(WWL_3_3) v(WWL_3_4) v(WWL_3_5) v(WWL_3_6) v(WWL_3_7) v(WWL_3_8) v(WWL_3_9) v(WWL_3_10) v(WWL_3_11) v(WWL_3_12) v(WWL_3_13) v(WWL_3_14) v(WWL_3_15) v(WWL_4_0) v(WWL_4_1) v(WWL_4_2) v(WWL_4_3) v(WWL_4_4) v(WWL_4_5) v(WWL_4_6) v(WWL_4_7) v(WWL_4_8) v(WWL_4_9) v(WWL_4_10) v(WWL_4_11) v(WWL_4_12) v(WWL_4_13) v(WWL_4_14) v(WWL_4_15) v(WWL_5_0) v(WWL_5_1) v(WWL_5_2) v(WWL_5_3) v(WWL_5_4) v(WWL_5_5) v(WWL_5_6) v(WWL_5_7) v(WWL_5_8) v(WWL_5_9) v(WWL_5_10) v(WWL_5_11) v(WWL_5_12) v(WWL_5_13) v(WWL_5_14) v(WWL_5_15) v(WWL_6_0) v(WWL_6_1) v(WWL_6_2) v(WWL_6_3) v(WWL_6_4) v(WWL_6_5) v(WWL_6_6) v(WWL_6_7) v(WWL_6_8) v(WWL_6_9) v(WWL_6_10) v(WWL_6_11) v(WWL_6_12) v(WWL_6_13) v(WWL_6_14) v(WWL_6_15) v(WWL_7_0) v(WWL_7_1) v(WWL_7_2) v(WWL_7_3) v(WWL_7_4) v(WWL_7_5) v(WWL_7_6) v(WWL_7_7) v(WWL_7_8) v(WWL_7_9) v(WWL_7_10) v(WWL_7_11) v(WWL_7_12) v(WWL_7_13) v(WWL_7_14) v(WWL_7_15) v(WWL_8_0) v(WWL_8_1) v(WWL_8_2) v(WWL_8_3) v(WWL_8_4) v(WWL_8_5) v(WWL_8_6) v(WWL_8_7) v(WWL_8_8) v(WWL_8_9) v(WWL_8_10) v(WWL_8_11) v(WWL_8_12) v(WWL_8_13) v(WWL_8_14) v(WWL_8_15) v(WWL_9_0) v(WWL_9_1) v(WWL_9_2) v(WWL_9_3) v(WWL_9_4) v(WWL_9_5) v(WWL_9_6) v(WWL_9_7) v(WWL_9_8) v(WWL_9_9) v(WWL_9_10) v(WWL_9_11) v(WWL_9_12) v(WWL_9_13) v(WWL_9_14) v(WWL_9_15) v(WWL_10_0) v(WWL_10_1) v(WWL_10_2) v(WWL_10_3) v(WWL_10_4) v(WWL_10_5) v(WWL_10_6) v(WWL_10_7) v(WWL_10_8) v(WWL_10_9) v(WWL_10_10) v(WWL_10_11) v(WWL_10_12) v(WWL_10_13) v(WWL_10_14) v(WWL_10_15) v(WWL_11_0) v(WWL_11_1) v(WWL_11_2) v(WWL_11_3) v(WWL_11_4) v(WWL_11_5) v(WWL_11_6) v(WWL_11_7) v(WWL_11_8) v(WWL_11_9) v(WWL_11_10) v(WWL_11_11) v(WWL_11_12) v(WWL_11_13) v(WWL_11_14) v(WWL_11_15) v(WWL_12_0) v(WWL_12_1) v(WWL_12_2) v(WWL_12_3) v(WWL_12_4) v(WWL_12_5) v(WWL_12_6) v(WWL_12_7) v(WWL_12_8) v(WWL_12_9) v(WWL_12_10) v(WWL_12_11) v(WWL_12_12) v(WWL_12_13) v(WWL_12_14) v(WWL_12_15) v(WWL_13_0) v(WWL_13_1) v(WWL_13_2) v(WWL_13_3) v(WWL_13_4) v(WWL_13_5) v(WWL_13_6) v(WWL_13_7) v(WWL_13_8) v(WWL_13_9) v(WWL_13_10) v(WWL_13_11) v(WWL_13_12) v(WWL_13_13) v(WWL_13_14) v(WWL_13_15) v(WWL_14_0) v(WWL_14_1) v(WWL_14_2) v(WWL_14_3) v(WWL_14_4) v(WWL_14_5) v(WWL_14_6) v(WWL_14_7) v(WWL_14_8) v(WWL_14_9) v(WWL_14_10) v(WWL_14_11) v(WWL_14_12) v(WWL_14_13) v(WWL_14_14) v(WWL_14_15) v(WWL_15_0) v(WWL_15_1) v(WWL_15_2) v(WWL_15_3) v(WWL_15_4) v(WWL_15_5) v(WWL_15_6) v(WWL_15_7) v(WWL_15_8) v(WWL_15_9) v(WWL_15_10) v(WWL_15_11) v(WWL_15_12) v(WWL_15_13) v(WWL_15_14) v(WWL_15_15)
wrdata pd.txt v(PD_0_0) v(PD_15_15) v(PD_0_15) v(PD_15_0) v(PD_0_1) v(PD_1_0) v(PD_1_1) v(PD_14_14) v(PD_14_15) v(PD_15_14) v(PD_0_14) v(PD_1_14) v(PD_1_15) v(PD_14_0) v(PD_14_1) v(PD_15_1) v(PD_7_7)
wrdata supply.txt v(ISUP)
rusage all
.endc
.end
