* Gain cell hold and reads on a 122 fF line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18 abstol=1e-18 reltol=1e-4 temp=TEMP
.param vdd=VDD bit=BIT writel=WRITEL readw=READW readl=READL shift=SHIFT edge=EDGE
.csparam level=LEVEL
.csparam stop=STOP

* write the bit from one step before WWL falls until 50 ns after
Vdd vdd 0 {vdd}
Vd d 0 PWL(0 {vdd*(1-bit)} 1u {vdd*(1-bit)} 1.02u {vdd*bit} 2.05u {vdd*bit} 2.07u {vdd*(1-bit)})

* raise WWL by shift to model a leaky write device, because a zero-volt source in
* series with the gate stalled the time step at ss with this abstol
Vwwl wwl 0 PWL(0 {vdd+shift} 2u {vdd+shift} {2u+edge} {shift})

* precharge for 300 ns, then a 200 ns read, 2 us after each whole read time in ms
Vpre preb 0 PWL(0 {vdd}
+ {0.5m+1.68u} {vdd} {0.5m+1.7u} 0 {0.5m+1.98u} 0 {0.5m+2u} {vdd}
+ {1m+1.68u} {vdd} {1m+1.7u} 0 {1m+1.98u} 0 {1m+2u} {vdd}
+ {2m+1.68u} {vdd} {2m+1.7u} 0 {2m+1.98u} 0 {2m+2u} {vdd}
+ {3m+1.68u} {vdd} {3m+1.7u} 0 {3m+1.98u} 0 {3m+2u} {vdd}
+ {4m+1.68u} {vdd} {4m+1.7u} 0 {4m+1.98u} 0 {4m+2u} {vdd}
+ {5m+1.68u} {vdd} {5m+1.7u} 0 {5m+1.98u} 0 {5m+2u} {vdd}
+ {6m+1.68u} {vdd} {6m+1.7u} 0 {6m+1.98u} 0 {6m+2u} {vdd}
+ {8m+1.68u} {vdd} {8m+1.7u} 0 {8m+1.98u} 0 {8m+2u} {vdd}
+ {10m+1.68u} {vdd} {10m+1.7u} 0 {10m+1.98u} 0 {10m+2u} {vdd}
+ {13m+1.68u} {vdd} {13m+1.7u} 0 {13m+1.98u} 0 {13m+2u} {vdd}
+ {16m+1.68u} {vdd} {16m+1.7u} 0 {16m+1.98u} 0 {16m+2u} {vdd}
+ {20m+1.68u} {vdd} {20m+1.7u} 0 {20m+1.98u} 0 {20m+2u} {vdd})
Vrm rmre 0 PWL(0 0
+ {0.5m+2u} 0 {0.5m+2.02u} {vdd} {0.5m+2.2u} {vdd} {0.5m+2.22u} 0
+ {1m+2u} 0 {1m+2.02u} {vdd} {1m+2.2u} {vdd} {1m+2.22u} 0
+ {2m+2u} 0 {2m+2.02u} {vdd} {2m+2.2u} {vdd} {2m+2.22u} 0
+ {3m+2u} 0 {3m+2.02u} {vdd} {3m+2.2u} {vdd} {3m+2.22u} 0
+ {4m+2u} 0 {4m+2.02u} {vdd} {4m+2.2u} {vdd} {4m+2.22u} 0
+ {5m+2u} 0 {5m+2.02u} {vdd} {5m+2.2u} {vdd} {5m+2.22u} 0
+ {6m+2u} 0 {6m+2.02u} {vdd} {6m+2.2u} {vdd} {6m+2.22u} 0
+ {8m+2u} 0 {8m+2.02u} {vdd} {8m+2.2u} {vdd} {8m+2.22u} 0
+ {10m+2u} 0 {10m+2.02u} {vdd} {10m+2.2u} {vdd} {10m+2.22u} 0
+ {13m+2u} 0 {13m+2.02u} {vdd} {13m+2.2u} {vdd} {13m+2.22u} 0
+ {16m+2u} 0 {16m+2.02u} {vdd} {16m+2.2u} {vdd} {16m+2.22u} 0
+ {20m+2u} 0 {20m+2.02u} {vdd} {20m+2.2u} {vdd} {20m+2.22u} 0)

* gain cell on a precharged read line
Xw d wwl sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={writel}
Xr x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={readw} l={readl}
Xs rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xp rbl preb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Crbl rbl 0 122f

.control
let thold = 0
tran 2n $&stop 0 2u uic
meas tran snw find v(sn) at=1.99u
meas tran snh find v(sn) at=3u
meas tran thold when v(sn)=$&level fall=1 from=3u
if thold > 0
  let holdms = (thold - 2e-6)*1e3
  echo "HOLD level=$&level hold_ms=$&holdms"
else
  echo "HOLD level=$&level not reached"
end

* sample SN around each read inside the run
foreach r 0.5 1 2 3 4 5 6 8 10 13 16 20
  if $r*1e-3 + 7e-6 < stop
    let tb = 2e-6 + $r*1e-3 - 0.4e-6
    let ta = 2e-6 + $r*1e-3 + 5e-6
    let te = 2e-6 + $r*1e-3 + 0.2e-6
    meas tran snb find v(sn) at=$&tb
    meas tran sna find v(sn) at=$&ta
    meas tran rb find v(rbl) at=$&te
    meas tran snmax max v(sn) from=$&tb to=$&ta
    echo "READ t_ms=$r sn_before=$&snb sn_during_max=$&snmax sn_after=$&sna rbl_end=$&rb"
  end
end
echo "WRITE sn_end_write=$&snw sn_after_wwl=$&snh"
.endc
.end
