* Data line coupling into PD

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PARTS
.temp 27
.option gmin=1e-18 reltol=1e-5

Vvdd vdd 0 3.3
Vvss vss 0 0
Vvref vref 0 1.3
Vrst_b rst_b 0 3.3
Vrst rst 0 0
Ibias vdd vbn 50n
Xbias vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98

* one data line rising 0 to 3.3 V in 20 ns at 200 ns
Vline line 0 pwl(0 0 200n 0 220n 3.3)

* pixel with one line coupled at 0.033 fF
Xfront_one pd_one rst_b rst vdd vss pd_front
Xcomp_one pd_one vref vbn comp_one vdd vss comparator
Xlatch_one comp_one rst fired_one wwl_one vdd vss fire_latch
Ccouple_one line pd_one 0.033f

* pixel with four lines, all rising, as at step 4010
Xfront_four pd_four rst_b rst vdd vss pd_front
Xcomp_four pd_four vref vbn comp_four vdd vss comparator
Xlatch_four comp_four rst fired_four wwl_four vdd vss fire_latch
Ccouple_four line pd_four 0.132f

* reference pixel, same load with the lines held low
Xfront_ref pd_ref rst_b rst vdd vss pd_front
Xcomp_ref pd_ref vref vbn comp_ref vdd vss comparator
Xlatch_ref comp_ref rst fired_ref wwl_ref vdd vss fire_latch
Ccouple_ref 0 pd_ref 0.132f

* pixel that ramps from VDD through VREF at 100 nA to give the charge Q
Xfront_ramp pd_ramp rst_b rst vdd vss pd_front
Xcomp_ramp pd_ramp vref vbn comp_ramp vdd vss comparator
Xlatch_ramp comp_ramp rst fired_ramp wwl_ramp vdd vss fire_latch
Ccouple_ramp 0 pd_ramp 0.132f
Iramp pd_ramp 0 100n

* pre-fire state just above VREF
.ic v(pd_one)=1.31 v(pd_four)=1.31 v(pd_ref)=1.31 v(pd_ramp)=3.3
.ic v(fired_one)=0 v(fired_four)=0 v(fired_ref)=0 v(fired_ramp)=0

.tran 1n 3u 0 2n
.meas tran ref_before find v(pd_ref) at=190n
.meas tran ref_after find v(pd_ref) at=600n
.meas tran one_before find v(pd_one) at=190n
.meas tran one_after find v(pd_one) at=600n
.meas tran four_before find v(pd_four) at=190n
.meas tran four_after find v(pd_four) at=600n
.meas tran shift_one_mv param='1e3*((one_after-one_before)-(ref_after-ref_before))'
.meas tran shift_four_mv param='1e3*((four_after-four_before)-(ref_after-ref_before))'
.meas tran c_pd_ff param='1e15*(0.033f*3.3/(shift_one_mv*1e-3)-0.033f)'
.meas tran ramp_start find v(pd_ramp) at=1n
.meas tran t_at_vref when v(pd_ramp)=1.3 fall=1
.meas tran t_at_3v2 when v(pd_ramp)=3.2 fall=1
.meas tran t_at_1v4 when v(pd_ramp)=1.4 fall=1
.meas tran charge_fc param='1e15*100n*t_at_vref'
.meas tran c_slope_ff param='1e15*100n*(t_at_1v4-t_at_3v2)/1.8'
.end
