Floating RBL drift over one frame, 16 gain cells on the column
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMPC
.option gmin=1e-18 abstol=1e-18 reltol=1e-4
.param vsn=VSN vstart=VSTART

vdd vdd 0 3.3
vsn sn 0 {vsn}
vrmre rmre 0 0
vpre pre 0 3.3

* precharge device, off for the whole frame
xpre rbl pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58

* 16 gain-cell read paths sharing the line
.subckt readpath rbl sn rmre
xsel rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xrd x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.44 pd=3.58 as=0.44 ps=3.58
.ends
xr0 rbl sn rmre readpath
xr1 rbl sn rmre readpath
xr2 rbl sn rmre readpath
xr3 rbl sn rmre readpath
xr4 rbl sn rmre readpath
xr5 rbl sn rmre readpath
xr6 rbl sn rmre readpath
xr7 rbl sn rmre readpath
xr8 rbl sn rmre readpath
xr9 rbl sn rmre readpath
xr10 rbl sn rmre readpath
xr11 rbl sn rmre readpath
xr12 rbl sn rmre readpath
xr13 rbl sn rmre readpath
xr14 rbl sn rmre readpath
xr15 rbl sn rmre readpath
cline rbl 0 100f

.ic v(rbl)={vstart}
.tran 10u 4.1m 0 10u
.control
run
meas tran v0 find v(rbl) at=10u
meas tran vend find v(rbl) at=4.1m
.endc
.end
