Lowest storage-node voltage that still reads 1, 100 fF and 123 fF lines
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER

* read enable, 200 ns pulse with 20 ns edges
vrmre rmre 0 pwl(0 0 20n 0 40n 3.3 220n 3.3 240n 0)

.subckt readpath rbl sn rmre
xsel rbl rmre x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xrd x sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1.5 ad=0.44 pd=3.58 as=0.44 ps=3.58
.ends

* one cell on a line precharged to VDD
vsn sn 0 0.70
xr rbl sn rmre readpath
cline rbl 0 100f
.ic v(rbl)=3.3

.control
* create the loop vectors before the first analysis, because a vector made after
* a tran belongs to that run's plot and is gone after the next one
compose loads values 100f 123f
let levels = 0.70 + 0.05*vector(16)
let previous = 0
let lowest = 0
let load_index = 0
while load_index < length(loads)
  alter cline = loads[load_index]
  let load_ff = loads[load_index]*1e15
  let lowest = 0
  let previous = 0
  let level_index = 0
  while level_index < length(levels)
    alter vsn dc = levels[level_index]
    tran 1n 240n 0 1n
    meas tran line find v(rbl) at=220n
    let level = levels[level_index]
    echo "LINE load=$&load_ff fF sn=$&level V rbl_at_220n=$&line V"

    * interpolate the level at which the line ends at VDD/2
    if previous >= 1.65 & line < 1.65
      let lowest = level - 0.05*(1.65 - line)/(previous - line)
    end
    let previous = line
    let level_index = level_index + 1
  end
  echo "LOWEST load=$&load_ff fF lowest_sn_reading_1=$&lowest V"
  let load_index = load_index + 1
end
.endc
.end
