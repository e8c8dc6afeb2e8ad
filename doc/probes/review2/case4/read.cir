* Read level of a stored 1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PARTS
.temp TEMP

Vvss vss 0 0
Vdata data 0 0
Vwwl wwl 0 0
Vsn sn 0 1.0
Vrmre rmre 0 pwl(0 0 10n 0 30n 3.3 210n 3.3 230n 0)
Cline rbl 0 100f
Xcell data wwl rmre rbl sn_cell vss gain_cell
* hold SN at the test level through a zero-ohm path so the cell sees a driven gate
Vtie sn sn_cell 0
.ic v(rbl)=3.3

.control
set wr_singlescale
let levels = 0.4 + 0.01*vector(141)
let line = levels*0
let index = 0
while index < length(levels)
  alter Vsn dc = levels[index]
  tran 1n 210n uic
  let line[index] = v(rbl)[length(v(rbl))-1]
  let index = index + 1
end
print levels line > read_sweep.txt
echo "corner CORNER, TEMP C: sweep of 141 SN levels written"
quit
.endc
.end
