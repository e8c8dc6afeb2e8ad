* comparator wiring case for the model check
.subckt pwm_pixel VDD VSS PD COMP
Cw1 xcomp_stage1 VSS 1.5e-15
Cw2 VDD xcomp_stage1 0.64e-15
Cw3 comp VSS 5e-15
Cw4 COMP RST 2.02e-15
Cw5 pd VSS 7e-15
.ends
