* photodiode capacitance check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-18 abstol=1e-18
Xd1 0 pd1 sky130_fd_pr__diode_pw2nd_05v5 area=118.81e-12 perim=43.6e-6
Xd2 0 pd2 sky130_fd_pr__diode_pw2nd_05v5 area=118.81 perim=43.6
I1 pd1 0 1n
I2 pd2 0 1n
.ic v(pd1)=3.3 v(pd2)=3.3
.control
tran 10n 20u uic
meas tran v1 find v(pd1) at=20u
meas tran v2 find v(pd2) at=20u
let c1=20e-15/(3.3-v1)
let c2=20e-15/(3.3-v2)
print c1 c2
.endc
.end
