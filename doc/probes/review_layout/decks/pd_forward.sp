Photodiode of a pixel that fired at step 2, held for the rest of the frame
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18

* photodiode node
x1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=48
cpd pd 0 6f
iph pd 0 IPH

.ic v(pd)=3.3
.tran 100n 200u 0 100n
.control
run
meas tran tcross when v(pd)=1.3 fall=1
meas tran tzero when v(pd)=0 fall=1
meas tran pdend find v(pd) at=200u
.endc
.end
