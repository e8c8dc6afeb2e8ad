Step-4010 crossing with PD coupled to a floating RBL of a 16-row column
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 chgtol=1e-16
.param crbl=CRBL iph=IPH

* supplies and bias
vdd vdd 0 3.3
vref vref 0 1.3
ibias vdd vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* comparator, first-pass sizes
xin1 a pd t 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xin2 b vref t 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xld1 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xld2 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xtail t vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=2
xcs comp b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
xsrc comp vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.8 l=2
cload comp 0 5f

* photodiode node
x1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=48
cpd pd 0 6f
iph pd 0 {iph}

* read line left high by the previous readout, floating (PREG=3.3) or held (PREG=0)
vsn sn 0 2.1
vrmre rmre 0 0
vpre preg 0 PREG
xpre rbl preg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58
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

* extracted coupling under test
crp rbl pd {crbl}

.ic v(pd)=3.3 v(rbl)=3.3
.tran 100n 4.4m 0 200n
.control
run
meas tran tpd when v(pd)=1.3 fall=1
meas tran tcomp when v(comp)=1.65 rise=1
meas tran vrbl find v(rbl) at=4m
meas tran pd0 find v(pd) at=1u
meas tran pd1 find v(pd) at=1m
meas tran pd3 find v(pd) at=3m
meas tran rbl0 find v(rbl) at=1u
meas tran rbl1 find v(rbl) at=1m
.endc
.end
