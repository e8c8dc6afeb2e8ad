* photodiode fixture, drawn junction area
.subckt pwm_pixel VDD VSS RST_B
X0 PD RST_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=0.5
X1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim=48 area=144
C0 PD VSS 3.1f
.ends pwm_pixel
