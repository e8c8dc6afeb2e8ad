* column_load_4x4, the rest of a 16-row column on each column of the 4 x 4 tile
* written by python3 -m rhips.measure.lines build/extracted/pwm_array16.spice --column-load benches/tile4_column_load.spice
* from column 8 of build/extracted/pwm_array16.spice (sha256 ea7664541eaeb3c7, drawn on commit 09e71d9, rhips/cells and sizing as committed)
* every value is the extracted column's capacitance times 12 / 18, the cell heights that the tile lacks
* the lines beyond the tile's outer columns are taken as held at VDD, and the select
* devices of the missing rows are off, with their inner node taken to VSS
.subckt column_load_4x4 VDD VSS D0_0 D1_0 D2_0 D3_0 RBL0_0 RBL1_0 RBL2_0 RBL3_0 PRDY_0 D0_1 D1_1 D2_1 D3_1 RBL0_1 RBL1_1 RBL2_1 RBL3_1 PRDY_1 D0_2 D1_2 D2_2 D3_2 RBL0_2 RBL1_2 RBL2_2 RBL3_2 PRDY_2 D0_3 D1_3 D2_3 D3_3 RBL0_3 RBL1_3 RBL2_3 RBL3_3 PRDY_3
* column 0
c_PRDY_0_VDD PRDY_0 VDD 0.5290f
c_PRDY_0_VSS PRDY_0 VSS 15.9025f
c_RBL0_0_VDD RBL0_0 VDD 2.0958f
c_RBL0_0_VSS RBL0_0 VSS 49.1377f
c_RBL1_0_VDD RBL1_0 VDD 1.2845f
c_RBL1_0_VSS RBL1_0 VSS 69.4933f
c_RBL2_0_VDD RBL2_0 VDD 1.2925f
c_RBL2_0_VSS RBL2_0 VSS 70.5600f
c_RBL3_0_VDD RBL3_0 VDD 3.0129f
c_RBL3_0_VSS RBL3_0 VSS 50.4185f
c_PRDY_0_D0_0 PRDY_0 D0_0 0.4285f
c_PRDY_0_D1_0 PRDY_0 D1_0 0.3484f
c_PRDY_0_D2_0 PRDY_0 D2_0 0.3508f
c_PRDY_0_D3_0 PRDY_0 D3_0 31.2826f
c_RBL0_0_RBL1_0 RBL0_0 RBL1_0 0.6130f
c_RBL0_0_RBL2_0 RBL0_0 RBL2_0 0.4167f
c_RBL0_0_RBL3_0 RBL0_0 RBL3_0 0.4110f
c_RBL1_0_RBL2_0 RBL1_0 RBL2_0 0.6966f
c_RBL1_0_RBL3_0 RBL1_0 RBL3_0 0.3412f
c_RBL2_0_RBL3_0 RBL2_0 RBL3_0 0.8480f
c_PRDY_0_other PRDY_0 VSS 29.7888f
c_RBL0_0_other RBL0_0 VSS 11.9883f
c_RBL1_0_other RBL1_0 VSS 7.2239f
c_RBL2_0_other RBL2_0 VSS 6.9554f
c_RBL3_0_other RBL3_0 VSS 12.4987f
x_RBL0_0_0 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_1 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_2 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_3 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_4 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_5 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_6 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_7 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_8 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_9 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_10 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_0_11 RBL0_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_0 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_1 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_2 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_3 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_4 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_5 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_6 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_7 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_8 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_9 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_10 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_0_11 RBL1_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_0 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_1 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_2 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_3 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_4 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_5 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_6 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_7 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_8 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_9 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_10 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_0_11 RBL2_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_0 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_1 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_2 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_3 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_4 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_5 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_6 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_7 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_8 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_9 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_10 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_0_11 RBL3_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_0 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_1 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_2 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_3 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_4 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_5 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_6 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_7 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_8 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_9 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_10 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_0_11 PRDY_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 1
c_PRDY_1_VDD PRDY_1 VDD 0.5290f
c_PRDY_1_VSS PRDY_1 VSS 15.9025f
c_RBL0_1_VDD RBL0_1 VDD 2.0958f
c_RBL0_1_VSS RBL0_1 VSS 49.1377f
c_RBL1_1_VDD RBL1_1 VDD 1.2845f
c_RBL1_1_VSS RBL1_1 VSS 69.4933f
c_RBL2_1_VDD RBL2_1 VDD 1.2925f
c_RBL2_1_VSS RBL2_1 VSS 70.5600f
c_RBL3_1_VDD RBL3_1 VDD 3.0129f
c_RBL3_1_VSS RBL3_1 VSS 50.4185f
c_PRDY_1_D0_1 PRDY_1 D0_1 0.4285f
c_PRDY_1_D1_1 PRDY_1 D1_1 0.3484f
c_PRDY_1_D2_1 PRDY_1 D2_1 0.3508f
c_PRDY_1_D3_1 PRDY_1 D3_1 31.2826f
c_RBL0_1_RBL1_1 RBL0_1 RBL1_1 0.6130f
c_RBL0_1_RBL2_1 RBL0_1 RBL2_1 0.4167f
c_RBL0_1_RBL3_1 RBL0_1 RBL3_1 0.4110f
c_RBL1_1_RBL2_1 RBL1_1 RBL2_1 0.6966f
c_RBL1_1_RBL3_1 RBL1_1 RBL3_1 0.3412f
c_RBL2_1_RBL3_1 RBL2_1 RBL3_1 0.8480f
c_PRDY_1_other PRDY_1 VSS 29.7888f
c_RBL0_1_other RBL0_1 VSS 11.9883f
c_RBL1_1_other RBL1_1 VSS 7.2239f
c_RBL2_1_other RBL2_1 VSS 6.9554f
c_RBL3_1_other RBL3_1 VSS 12.4987f
x_RBL0_1_0 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_1 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_2 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_3 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_4 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_5 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_6 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_7 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_8 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_9 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_10 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_1_11 RBL0_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_0 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_1 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_2 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_3 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_4 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_5 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_6 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_7 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_8 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_9 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_10 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_1_11 RBL1_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_0 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_1 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_2 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_3 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_4 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_5 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_6 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_7 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_8 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_9 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_10 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_1_11 RBL2_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_0 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_1 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_2 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_3 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_4 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_5 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_6 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_7 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_8 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_9 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_10 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_1_11 RBL3_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_0 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_1 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_2 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_3 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_4 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_5 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_6 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_7 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_8 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_9 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_10 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_1_11 PRDY_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 2
c_PRDY_2_VDD PRDY_2 VDD 0.5290f
c_PRDY_2_VSS PRDY_2 VSS 15.9025f
c_RBL0_2_VDD RBL0_2 VDD 2.0958f
c_RBL0_2_VSS RBL0_2 VSS 49.1377f
c_RBL1_2_VDD RBL1_2 VDD 1.2845f
c_RBL1_2_VSS RBL1_2 VSS 69.4933f
c_RBL2_2_VDD RBL2_2 VDD 1.2925f
c_RBL2_2_VSS RBL2_2 VSS 70.5600f
c_RBL3_2_VDD RBL3_2 VDD 3.0129f
c_RBL3_2_VSS RBL3_2 VSS 50.4185f
c_PRDY_2_D0_2 PRDY_2 D0_2 0.4285f
c_PRDY_2_D1_2 PRDY_2 D1_2 0.3484f
c_PRDY_2_D2_2 PRDY_2 D2_2 0.3508f
c_PRDY_2_D3_2 PRDY_2 D3_2 31.2826f
c_RBL0_2_RBL1_2 RBL0_2 RBL1_2 0.6130f
c_RBL0_2_RBL2_2 RBL0_2 RBL2_2 0.4167f
c_RBL0_2_RBL3_2 RBL0_2 RBL3_2 0.4110f
c_RBL1_2_RBL2_2 RBL1_2 RBL2_2 0.6966f
c_RBL1_2_RBL3_2 RBL1_2 RBL3_2 0.3412f
c_RBL2_2_RBL3_2 RBL2_2 RBL3_2 0.8480f
c_PRDY_2_other PRDY_2 VSS 29.7888f
c_RBL0_2_other RBL0_2 VSS 11.9883f
c_RBL1_2_other RBL1_2 VSS 7.2239f
c_RBL2_2_other RBL2_2 VSS 6.9554f
c_RBL3_2_other RBL3_2 VSS 12.4987f
x_RBL0_2_0 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_1 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_2 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_3 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_4 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_5 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_6 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_7 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_8 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_9 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_10 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_2_11 RBL0_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_0 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_1 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_2 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_3 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_4 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_5 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_6 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_7 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_8 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_9 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_10 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_2_11 RBL1_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_0 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_1 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_2 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_3 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_4 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_5 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_6 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_7 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_8 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_9 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_10 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_2_11 RBL2_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_0 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_1 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_2 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_3 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_4 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_5 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_6 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_7 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_8 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_9 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_10 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_2_11 RBL3_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_0 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_1 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_2 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_3 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_4 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_5 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_6 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_7 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_8 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_9 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_10 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_2_11 PRDY_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column 3
c_PRDY_3_VDD PRDY_3 VDD 0.5290f
c_PRDY_3_VSS PRDY_3 VSS 15.9025f
c_RBL0_3_VDD RBL0_3 VDD 2.0958f
c_RBL0_3_VSS RBL0_3 VSS 49.1377f
c_RBL1_3_VDD RBL1_3 VDD 1.2845f
c_RBL1_3_VSS RBL1_3 VSS 69.4933f
c_RBL2_3_VDD RBL2_3 VDD 1.2925f
c_RBL2_3_VSS RBL2_3 VSS 70.5600f
c_RBL3_3_VDD RBL3_3 VDD 3.0129f
c_RBL3_3_VSS RBL3_3 VSS 50.4185f
c_PRDY_3_D0_3 PRDY_3 D0_3 0.4285f
c_PRDY_3_D1_3 PRDY_3 D1_3 0.3484f
c_PRDY_3_D2_3 PRDY_3 D2_3 0.3508f
c_PRDY_3_D3_3 PRDY_3 D3_3 31.2826f
c_RBL0_3_RBL1_3 RBL0_3 RBL1_3 0.6130f
c_RBL0_3_RBL2_3 RBL0_3 RBL2_3 0.4167f
c_RBL0_3_RBL3_3 RBL0_3 RBL3_3 0.4110f
c_RBL1_3_RBL2_3 RBL1_3 RBL2_3 0.6966f
c_RBL1_3_RBL3_3 RBL1_3 RBL3_3 0.3412f
c_RBL2_3_RBL3_3 RBL2_3 RBL3_3 0.8480f
c_PRDY_3_other PRDY_3 VSS 29.7888f
c_RBL0_3_other RBL0_3 VSS 11.9883f
c_RBL1_3_other RBL1_3 VSS 7.2239f
c_RBL2_3_other RBL2_3 VSS 6.9554f
c_RBL3_3_other RBL3_3 VSS 12.4987f
x_RBL0_3_0 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_1 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_2 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_3 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_4 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_5 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_6 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_7 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_8 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_9 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_10 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL0_3_11 RBL0_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_0 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_1 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_2 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_3 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_4 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_5 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_6 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_7 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_8 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_9 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_10 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL1_3_11 RBL1_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_0 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_1 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_2 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_3 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_4 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_5 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_6 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_7 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_8 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_9 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_10 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL2_3_11 RBL2_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_0 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_1 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_2 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_3 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_4 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_5 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_6 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_7 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_8 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_9 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_10 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_RBL3_3_11 RBL3_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_0 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_1 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_2 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_3 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_4 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_5 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_6 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_7 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_8 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_9 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_10 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
x_PRDY_3_11 PRDY_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
* column boundaries
* no extracted capacitance between the lines of adjacent columns
.ends column_load_4x4
