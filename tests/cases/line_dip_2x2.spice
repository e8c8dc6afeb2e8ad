* line_dip_2x2, hand-written read-line capacitance of two columns
.subckt line_dip_2x2 VDD VSS RMRE_0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1
X0 RBL0_1 RMRE_0 mid_0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* RBL0_1: 0.5 fF to RBL1_1 in two cards, 50 fF in all
C0 RBL0_1 RBL1_1 0.3f
C1 RBL1_1 RBL0_1 0.2f
C2 RBL0_1 VSS 47f
C3 RBL0_1 VDD 2f
C4 RBL0_1 RMRE_0 0.5f
* RBL2_1: 1 fF to RBL1_1, 60 fF in all
C5 RBL2_1 RBL1_1 1f
C6 VSS RBL2_1 58.5f
C7 RBL2_1 RBL3_1 0.5f
* RBL3_1 sees RBL1_1 only through RBL2_1
C8 RBL1_1 VSS 30f
C9 RBL3_1 VSS 40f
.ends
