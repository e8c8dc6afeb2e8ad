* write device off-current spread, 60 mismatch samples
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-18 abstol=1e-18 temp=27
Vd d 0 1.4
Vg g 0 0.0
Vr gr 0 1.0
Vm d dw 0
Xw dw g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.09
Vn d dr 0
Xr dr gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.control
* reload the netlist for every sample, each reload draws new mismatch from the fixed seed
setseed 17
let samples = 60
let ioff = vector(samples)
let index = 0
while index < samples
  mc_source
  op
  let ioff[index] = i(Vm)
  echo "SAMPLE CORNER $&index ioff=$&i(Vm) iread=$&i(Vn)"
  let index = index + 1
end
let spread = sqrt(mean((ln(ioff) - mean(ln(ioff)))^2)*samples/(samples - 1))
let median = exp(mean(ln(ioff)))
echo "SPREAD CORNER samples=$&samples sigma_ln_ioff=$&spread geometric_mean_ioff=$&median"
.endc
.end
