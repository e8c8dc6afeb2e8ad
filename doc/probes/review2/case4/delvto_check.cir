* Write device shifted through the model's own delvto, ff 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PARTS
.temp 27
.option gmin=1e-18 abstol=1e-18 reltol=1e-4

Vvss vss 0 0
Vrbl rbl 0 3.3
Vrmre rmre 0 0
Vdata data 0 pwl(0 0 1u 0 1.02u 3.3 2.07u 3.3 2.09u 0)
Vwwl wwl 0 pwl(0 3.3 2u 3.3 2.02u 0)
Xcell data wwl rmre rbl sn vss gain_cell

.control
* lower the corner's own delvto by 3.3 sigma and keep the gate source at zero
op
let base = @m.xcell.xwrite.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let lowered = base - 34.09m
echo "corner delvto $&base V, lowered to $&lowered V"
alter @m.xcell.xwrite.msky130_fd_pr__nfet_g5v0d10v5[delvto] = lowered
stop when time > 3u when v(sn) < 0.80
tran 10n 120m 0 20u
wrdata sn_delvto v(sn)
echo "delvto run done"
quit
.endc
.end
