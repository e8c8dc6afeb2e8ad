* pwm_array8 array bench, four corner pixels lit across the first two cycle boundaries and 60 dark
* Written by python3 -m rhips.measure.array --deck --size 8 > benches/array.sp; tests/test_array_bench.py
* checks that the committed deck is what this writes.

* The array bench places the corner lights, the WWL, current and PD probes, the breakpoint grid and
* the frame's sources before this deck. Every column line has its precharge device
* and the rest of a 16-row column.

.param vdd=3.3 vref=1.3 ibias=50n
.csparam stop=72.5u max_step=200n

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
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ D0 D1 D2 D3 RBL0_4 RBL1_4 RBL2_4 RBL3_4 PRDY_4 D0 D1 D2 D3 RBL0_5 RBL1_5 RBL2_5 RBL3_5 PRDY_5
+ D0 D1 D2 D3 RBL0_6 RBL1_6 RBL2_6 RBL3_6 PRDY_6 D0 D1 D2 D3 RBL0_7 RBL1_7 RBL2_7 RBL3_7 PRDY_7
+ pwm_array8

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

* rest of a 16-row column on every line, from the extracted pwm_array16
.include array8_column_load.spice
xload VDD 0
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ D0 D1 D2 D3 RBL0_4 RBL1_4 RBL2_4 RBL3_4 PRDY_4 D0 D1 D2 D3 RBL0_5 RBL1_5 RBL2_5 RBL3_5 PRDY_5
+ D0 D1 D2 D3 RBL0_6 RBL1_6 RBL2_6 RBL3_6 PRDY_6 D0 D1 D2 D3 RBL0_7 RBL1_7 RBL2_7 RBL3_7 PRDY_7
+ column_load_8x8

.control
set num_threads=1
set stop = $&stop
set max_step = $&max_step
tran 10n $stop 0 $max_step
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(PRDY_0) v(RBL0_0) v(RBL1_0) v(RBL2_0) v(RBL3_0) v(PRDY_1) v(RBL0_1) v(RBL1_1) v(RBL2_1) v(RBL3_1) v(PRDY_2) v(RBL0_2) v(RBL1_2) v(RBL2_2) v(RBL3_2) v(PRDY_3) v(RBL0_3) v(RBL1_3) v(RBL2_3) v(RBL3_3) v(PRDY_4) v(RBL0_4) v(RBL1_4) v(RBL2_4) v(RBL3_4) v(PRDY_5) v(RBL0_5) v(RBL1_5) v(RBL2_5) v(RBL3_5) v(PRDY_6) v(RBL0_6) v(RBL1_6) v(RBL2_6) v(RBL3_6) v(PRDY_7) v(RBL0_7) v(RBL1_7) v(RBL2_7) v(RBL3_7)
wrdata wwl.txt v(WWL_0_0) v(WWL_0_1) v(WWL_0_2) v(WWL_0_3) v(WWL_0_4) v(WWL_0_5) v(WWL_0_6) v(WWL_0_7) v(WWL_1_0) v(WWL_1_1) v(WWL_1_2) v(WWL_1_3) v(WWL_1_4) v(WWL_1_5) v(WWL_1_6) v(WWL_1_7) v(WWL_2_0) v(WWL_2_1) v(WWL_2_2) v(WWL_2_3) v(WWL_2_4) v(WWL_2_5) v(WWL_2_6) v(WWL_2_7) v(WWL_3_0) v(WWL_3_1) v(WWL_3_2) v(WWL_3_3) v(WWL_3_4) v(WWL_3_5) v(WWL_3_6) v(WWL_3_7) v(WWL_4_0) v(WWL_4_1) v(WWL_4_2) v(WWL_4_3) v(WWL_4_4) v(WWL_4_5) v(WWL_4_6) v(WWL_4_7) v(WWL_5_0) v(WWL_5_1) v(WWL_5_2) v(WWL_5_3) v(WWL_5_4) v(WWL_5_5) v(WWL_5_6) v(WWL_5_7) v(WWL_6_0) v(WWL_6_1) v(WWL_6_2) v(WWL_6_3) v(WWL_6_4) v(WWL_6_5) v(WWL_6_6) v(WWL_6_7) v(WWL_7_0) v(WWL_7_1) v(WWL_7_2) v(WWL_7_3) v(WWL_7_4) v(WWL_7_5) v(WWL_7_6) v(WWL_7_7)
wrdata pd.txt v(PD_0_0) v(PD_7_7) v(PD_0_7) v(PD_7_0) v(PD_0_1) v(PD_1_0) v(PD_1_1) v(PD_6_6) v(PD_6_7) v(PD_7_6) v(PD_0_6) v(PD_1_6) v(PD_1_7) v(PD_6_0) v(PD_6_1) v(PD_7_1) v(PD_3_3)
wrdata supply.txt v(ISUP)
rusage all
.endc
.end
