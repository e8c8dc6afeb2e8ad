* Gain cell hold under light on SN

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PARTS
.temp 27
.option gmin=1e-18 abstol=1e-18 reltol=1e-4

Vvss vss 0 0
Vrbl rbl 0 3.3
Vrmre rmre 0 0

* write the weakest 1, bus up one step before WWL falls, low from 50 ns after
Vdata data 0 pwl(0 0 1u 0 1.02u 3.3 2.07u 3.3 2.09u 0)
Vwwl wwl 0 pwl(0 3.3 2u 3.3 2.02u 0)
Xcell data wwl rmre rbl sn vss gain_cell

* parasitic photocurrent discharging SN
Ilight sn 0 0

.control
compose currents values CURRENTS
let index = 0
while index < length(currents)
  alter Ilight dc = currents[index]
  tran 10n 5.1m 0 5u
  wrdata sn_$&index v(sn)
  let current = currents[index]
  echo "run $&index done, light current $&current A"
  let index = index + 1
end
quit
.endc
.end
