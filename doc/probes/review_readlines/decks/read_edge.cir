* Read of a stored 1 with the precharge turned back on at the end of RMRE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option reltol=1e-4 seed=1
.temp 27

* set supplies, stored level and read pulse
vdd vdd 0 3.3
vsn sn 0 SNLEVEL
vrmre rmre 0 pwl(0 0 1.0u 0 1.02u 3.3 1.2u 3.3 1.22u 0)
vpre preb 0 pwl(0 0 1.0u 0 1.02u 3.3 PREON 3.3 PREEND 0)

* add line, precharge device and one cell
xmp rbl preb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=PREW l=0.5 ad=1 as=1 pd=4 ps=4
cline rbl 0 100f
xmr x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.75 as=0.75 pd=4 ps=4
xms rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

.control
tran 0.1n 1.4u 0 1n
meas tran v_fall_start find v(rbl) at=1.2u
meas tran v_fall_mid find v(rbl) at=1.21u
meas tran v_fall_end find v(rbl) at=1.22u
print v_fall_start v_fall_mid v_fall_end
.endc
.end
