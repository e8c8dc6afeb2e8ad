* column_3x2, a hand-written extraction of a 3 x 2 array for the column load of a one-row tile
.subckt pwm_array3x2 VDD VSS VREF VBN RST_B_0 RST_0 CCLK_0 RMRE_0 RRRE_0 RST_B_1 RST_1 CCLK_1 RMRE_1 RRRE_1 RST_B_2 RST_2 CCLK_2 RMRE_2 RRRE_2 D0_0 D1_0 D2_0 D3_0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0_1 D1_1 D2_1 D3_1 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
X0 xpixel_0_0_xmem0_mid RMRE_0 RBL0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 xpixel_0_0_xmem1_mid RMRE_0 RBL1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X2 xpixel_0_0_xmem2_mid RMRE_0 RBL2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X3 xpixel_0_0_xmem3_mid RMRE_0 RBL3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 xpixel_0_0_xcycle_mid RRRE_0 PRDY_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X5 xpixel_0_1_xmem0_mid RMRE_0 RBL0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X6 xpixel_0_1_xmem1_mid RMRE_0 RBL1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X7 xpixel_0_1_xmem2_mid RMRE_0 RBL2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X8 xpixel_0_1_xmem3_mid RMRE_0 RBL3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X9 xpixel_0_1_xcycle_mid RRRE_0 PRDY_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X10 xpixel_1_0_xmem0_mid RMRE_1 RBL0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X11 xpixel_1_0_xmem1_mid RMRE_1 RBL1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X12 xpixel_1_0_xmem2_mid RMRE_1 RBL2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X13 xpixel_1_0_xmem3_mid RMRE_1 RBL3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X14 xpixel_1_0_xcycle_mid RRRE_1 PRDY_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X15 xpixel_1_1_xmem0_mid RMRE_1 RBL0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X16 xpixel_1_1_xmem1_mid RMRE_1 RBL1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X17 xpixel_1_1_xmem2_mid RMRE_1 RBL2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X18 xpixel_1_1_xmem3_mid RMRE_1 RBL3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X19 xpixel_1_1_xcycle_mid RRRE_1 PRDY_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X20 xpixel_2_0_xmem0_mid RMRE_2 RBL0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X21 xpixel_2_0_xmem1_mid RMRE_2 RBL1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X22 xpixel_2_0_xmem2_mid RMRE_2 RBL2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X23 xpixel_2_0_xmem3_mid RMRE_2 RBL3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X24 xpixel_2_0_xcycle_mid RRRE_2 PRDY_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X25 xpixel_2_1_xmem0_mid RMRE_2 RBL0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X26 xpixel_2_1_xmem1_mid RMRE_2 RBL1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X27 xpixel_2_1_xmem2_mid RMRE_2 RBL2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X28 xpixel_2_1_xmem3_mid RMRE_2 RBL3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X29 xpixel_2_1_xcycle_mid RRRE_2 PRDY_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
C0 RBL0_0 VSS 10f
C1 VDD RBL0_0 5f
C2 RBL0_0 RBL1_0 2f
C3 RBL0_0 RMRE_1 0.5f
C4 RBL1_0 VSS 20f
C5 RBL1_0 RBL2_0 1f
C6 RBL2_0 VSS 20f
C7 RBL2_0 RBL3_0 1.5f
C8 RBL3_0 VSS 10f
C9 RBL3_0 RBL0_1 0.25f
C10 PRDY_0 VSS 8f
C11 PRDY_0 D3_0 6f
C12 PRDY_0 VREF 1f
C13 RBL0_1 VSS 10f
C14 RBL1_1 VSS 20f
C15 RBL2_1 VSS 20f
C16 RBL3_1 VSS 10f
C17 PRDY_1 VSS 8f
.ends pwm_array3x2
