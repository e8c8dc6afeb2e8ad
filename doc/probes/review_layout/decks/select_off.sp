Select device off current, line at 3.3 V and 1.65 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-18 abstol=1e-18
vd d 0 3.3
vd2 d2 0 1.65
xs d 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xs2 d2 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
.control
op
print i(vd)
print i(vd2)
.endc
.end
