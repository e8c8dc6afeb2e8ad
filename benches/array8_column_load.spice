* column_load_8x8, the rest of a 16-row column on each column of the 8 x 8 tile
* written by python3 -m rhips.measure.lines build/extracted/pwm_array16.spice --column-load benches/array8_column_load.spice --rows 8 --columns 8
* from column 8 of build/extracted/pwm_array16.spice (sha256 ea7664541eaeb3c7, drawn on commit 09e71d9, rhips/cells and sizing as committed)
* every value is the extracted column's capacitance times 8 / 18, the cell heights that the tile lacks
* the lines beyond the tile's outer columns are taken as held at VDD, and the select
* devices of the missing rows are off, with their inner node taken to VSS
.subckt column_load_8x8 VDD VSS D0_0 D1_0 D2_0 D3_0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0_1 D1_1 D2_1 D3_1 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1 D0_2 D1_2 D2_2 D3_2 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0_3 D1_3 D2_3 D3_3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3 D0_4 D1_4 D2_4 D3_4 RBL0_4 RBL1_4 RBL2_4 RBL3_4 PRDY_4 D0_5 D1_5 D2_5 D3_5 RBL0_5 RBL1_5 RBL2_5 RBL3_5 PRDY_5 D0_6 D1_6 D2_6 D3_6 RBL0_6 RBL1_6 RBL2_6 RBL3_6 PRDY_6 D0_7 D1_7 D2_7 D3_7 RBL0_7 RBL1_7 RBL2_7 RBL3_7 PRDY_7
* column 0
c_PRDY_0_VDD PRDY_0 VDD 0.3527f
c_PRDY_0_VSS PRDY_0 VSS 10.6017f
c_RBL0_0_VDD RBL0_0 VDD 1.3972f
c_RBL0_0_VSS RBL0_0 VSS 32.7585f
c_RBL1_0_VDD RBL1_0 VDD 0.8563f
c_RBL1_0_VSS RBL1_0 VSS 46.3289f
c_RBL2_0_VDD RBL2_0 VDD 0.8617f
c_RBL2_0_VSS RBL2_0 VSS 47.0400f
c_RBL3_0_VDD RBL3_0 VDD 2.0086f
c_RBL3_0_VSS RBL3_0 VSS 33.6124f
c_PRDY_0_D0_0 PRDY_0 D0_0 0.2857f
c_PRDY_0_D1_0 PRDY_0 D1_0 0.2323f
c_PRDY_0_D2_0 PRDY_0 D2_0 0.2338f
c_PRDY_0_D3_0 PRDY_0 D3_0 20.8551f
c_RBL0_0_RBL1_0 RBL0_0 RBL1_0 0.4087f
c_RBL0_0_RBL2_0 RBL0_0 RBL2_0 0.2778f
c_RBL0_0_RBL3_0 RBL0_0 RBL3_0 0.2740f
c_RBL1_0_RBL2_0 RBL1_0 RBL2_0 0.4644f
c_RBL1_0_RBL3_0 RBL1_0 RBL3_0 0.2275f
c_RBL2_0_RBL3_0 RBL2_0 RBL3_0 0.5653f
c_PRDY_0_other PRDY_0 VSS 19.8592f
c_RBL0_0_other RBL0_0 VSS 7.9922f
c_RBL1_0_other RBL1_0 VSS 4.8160f
c_RBL2_0_other RBL2_0 VSS 4.6369f
c_RBL3_0_other RBL3_0 VSS 8.3325f
x_RBL0_0_0 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_1 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_2 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_3 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_4 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_5 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_6 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_7 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_0 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_1 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_2 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_3 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_4 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_5 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_6 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_7 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_0 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_1 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_2 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_3 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_4 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_5 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_6 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_7 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_0 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_1 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_2 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_3 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_4 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_5 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_6 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_7 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_0 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_1 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_2 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_3 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_4 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_5 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_6 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_7 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 1
c_PRDY_1_VDD PRDY_1 VDD 0.3527f
c_PRDY_1_VSS PRDY_1 VSS 10.6017f
c_RBL0_1_VDD RBL0_1 VDD 1.3972f
c_RBL0_1_VSS RBL0_1 VSS 32.7585f
c_RBL1_1_VDD RBL1_1 VDD 0.8563f
c_RBL1_1_VSS RBL1_1 VSS 46.3289f
c_RBL2_1_VDD RBL2_1 VDD 0.8617f
c_RBL2_1_VSS RBL2_1 VSS 47.0400f
c_RBL3_1_VDD RBL3_1 VDD 2.0086f
c_RBL3_1_VSS RBL3_1 VSS 33.6124f
c_PRDY_1_D0_1 PRDY_1 D0_1 0.2857f
c_PRDY_1_D1_1 PRDY_1 D1_1 0.2323f
c_PRDY_1_D2_1 PRDY_1 D2_1 0.2338f
c_PRDY_1_D3_1 PRDY_1 D3_1 20.8551f
c_RBL0_1_RBL1_1 RBL0_1 RBL1_1 0.4087f
c_RBL0_1_RBL2_1 RBL0_1 RBL2_1 0.2778f
c_RBL0_1_RBL3_1 RBL0_1 RBL3_1 0.2740f
c_RBL1_1_RBL2_1 RBL1_1 RBL2_1 0.4644f
c_RBL1_1_RBL3_1 RBL1_1 RBL3_1 0.2275f
c_RBL2_1_RBL3_1 RBL2_1 RBL3_1 0.5653f
c_PRDY_1_other PRDY_1 VSS 19.8592f
c_RBL0_1_other RBL0_1 VSS 7.9922f
c_RBL1_1_other RBL1_1 VSS 4.8160f
c_RBL2_1_other RBL2_1 VSS 4.6369f
c_RBL3_1_other RBL3_1 VSS 8.3325f
x_RBL0_1_0 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_1 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_2 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_3 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_4 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_5 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_6 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_7 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_0 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_1 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_2 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_3 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_4 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_5 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_6 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_7 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_0 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_1 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_2 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_3 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_4 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_5 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_6 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_7 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_0 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_1 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_2 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_3 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_4 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_5 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_6 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_7 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_0 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_1 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_2 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_3 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_4 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_5 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_6 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_7 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 2
c_PRDY_2_VDD PRDY_2 VDD 0.3527f
c_PRDY_2_VSS PRDY_2 VSS 10.6017f
c_RBL0_2_VDD RBL0_2 VDD 1.3972f
c_RBL0_2_VSS RBL0_2 VSS 32.7585f
c_RBL1_2_VDD RBL1_2 VDD 0.8563f
c_RBL1_2_VSS RBL1_2 VSS 46.3289f
c_RBL2_2_VDD RBL2_2 VDD 0.8617f
c_RBL2_2_VSS RBL2_2 VSS 47.0400f
c_RBL3_2_VDD RBL3_2 VDD 2.0086f
c_RBL3_2_VSS RBL3_2 VSS 33.6124f
c_PRDY_2_D0_2 PRDY_2 D0_2 0.2857f
c_PRDY_2_D1_2 PRDY_2 D1_2 0.2323f
c_PRDY_2_D2_2 PRDY_2 D2_2 0.2338f
c_PRDY_2_D3_2 PRDY_2 D3_2 20.8551f
c_RBL0_2_RBL1_2 RBL0_2 RBL1_2 0.4087f
c_RBL0_2_RBL2_2 RBL0_2 RBL2_2 0.2778f
c_RBL0_2_RBL3_2 RBL0_2 RBL3_2 0.2740f
c_RBL1_2_RBL2_2 RBL1_2 RBL2_2 0.4644f
c_RBL1_2_RBL3_2 RBL1_2 RBL3_2 0.2275f
c_RBL2_2_RBL3_2 RBL2_2 RBL3_2 0.5653f
c_PRDY_2_other PRDY_2 VSS 19.8592f
c_RBL0_2_other RBL0_2 VSS 7.9922f
c_RBL1_2_other RBL1_2 VSS 4.8160f
c_RBL2_2_other RBL2_2 VSS 4.6369f
c_RBL3_2_other RBL3_2 VSS 8.3325f
x_RBL0_2_0 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_1 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_2 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_3 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_4 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_5 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_6 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_7 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_0 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_1 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_2 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_3 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_4 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_5 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_6 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_7 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_0 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_1 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_2 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_3 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_4 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_5 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_6 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_7 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_0 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_1 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_2 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_3 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_4 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_5 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_6 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_7 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_0 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_1 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_2 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_3 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_4 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_5 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_6 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_7 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 3
c_PRDY_3_VDD PRDY_3 VDD 0.3527f
c_PRDY_3_VSS PRDY_3 VSS 10.6017f
c_RBL0_3_VDD RBL0_3 VDD 1.3972f
c_RBL0_3_VSS RBL0_3 VSS 32.7585f
c_RBL1_3_VDD RBL1_3 VDD 0.8563f
c_RBL1_3_VSS RBL1_3 VSS 46.3289f
c_RBL2_3_VDD RBL2_3 VDD 0.8617f
c_RBL2_3_VSS RBL2_3 VSS 47.0400f
c_RBL3_3_VDD RBL3_3 VDD 2.0086f
c_RBL3_3_VSS RBL3_3 VSS 33.6124f
c_PRDY_3_D0_3 PRDY_3 D0_3 0.2857f
c_PRDY_3_D1_3 PRDY_3 D1_3 0.2323f
c_PRDY_3_D2_3 PRDY_3 D2_3 0.2338f
c_PRDY_3_D3_3 PRDY_3 D3_3 20.8551f
c_RBL0_3_RBL1_3 RBL0_3 RBL1_3 0.4087f
c_RBL0_3_RBL2_3 RBL0_3 RBL2_3 0.2778f
c_RBL0_3_RBL3_3 RBL0_3 RBL3_3 0.2740f
c_RBL1_3_RBL2_3 RBL1_3 RBL2_3 0.4644f
c_RBL1_3_RBL3_3 RBL1_3 RBL3_3 0.2275f
c_RBL2_3_RBL3_3 RBL2_3 RBL3_3 0.5653f
c_PRDY_3_other PRDY_3 VSS 19.8592f
c_RBL0_3_other RBL0_3 VSS 7.9922f
c_RBL1_3_other RBL1_3 VSS 4.8160f
c_RBL2_3_other RBL2_3 VSS 4.6369f
c_RBL3_3_other RBL3_3 VSS 8.3325f
x_RBL0_3_0 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_1 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_2 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_3 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_4 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_5 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_6 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_7 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_0 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_1 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_2 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_3 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_4 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_5 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_6 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_7 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_0 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_1 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_2 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_3 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_4 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_5 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_6 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_7 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_0 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_1 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_2 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_3 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_4 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_5 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_6 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_7 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_0 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_1 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_2 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_3 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_4 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_5 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_6 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_7 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 4
c_PRDY_4_VDD PRDY_4 VDD 0.3527f
c_PRDY_4_VSS PRDY_4 VSS 10.6017f
c_RBL0_4_VDD RBL0_4 VDD 1.3972f
c_RBL0_4_VSS RBL0_4 VSS 32.7585f
c_RBL1_4_VDD RBL1_4 VDD 0.8563f
c_RBL1_4_VSS RBL1_4 VSS 46.3289f
c_RBL2_4_VDD RBL2_4 VDD 0.8617f
c_RBL2_4_VSS RBL2_4 VSS 47.0400f
c_RBL3_4_VDD RBL3_4 VDD 2.0086f
c_RBL3_4_VSS RBL3_4 VSS 33.6124f
c_PRDY_4_D0_4 PRDY_4 D0_4 0.2857f
c_PRDY_4_D1_4 PRDY_4 D1_4 0.2323f
c_PRDY_4_D2_4 PRDY_4 D2_4 0.2338f
c_PRDY_4_D3_4 PRDY_4 D3_4 20.8551f
c_RBL0_4_RBL1_4 RBL0_4 RBL1_4 0.4087f
c_RBL0_4_RBL2_4 RBL0_4 RBL2_4 0.2778f
c_RBL0_4_RBL3_4 RBL0_4 RBL3_4 0.2740f
c_RBL1_4_RBL2_4 RBL1_4 RBL2_4 0.4644f
c_RBL1_4_RBL3_4 RBL1_4 RBL3_4 0.2275f
c_RBL2_4_RBL3_4 RBL2_4 RBL3_4 0.5653f
c_PRDY_4_other PRDY_4 VSS 19.8592f
c_RBL0_4_other RBL0_4 VSS 7.9922f
c_RBL1_4_other RBL1_4 VSS 4.8160f
c_RBL2_4_other RBL2_4 VSS 4.6369f
c_RBL3_4_other RBL3_4 VSS 8.3325f
x_RBL0_4_0 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_1 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_2 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_3 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_4 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_5 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_6 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_4_7 RBL0_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_0 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_1 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_2 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_3 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_4 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_5 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_6 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_4_7 RBL1_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_0 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_1 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_2 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_3 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_4 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_5 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_6 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_4_7 RBL2_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_0 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_1 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_2 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_3 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_4 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_5 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_6 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_4_7 RBL3_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_0 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_1 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_2 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_3 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_4 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_5 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_6 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_4_7 PRDY_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 5
c_PRDY_5_VDD PRDY_5 VDD 0.3527f
c_PRDY_5_VSS PRDY_5 VSS 10.6017f
c_RBL0_5_VDD RBL0_5 VDD 1.3972f
c_RBL0_5_VSS RBL0_5 VSS 32.7585f
c_RBL1_5_VDD RBL1_5 VDD 0.8563f
c_RBL1_5_VSS RBL1_5 VSS 46.3289f
c_RBL2_5_VDD RBL2_5 VDD 0.8617f
c_RBL2_5_VSS RBL2_5 VSS 47.0400f
c_RBL3_5_VDD RBL3_5 VDD 2.0086f
c_RBL3_5_VSS RBL3_5 VSS 33.6124f
c_PRDY_5_D0_5 PRDY_5 D0_5 0.2857f
c_PRDY_5_D1_5 PRDY_5 D1_5 0.2323f
c_PRDY_5_D2_5 PRDY_5 D2_5 0.2338f
c_PRDY_5_D3_5 PRDY_5 D3_5 20.8551f
c_RBL0_5_RBL1_5 RBL0_5 RBL1_5 0.4087f
c_RBL0_5_RBL2_5 RBL0_5 RBL2_5 0.2778f
c_RBL0_5_RBL3_5 RBL0_5 RBL3_5 0.2740f
c_RBL1_5_RBL2_5 RBL1_5 RBL2_5 0.4644f
c_RBL1_5_RBL3_5 RBL1_5 RBL3_5 0.2275f
c_RBL2_5_RBL3_5 RBL2_5 RBL3_5 0.5653f
c_PRDY_5_other PRDY_5 VSS 19.8592f
c_RBL0_5_other RBL0_5 VSS 7.9922f
c_RBL1_5_other RBL1_5 VSS 4.8160f
c_RBL2_5_other RBL2_5 VSS 4.6369f
c_RBL3_5_other RBL3_5 VSS 8.3325f
x_RBL0_5_0 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_1 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_2 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_3 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_4 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_5 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_6 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_5_7 RBL0_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_0 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_1 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_2 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_3 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_4 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_5 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_6 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_5_7 RBL1_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_0 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_1 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_2 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_3 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_4 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_5 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_6 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_5_7 RBL2_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_0 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_1 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_2 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_3 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_4 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_5 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_6 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_5_7 RBL3_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_0 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_1 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_2 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_3 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_4 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_5 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_6 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_5_7 PRDY_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 6
c_PRDY_6_VDD PRDY_6 VDD 0.3527f
c_PRDY_6_VSS PRDY_6 VSS 10.6017f
c_RBL0_6_VDD RBL0_6 VDD 1.3972f
c_RBL0_6_VSS RBL0_6 VSS 32.7585f
c_RBL1_6_VDD RBL1_6 VDD 0.8563f
c_RBL1_6_VSS RBL1_6 VSS 46.3289f
c_RBL2_6_VDD RBL2_6 VDD 0.8617f
c_RBL2_6_VSS RBL2_6 VSS 47.0400f
c_RBL3_6_VDD RBL3_6 VDD 2.0086f
c_RBL3_6_VSS RBL3_6 VSS 33.6124f
c_PRDY_6_D0_6 PRDY_6 D0_6 0.2857f
c_PRDY_6_D1_6 PRDY_6 D1_6 0.2323f
c_PRDY_6_D2_6 PRDY_6 D2_6 0.2338f
c_PRDY_6_D3_6 PRDY_6 D3_6 20.8551f
c_RBL0_6_RBL1_6 RBL0_6 RBL1_6 0.4087f
c_RBL0_6_RBL2_6 RBL0_6 RBL2_6 0.2778f
c_RBL0_6_RBL3_6 RBL0_6 RBL3_6 0.2740f
c_RBL1_6_RBL2_6 RBL1_6 RBL2_6 0.4644f
c_RBL1_6_RBL3_6 RBL1_6 RBL3_6 0.2275f
c_RBL2_6_RBL3_6 RBL2_6 RBL3_6 0.5653f
c_PRDY_6_other PRDY_6 VSS 19.8592f
c_RBL0_6_other RBL0_6 VSS 7.9922f
c_RBL1_6_other RBL1_6 VSS 4.8160f
c_RBL2_6_other RBL2_6 VSS 4.6369f
c_RBL3_6_other RBL3_6 VSS 8.3325f
x_RBL0_6_0 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_1 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_2 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_3 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_4 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_5 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_6 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_6_7 RBL0_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_0 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_1 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_2 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_3 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_4 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_5 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_6 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_6_7 RBL1_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_0 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_1 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_2 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_3 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_4 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_5 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_6 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_6_7 RBL2_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_0 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_1 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_2 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_3 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_4 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_5 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_6 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_6_7 RBL3_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_0 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_1 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_2 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_3 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_4 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_5 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_6 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_6_7 PRDY_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 7
c_PRDY_7_VDD PRDY_7 VDD 0.3527f
c_PRDY_7_VSS PRDY_7 VSS 10.6017f
c_RBL0_7_VDD RBL0_7 VDD 1.3972f
c_RBL0_7_VSS RBL0_7 VSS 32.7585f
c_RBL1_7_VDD RBL1_7 VDD 0.8563f
c_RBL1_7_VSS RBL1_7 VSS 46.3289f
c_RBL2_7_VDD RBL2_7 VDD 0.8617f
c_RBL2_7_VSS RBL2_7 VSS 47.0400f
c_RBL3_7_VDD RBL3_7 VDD 2.0086f
c_RBL3_7_VSS RBL3_7 VSS 33.6124f
c_PRDY_7_D0_7 PRDY_7 D0_7 0.2857f
c_PRDY_7_D1_7 PRDY_7 D1_7 0.2323f
c_PRDY_7_D2_7 PRDY_7 D2_7 0.2338f
c_PRDY_7_D3_7 PRDY_7 D3_7 20.8551f
c_RBL0_7_RBL1_7 RBL0_7 RBL1_7 0.4087f
c_RBL0_7_RBL2_7 RBL0_7 RBL2_7 0.2778f
c_RBL0_7_RBL3_7 RBL0_7 RBL3_7 0.2740f
c_RBL1_7_RBL2_7 RBL1_7 RBL2_7 0.4644f
c_RBL1_7_RBL3_7 RBL1_7 RBL3_7 0.2275f
c_RBL2_7_RBL3_7 RBL2_7 RBL3_7 0.5653f
c_PRDY_7_other PRDY_7 VSS 19.8592f
c_RBL0_7_other RBL0_7 VSS 7.9922f
c_RBL1_7_other RBL1_7 VSS 4.8160f
c_RBL2_7_other RBL2_7 VSS 4.6369f
c_RBL3_7_other RBL3_7 VSS 8.3325f
x_RBL0_7_0 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_1 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_2 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_3 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_4 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_5 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_6 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_7_7 RBL0_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_0 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_1 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_2 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_3 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_4 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_5 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_6 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_7_7 RBL1_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_0 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_1 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_2 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_3 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_4 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_5 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_6 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_7_7 RBL2_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_0 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_1 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_2 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_3 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_4 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_5 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_6 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_7_7 RBL3_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_0 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_1 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_2 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_3 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_4 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_5 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_6 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_7_7 PRDY_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column boundaries
* no extracted capacitance between the lines of adjacent columns
.ends column_load_8x8
