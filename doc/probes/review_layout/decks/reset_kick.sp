Reset kick on PD with and without the extracted RST and RST_B wiring
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18 reltol=1e-4 chgtol=1e-16
.param crst=CRST crstb=CRSTB

* supplies and bias
vdd vdd 0 3.3
vref vref 0 1.3
ibias vdd vbn 50n
xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2

* reset, 200 ns edges ending at t = 0
vrstb rst_b 0 pwl(0 0 1.8u 0 2u 3.3)
vrst rst 0 pwl(0 3.3 1.8u 3.3 2u 0)
xrst pd rst_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5
xcancel pd rst pd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* comparator input stage loads PD
xin1 a pd t 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xin2 b vref t 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xld1 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xld2 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xtail t vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=2

* photodiode, dark
x1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=144 perim=48
cpd pd 0 6f

* extracted wiring under test
cwr rst pd {crst}
cwrb rst_b pd {crstb}

.tran 1n 4u 0 2n
.control
run
meas tran pdrst find v(pd) at=1.7u
meas tran pdend find v(pd) at=4u
let kick = pdend - pdrst
print kick
.endc
.end
