* lines_2x2, a hand-written extraction of a 2 x 2 array for the read-line measure
.subckt pwm_array2x2 VDD VSS VREF VBN RST_B_0 RST_0 CCLK_0 RMRE_0 RRRE_0 RST_B_1 RST_1 CCLK_1 RMRE_1 RRRE_1 D0_0 D1_0 D2_0 D3_0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0_1 D1_1 D2_1 D3_1 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
X0 xpixel_0_1_xmem0_mid RMRE_0 RBL0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
C0 RBL0_1 VSS 4f
C1 VDD RBL0_1 1.5e-15
C2 RBL0_1 RBL1_1 two
C3 RBL0_1 RMRE_0 0.5f
C4 RBL1_1 VSS 3f
C5 RBL2_1 VSS 3f
C6 RBL3_1 VSS 3f
C7 PRDY_1 VSS 2f
C8 PRDY_1
+ RBL3_1 1f
C9 RBL0_0 VSS 9f
C10 RBL1_0 VSS 9f
C11 RBL2_0 VSS 9f
C12 RBL3_0 VSS 9f
C13 PRDY_0 VSS 9f
.ends pwm_array2x2
