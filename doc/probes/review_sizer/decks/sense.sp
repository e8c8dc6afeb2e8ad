* lowest storage level that reads 1 on a 122 fF line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param vsup=3.0
Vdd vdd 0 {vsup}
Vsn sn 0 1
Vpre preb 0 PWL(0 {vsup} 0.1u {vsup} 0.12u 0 0.4u 0 0.42u {vsup})
Vrm rmre 0 PWL(0 0 0.42u 0 0.44u {vsup} 0.62u {vsup} 0.64u 0)
Xr x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=READW l=READL
Xs rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xp rbl preb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Crbl rbl 0 122f
.control
foreach vs 3.0 3.3
alterparam vsup=$vs
reset
foreach tk 27 85
option temp=$tk
let vlow=0
let vhigh=2
let k=0
while k < 14
  let vm=(vlow+vhigh)/2
  alter Vsn dc=$&vm
  tran 1n 0.7u
  meas tran rb find v(rbl) at=0.62u
  if rb < $vs/2
    let vhigh=vm
  else
    let vlow=vm
  end
  let k=k+1
end
echo "SENSE CORNER vdd=$vs T=$tk lowest_sn_reading_1=$&vhigh"
end
end
.endc
.end
