* First-pass pixel parts

* Diffusions use a 0.29 um extension past the gate for area and perimeter.

.subckt gain_cell data wwl rmre rbl sn vss dvt=0
* lower the write device threshold by dvt, gate sits dvt above WWL
Vshift wgate wwl {dvt}
Xwrite data wgate sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xread rd sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xselect rbl rmre rd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt pd_front pd rst_b rst vdd vss
Xreset pd rst_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xcancel pd rst pd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=48
.ends

.subckt comparator pd vref vbn comp vdd vss sinkw=6.8
Xin_p n1 pd tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_r out1 vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_d n1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_o out1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38
Xstage2 comp out1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsink comp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={sinkw} l=2 ad={sinkw*0.29} as={sinkw*0.29} pd={2*(sinkw+0.29)} ps={2*(sinkw+0.29)}
.ends

.subckt nor2 a b y vdd vss
Xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt fire_latch comp rst fired wwl vdd vss
Xq rst fired_b fired vdd vss nor2
Xq_b comp fired fired_b vdd vss nor2
Xwp wwl fired vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwn wwl fired vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
