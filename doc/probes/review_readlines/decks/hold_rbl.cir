* Gain cell hold with read line held or floating
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 seed=1
.temp 27
.param vdd=3.3

* set supplies and word lines
vdd vdd 0 {vdd}
vrmre rmre 0 0
vwwl wwl 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
vdata d 0 pwl(0 DSTART 0.98u DSTART 1.0u DWRITE 2.05u DWRITE 2.07u DAFTER)

* hold or release the precharge device
vpre preb 0 PREB
xmp rbl preb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
cline rbl 0 100f
.ic v(rbl)={vdd}

* add a first-pass 3T gain cell
xmw d wwl sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmr x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.75 as=0.75 pd=4 ps=4
xms rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

.control
tran 10n 5.002m 0 20u
meas tran sn_10u find v(sn) at=10u
meas tran sn_5m find v(sn) at=5m
meas tran x_5m find v(x) at=5m
meas tran rbl_5m find v(rbl) at=5m
print sn_10u sn_5m x_5m rbl_5m
.endc
.end
