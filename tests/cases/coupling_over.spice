* coupling fixture, 14.6 aF in all, 48.18 aC at 3.3 V, over the limit
.subckt pixel VDD VSS RST_B D0 D1 D2 D3 CCLK RRRE PRDY RBL3
X0 PD RST_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
M1 COMP PD TAIL VSS nfet w=4 l=2
X2 D0 WWL SN0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
X3 D1 WWL SN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
X4 D2 WWL SN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
X5 D3 WWL SN3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
X6 SNR CCLK FIRED VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5
X7 PRDY RRRE MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X8 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim=48 area=144
C1 D1 PD 3.7e-18
C2 PD D2 2.5a
C3 D2 PD 0.002f
C4 PD VSS 120f
C5 RBL3 PD 0.374f
C6 D0 SN0 1.2f
C7 PD SN2 6.4a
.ends pixel
