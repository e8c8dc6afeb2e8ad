* reset kick on PD with charge cancel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param wr=1.73
.option reltol=1e-5 abstol=1e-15 vntol=1e-8
Vdd vdd 0 3.3
Vrstb rstb 0 PWL(0 0 2u 0 2.2u 3.3)
Vrst rst 0 PWL(0 3.3 2u 3.3 2.2u 0)
Iref vdd vbn 50n
Xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2
Vref vref 0 1.3
Xd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=118.81 perim=43.6
Xrs pd rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wr} l=0.5
Xcn pd rst pd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
Xp1 o1 pd cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xp2 o2 vref cs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xl1 o1 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xl2 o2 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xtail cs vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.9 l=0.72
.control
foreach w 1.73 2.1
alterparam wr=$w
reset
tran 1n 5u 0 5n
meas tran vk find v(pd) at=4u
let kmv=(vk-3.3)*1e3
echo "KICK CORNER reset=$w/0.5 cancel=0.42/0.5 kick_mV=$&kmv"
end
.endc
.end
