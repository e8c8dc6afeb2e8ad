* gain cell hold, ss, vdd 3.0, stored 1, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 temp=27
Vdd vdd 0 3.0
Vd d 0 PWL(0 0 1u 0 1.02u 3.0 2.05u 3.0 2.07u 0)
Vwwl wwl 0 PWL(0 3.0 2u 3.0 2.02u 0)
Vpre preb 0 PWL(0 3.0 0.00050168 3.0 0.0005017 0 0.00050198 0 0.000502 3.0 0.00100168 3.0 0.0010017 0 0.00100198 0 0.001002 3.0 0.00200168 3.0 0.0020017 0 0.00200198 0 0.002002 3.0 0.00300168 3.0 0.0030017 0 0.00300198 0 0.003002 3.0 0.00400168 3.0 0.0040017 0 0.00400198 0 0.004002 3.0 0.00500168 3.0 0.0050017 0 0.00500198 0 0.005002 3.0 0.00600168 3.0 0.0060017 0 0.00600198 0 0.006002 3.0 0.00800168 3.0 0.0080017 0 0.00800198 0 0.008002 3.0 0.01000168 3.0 0.0100017 0 0.01000198 0 0.010002 3.0 0.01300168 3.0 0.0130017 0 0.01300198 0 0.013002 3.0 0.01600168 3.0 0.0160017 0 0.01600198 0 0.016002 3.0 0.02000168 3.0 0.0200017 0 0.02000198 0 0.020002 3.0)
Vrm rmre 0 PWL(0 0 0.000502 0 0.00050202 3.0 0.0005022 3.0 0.00050222 0 0.001002 0 0.00100202 3.0 0.0010022 3.0 0.00100222 0 0.002002 0 0.00200202 3.0 0.0020022 3.0 0.00200222 0 0.003002 0 0.00300202 3.0 0.0030022 3.0 0.00300222 0 0.004002 0 0.00400202 3.0 0.0040022 3.0 0.00400222 0 0.005002 0 0.00500202 3.0 0.0050022 3.0 0.00500222 0 0.006002 0 0.00600202 3.0 0.0060022 3.0 0.00600222 0 0.008002 0 0.00800202 3.0 0.0080022 3.0 0.00800222 0 0.010002 0 0.01000202 3.0 0.0100022 3.0 0.01000222 0 0.013002 0 0.01300202 3.0 0.0130022 3.0 0.01300222 0 0.016002 0 0.01600202 3.0 0.0160022 3.0 0.01600222 0 0.020002 0 0.02000202 3.0 0.0200022 3.0 0.02000222 0)
Xw d wwl sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Xr x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xs rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xp rbl preb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Crbl rbl 0 122f
.control
tran 2n 20.3m 0 2u uic
meas tran snw find v(sn) at=1.99u
meas tran snh find v(sn) at=3u
meas tran thold when v(sn)=0.895 fall=1 from=3u
let holdms=(thold-2e-6)*1e3
echo "HOLD gc_ss_3.0_1_27_2.09_0.42x0.5 level=0.895 hold_ms=$&holdms"
foreach r  0.5 1 2 3 4 5 6 8 10 13 16 20
  let tb = 2e-6 + $r*1e-3 - 0.4e-6
  let ta = 2e-6 + $r*1e-3 + 5e-6
  let te = 2e-6 + $r*1e-3 + 0.2e-6
  meas tran snb find v(sn) at=$&tb
  meas tran sna find v(sn) at=$&ta
  meas tran rb find v(rbl) at=$&te
  meas tran snmax max v(sn) from=$&tb to=$&ta
  echo "READ gc_ss_3.0_1_27_2.09_0.42x0.5 t_ms=$r sn_before=$&snb sn_during_max=$&snmax sn_after=$&sna rbl_end=$&rb"
end
echo "WRITE gc_ss_3.0_1_27_2.09_0.42x0.5 sn_end_write=$&snw sn_after_wwl=$&snh"
.endc
.end
