* Gain cell hold of a weak 1 with the write device threshold lowered

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PARTS
.temp TEMP
.option gmin=GMIN abstol=1e-18 reltol=1e-4

Vvss vss 0 0
Vrbl rbl 0 3.3
Vrmre rmre 0 0

* write the weakest 1, bus up one step before WWL falls, low from 50 ns after
Vdata data 0 pwl(0 0 1u 0 1.02u 3.3 2.07u 3.3 2.09u 0)
Vwwl wwl 0 pwl(0 3.3 2u 3.3 2.02u 0)
Xcell data wwl rmre rbl sn vss gain_cell

.control
* shifts in multiples of sigma, 8.2 mV um / sqrt(0.42 um x 1.5 um) = 10.33 mV
compose shifts values SHIFTS
let index = 0
while index < length(shifts)
  alter v.xcell.vshift dc = shifts[index]
  delete all
  stop when time > 3u when v(sn) < 0.80
  tran 10n STOP 0 STEP
  wrdata sn_$&index v(sn)
  let shift = shifts[index]
  echo "run $&index done, write threshold lowered by $&shift V"
  destroy all
  let index = index + 1
end
quit
.endc
.end
