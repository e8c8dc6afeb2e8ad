* pwm_tile4 pattern, sixteen pixels fired on chosen steps of a short frame, with R0 scans and readout

* The pattern bench places the tile's lights, the probes of its WWL nets and the frame's sources
* before this deck. Every column line has its precharge device and the rest of a 16-row column.

.param vdd=3.3 vref=1.3 ibias=50n
.csparam stop=52u max_step=100n

* supplies and the VBN reference device
vdd VDD 0 {vdd}
vref VREF 0 {vref}
ibias VDD VBN {ibias}
xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* tile, rows and columns sharing the frame's row and bus sources
xdut VDD 0 VREF VBN
+ RST_B RST CCLK RMRE_0 RRRE_0 RST_B RST CCLK RMRE_1 RRRE_1
+ RST_B RST CCLK RMRE_2 RRRE_2 RST_B RST CCLK RMRE_3 RRRE_3
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ pwm_tile4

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

* rest of a 16-row column on every line, from the extracted pwm_array16
.include tile4_column_load.spice
xload VDD 0
+ D0 D1 D2 D3 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0 D1 D2 D3 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
+ D0 D1 D2 D3 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0 D1 D2 D3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
+ column_load_4x4

.control
set stop = $&stop
set max_step = $&max_step
tran 10n $stop 0 $max_step
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(PRDY_0) v(RBL0_0) v(RBL1_0) v(RBL2_0) v(RBL3_0) v(PRDY_1) v(RBL0_1) v(RBL1_1) v(RBL2_1) v(RBL3_1) v(PRDY_2) v(RBL0_2) v(RBL1_2) v(RBL2_2) v(RBL3_2) v(PRDY_3) v(RBL0_3) v(RBL1_3) v(RBL2_3) v(RBL3_3)
wrdata wwl.txt v(WWL_0_0) v(WWL_0_1) v(WWL_0_2) v(WWL_0_3) v(WWL_1_0) v(WWL_1_1) v(WWL_1_2) v(WWL_1_3) v(WWL_2_0) v(WWL_2_1) v(WWL_2_2) v(WWL_2_3) v(WWL_3_0) v(WWL_3_1) v(WWL_3_2) v(WWL_3_3)
rusage totalcputime
.endc
.end
