# RHIPS

RHIPS sizes, draws and verifies a pulse-width-modulation digital pixel whose in-pixel memory is a 3T gain cell, on the SKY130 thick-oxide devices at 3.3 V. A 12-bit Gray counter runs outside the array. Each pixel stores the low four bits of the count when its comparator fires, and a fifth gain cell, the cycle register R0, tells the periphery in which 16-step cycle that happened.

The tool writes the pixel's SPICE netlist and the Magic Tcl that draws it, runs Magic in batch mode to make the GDS, and hands the result to `signoff` for DRC, LVS, extraction and the specification table.

## Set-up

On a fresh machine of the project's kind (`chip`), from the repository root:

| Purpose | Command |
|---|---|
| Run the main job: draw the cells and run the whole sign-off | `python3 -m pip install -e . && make all` |
| Pass the tests: unit tests and the whole sign-off | `python3 -m pip install -e ".[test]" && make -j3 test` |

`.ci/run` does the second, installs what is missing, and prints `signoff/pending` at the end. With `-j3` the rebuilt tables and sizing start first, the unit tests and the prediction check run beside them, and the sign-off starts as soon as the tables and the sizing are rebuilt. Three jobs on two cores keep both cores busy where the sign-off leaves one idle, such as the last bench of its spec check or its faults check.

The commands need Python 3.11 or later with a pip that may install packages. Debian's own `/usr/bin/python3` refuses `pip install` as an externally managed environment. With that Python, create and activate a virtual environment first, and run these and every later command in the same shell:

    python3 -m venv .venv && . .venv/bin/activate

## Tools the project needs

These come with the machine and are not installed by the project: Magic and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, and `signoff`, the sign-off command that judges what the flow builds. rhips hands the kit path that it uses (`$PDK_ROOT`, or `/opt/pdk` when it is unset) to Magic and ngspice, and a failure names that path. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

The Python packages are numpy (2 or later), scipy, klayout and matplotlib, and pytest for the tests, all from PyPI.

Icarus Verilog (`iverilog` and `vvp`) runs the check of the behavioural models. `.ci/run` installs Debian's `iverilog` package, together with `make` and `patch`, when it is missing.

## Flow

| Step | Command | Output |
|---|---|---|
| Netlist only | `make netlist` | `build/spice/*.spice` of the pixel, the dummy pixel, the strap and the three arrays |
| Cells | `make cells` | the netlists above, `build/gds/*.gds` of the same cells, Magic views in `build/mag`, and `build/lef/*.lef` of the pixel, the tile and the two arrays, checked by the sign-off's `lef` check |
| Read-line load | `make lines` | extracted arrays in `build/extracted/` and the printed capacitance of one column's read lines |
| Column load of the tile and array benches | `make column-load` | the committed `benches/tile4_column_load.spice` and `benches/array8_column_load.spice`, from the extracted `pwm_array16` |
| Device tables | `make tables` | the committed `tables/*.csv` |
| Tables for sign-off | `make tables-rebuilt` | `build/tables/*.csv`, which sign-off compares with `tables/` |
| Sizing | `make size` | the committed `sizing/pwm_pixel.toml` and `doc/sizing.md`, the printed derivation |
| Sizing for sign-off | `make sizing-rebuilt` | `build/sizing/pwm_pixel.toml`, which sign-off compares with `sizing/` |
| Prediction check | `make size-verify` | the sizer's predictions against fresh simulations, `build/sizing/verify.md` |
| Model figures | `make models` | printed table of every model at every corner |
| Model check | `make models-check` | printed comparison with fresh simulations of the schematic, and of the extracted pixel's delay, `build/models/check.md` |
| Crossings | `signoff sim signoff/crossings.toml delay --corner NAME --at temp=T` | the delay bench at one crossing of the operating range, outside CI (`doc/crossings.rst`) |
| Bench stimulus | `make stimulus` | `build/stimulus/pixel_frame.spice`, the frame of two rows that the pixel benches include |
| One bench by hand | `rhips bench NAME` | the figures of `benches/NAME.sp` on the extracted pixel, at the corners asked for |
| Verilog check | `make verilog-test` | the behavioural models `verilog/pwm_pixel.v` and `verilog/pwm_array.v` against the code model over all 4096 steps and against the pattern bench, in Icarus |
| Study | `make study` | `doc/study.md`, the thesis's Equation 4.2 and 300 pA example recomputed |
| Datasheet | `make datasheet DATASHEET_RUN=RUN` | `doc/datasheet.md` and `doc/datasheet_*.png` from a finished sign-off run |
| Unit tests | `make unit` | |
| Sign-off | `make signoff` | `build/signoff/pwm_pixel/report.json` and the spec table |
| Full hold grid | `make retention-full` | the retention benches read to 20 ms, outside CI |
| Code model against the bench | `make code-report` | `doc/code_check.md` from the last sign-off's code runs |
| Full-frame current | `make current-full` | the current bench over a whole frame beside its 34 us window, outside CI |
| 16 x 16 array | `make array16` | the array bench on the extracted `pwm_array16` at tt, outside CI (`signoff/arrays.toml`) |
| Array supply droop | `make array-droop` | the array bench on a resistance extraction of `pwm_array8` at tt, outside CI (`signoff/array_rc.toml`) |

A command that fails prints one line, `rhips: error: ...`, exits with status 1 and leaves no output of the failed step. `--jobs` takes 1 or more. Without it, a command uses every core that it may run on.

Every generator reads its device sizes from `sizing/pwm_pixel.toml`, which `rhips size` writes. A sizing file is refused before anything is written when a device is smaller than 0.42/0.5 um or longer than 20 um, or when a comparator device is wider than the comparator layout draws it. The layout draws each comparator device in equal fingers of at most 4.2 um (`MAX_FINGERS` in `rhips/sizing.py`):

| Device | Fingers at most | Widest W (um) |
|---|---|---|
| `tail` | 3 | 12.6 |
| `pair`, `load`, `stage2_p`, `stage2_n` | 2 | 8.4 |
| `stage2_switch` | 1 | 4.2 |

The schematic gives every device the source and drain junctions that Magic's generator draws (0.29 um of diffusion on each side), so that junction leakage and capacitance are present before extraction.

## Device tables

`rhips tables` sweeps both thick-oxide devices and the photodiode with the kit's models at tt, ss and ff and at -40, 27 and 85 C, one ngspice run per corner and temperature for the devices and one for the leakage, and a mismatch run. It writes every file only when all runs have passed. The kit's models are binned in W and L, so the grid holds the bin edges, and the tables are read by interpolating in 1/W and 1/L (gate capacitance in L). A point outside the grid's voltages, or a length below 0.5 um, is refused.

Every file ends with the line `# end of table, N rows`. A file without that line, one that ends inside a line or one whose rows differ from N is refused, so a table cut short is never read.

| File | Contents |
|---|---|
| `dc_CORNER_TEMP.csv` | ID/W, gm/ID, gds/ID, Cgg/W, Cgd/W and VT against VGS at VDS of 0.1, 0.4, 1.65 and 3.3 V, W of 0.42 to 4.2 um, L of 0.5 to 16 um. The capacitances include overlap, from the gate current at 1 MHz. |
| `channel_CORNER_TEMP.csv` | gate capacitance to source and drain tied together, against VGS |
| `body_CORNER_TEMP.csv` | nfet threshold against source-bulk voltage |
| `off_CORNER_TEMP.csv` | off current per um into a node held by an off device, with the drawn junctions, from a gate-source-bulk at the rail (`drain`) or from a drain at 3.3 V (`source`, a stored 0) |
| `follower_CORNER_TEMP.csv` | current of a write device charging its storage node as a source follower, gate and drain at 3.0 or 3.3 V |
| `photodiode_CORNER_TEMP.csv` | leakage and capacitance per um2 and per um of perimeter against reverse voltage |
| `mismatch.csv` | threshold mismatch coefficient of each device, from 30 fixed-seed pairs at tt |

Leakage runs set `gmin` and `abstol` to 1e-18. Each run has its own folder under `build/runs/` and one ngspice thread. The tables come to about 7 MB, most of it the drain-current tables.

## Models

The models under `rhips/models/` read the tables and the sizing file.

| Model | Predicts |
|---|---|
| `retention` | storage node capacitance, the weak write of a bit that rose one step before WWL fell, the step when WWL falls, the lowest level that still reads 1 through a 100 fF read line, and the hold of a 1 and of a 0, by integrating C(V) / I(V) |
| `comparator` | bias point, delay against step overdrive, lag on a 0.5 mV/us ramp, systematic offset and the random offset from the mismatch coefficients |
| `current` | static current of a dark and a fired pixel, the worst static current of a fired pixel at any PD below VREF, and the frame average of a dark pixel and of one that fires at 2 us and then sits in that worst state |
| `photodiode` | PD capacitance and dark current against voltage, and the reset kick, by integrating PD through the reset edge |
| `code_error` | decoded step of the code bench's eight targets, with the kick, offset, ramp lag, dark current and bus coupling |

`rhips models --check` writes the schematic pixel, runs fresh ngspice simulations of it at tt, ss and ff (retention at 27 and 85 C, comparator at -40, 27 and 85 C), and prints each model against its simulation. Retention and the 20 mV delay must land within 40 %. The command fails when one of them misses and the miss is not listed in `signoff/pending` as `rhips:model:FIGURE:CORNER_TEMP`, and also when a listed row no longer misses.

## Sizing

`rhips size` minimises the drawn outline of the pixel under every binding row of the specification, each at its worst point, and writes `sizing/pwm_pixel.toml`. It reads the limits from `signoff/pwm_pixel.limits.toml` and the `bus_charge` row from `signoff/pwm_pixel.toml`, and starts from the first-pass sizes whatever the sizing file holds, so that the committed sizing is exactly its output. Sign-off reruns it and compares the two files.

The outline comes from `rhips/models/area.py`, which follows the generator's placement rules and matches the drawn GDS to the layout grid. The photodiode and the fire latch form the left column, and the comparator, the memory, the column lines and the bias drops the right one. The height is fixed by the memory and the row lines, so the outline moves only with the photodiode side and the comparator's widest row, and every rule of the floorplan (comparator height, memory pitch and width, the gaps to the VSS and VDD columns) is a constraint. Sizes snap to 0.01 um, with equal fingers of at most 4.2 um.

The memory cell and the front end are sized apart, because no row of one reads the other. Each is a COBYLA search (`scipy.optimize`) in the logarithm of the sizes, in two passes: the least outline, then, within 1 um2 of it, the widest smallest margin of the block's rows, which settles the sizes that the outline does not depend on. Each row is held at the worst point that `rhips/worst.py` picks at the start, and the picks are redone at the new sizes, with any new worst point added, for up to three rounds. The search is limited to 400 evaluations a pass.

| Row | Points | Held to | Why |
|---|---|---|---|
| `retention`, `retention0` | tt, ss, ff at 27 C and 3.0 V | 5 ms with the write device 4.32 sigma leakier than nominal and a 121.2 fF read line | sized at the low supply, for a mismatched cell and the largest extracted read line of a 16-row column (`make lines`) |
| `delay` | tt, ss, ff at -40, 27 and 85 C | 0.8 us at 20 mV with the stage-1 and COMP wiring scaled from the first-pass extraction by route length | leaves room for the extracted wiring |
| `current` | as delay | 180 nA frame average | the model's 10 % |
| `offset` | tt, ss, ff at 27 C | 8 mV | the spread of a 30-sample sigma, about 13 % |
| `code` | tt, ss, ff at 27 C | fire time of every one of the eight targets within 1.0 LSB of its ideal crossing | the word is the count at the WWL fall, so a crossing a fraction f into its step decodes floor(f + d) steps off for a fire d steps after it, and the row holds anywhere in the step only while -2 <= d < 2; on the sizing before the three-finger tail the model put the step-1350 target's fire 0.4 us earlier than the code bench did, so one step is kept |
| `area` | layout | 900 um2 | |
| `fill_factor` | layout | 15 % | the only stretch row that is held, as the photodiode's lower bound, because area alone would shrink the photodiode to nothing |

The write device is derated by 4.32 sigma because a 16 x 16 array holds 1280 gain cells (four memory bits and R0 in each pixel). A threshold 4.32 sigma below nominal lies in the one-sided tail with a probability of 7.8e-6, so 99.0 % of such arrays hold every cell inside the derating (`sizer.array_yield`, which `tests/test_sizer.py` compares with the tail probabilities worked out for 4.32, 4.31 and 3.3 sigma). The 3.3 sigma used before left only 53.9 % of arrays so. The sizing did not move with the change, because retention is far from binding. The other stretch rows (85 C hold, dark crossing, 50 nA) are printed only. The reset and cancel devices keep the plan's balanced 2.1/0.5 and 0.42/0.5, and the devices on VBN (tail and stage-2 sink) keep the 2 um length of the bench's reference device, so that they mirror it over the corners. The optimiser can only set their widths, and it keeps the sink to one finger so that the three-finger tail, the sink and the stage-2 switch fit the comparator's bottom row. Both choices follow the sizer's review in `doc/design_review.rst`.

The derivation is printed and written to `doc/sizing.md`. Each row gives its equation, the values used at the worst point, the point, the prediction, the target, the limit and the margin. A specification that no size can meet ends with a message that names each binding row and the best figure found, and no file is written:

    $ rhips size --limits tests/cases/limits_retention_1000ms.toml --out /tmp/sizing.toml
    rhips: error: no sizing meets the specification, nothing written:
      retention: the best found is ... ms at ff 27 C 3 V, against >= 1000 ms

`rhips size --verify` writes the schematic of the sizing file and simulates it in fresh ngspice runs at every corner, whatever corner the sizer picked: the read threshold and the hold of a 1 and a 0 at 3.0 and 3.3 V and 27 C and at 85 C, the delay curve and the ramp lag at nine points, the offset of 30 samples, the reset kick and the static currents. It prints every prediction beside its simulation, and exits non-zero when any of these fails:

- the hold and the 20 mV delay land within 40 % of simulation at every point (the hold is the time for SN0 to droop to the simulated read threshold, run long enough to reach it)
- the sizer's figure at the point that it picked as worst bounds the simulation at every point within 40 % (hold at 3.0 V, delay)
- the hold of a write device whose gate is raised by 4.32 sigma, in a copy of the netlist, reaches 5 ms at 3.0 V
- the schematic delay is at most 0.8 us, the simulated offset sigma at most 10 mV, and every code target decodes within 2 LSB with its crossing anywhere in its step, with the simulated kick and the simulated lag of the 0.5 mV/us ramp

The report of the check on the committed sizing is `doc/sizing_verify.md` (2 jobs, 475 s, in `.ci/run` on a clean clone of commit b6fa577). Every barred figure landed within 28 % and every target was met. Holds came out 4 to 19 % long and 20 mV delays 16 to 28 % short. The comparator model overstates the ramp lag of the schematic by 29 to 72 % and the offset sigma by 19 to 22 %, and the kick model is 23 to 37 % larger than simulation, all on the safe side. The schematic's ramp lag (0.73 to 0.97 us at 27 C) is shorter than the extracted pixel's (1.30 to 1.53 us), because the extraction adds the wiring of STAGE1 and COMP.

`--only retention` runs the low-supply retention alone. The sign-off's faults check applies `tests/faults/least_leaky_corner.patch`, which makes the worst-case pick under a min limit take the greatest figure, and requires `rhips size --verify --only retention` to fail with it.

## The pixel

| Port | Kind | Shared along | Layer |
|---|---|---|---|
| VDD, VSS | supply | row and column | metal 2 column and metal 3 row |
| RST_B, RST, VREF, VBN, CCLK, RMRE, RRRE | input | row | metal 3 |
| D0 to D3 | input | column | metal 2 |
| RBL0 to RBL3, PRDY | output | column | metal 2 |

The inner nets PD, COMP, FIRED, WWL, SN0 to SN3 and SNR are labelled so that a testbench can probe them as `xdut.pd` and so on.

At the committed sizing the drawn pixel is 27.89 um by 30.5 um (850.64 um2) with an 11.57 um by 11.57 um photodiode, a fill factor of 15.7 % (the sign-off's `area` and `fill_factor` rows in `.ci/run` on a clean clone of commit b6fa577). The read lines RBL0 to RBL3 run between the photodiode's route and the memory, 1.88 um apart, with a 0.28 um metal-2 shield tied to VSS halfway between each pair, and the data bus and PRDY run on the far side of the memory. The periphery must therefore hold each read line at VDD through its precharge device from before RST_B rises until the memory readout, and turn the precharge back on only 30 ns after each RMRE pulse is fully low. A floating read line leaks down through the off select devices and pulls PD with it. The row lines run, from the bottom, WWL (the pixel's own track), RMRE, RST_B, RST, VSS, VBN, VREF and VDD, with CCLK and RRRE above them at the cycle register. VBN and VREF therefore lie between supply lines, and RST_B and RST, which move in opposite directions, lie side by side. With RST beside VBN, the falling RST coupled 2.2 fF into the high-impedance VBN, the tail current dipped while the reset device still held PD, and the dip was left on PD as a reset kick of -5.3 to -7.1 mV, against -0.3 to -1.0 mV for the schematic. In the present order the extracted kick lay within 0.03 mV of the schematic's at tt, ss and ff and -40, 27 and 85 C on commit e68f737, which reordered the lines. In the CI run of commit b6fa577 the code bench's kick at 27 C is -0.399, -0.442 and -0.354 mV at tt, ss and ff, and the sizer's check gives -0.388, -0.430 and -0.344 mV for the schematic. Grounded guards along the top edge (metal 1 and metal 3) and up the right edge (local interconnect, metal 1 and metal 2) keep RRRE, FIRED, COMP and PRDY off the photodiodes of the neighbouring pixels. Everything but the photodiode is covered by a light shield tied to VSS, so that light reaches no storage node. The shield is drawn as metal-5 stripes with metal-4 stripes over their gaps, overlapping by 0.3 um, which keeps each layer inside the kit's density window (45 % of the pixel each).

The comparator is a five-transistor first stage (the input pair, its PMOS mirror load and the tail on VBN) and a common-source second stage, whose driver pulls COMP up against a sink on VBN. The sink works through a switch whose gate is the pixel's WWL (the comparator's port ENABLE). WWL is high until the pixel fires and low after it, so the sink of a fired pixel carries no current while the stage-2 driver holds COMP high, and a fired pixel draws no more than the tail. That leaves the current row to the tail, which takes three fingers (10.92/2 at the committed sizing, about 128 nA from the benches' 50 nA reference) so that the first stage follows a slow ramp on PD with a lag of 1.2 to 1.5 us on the delay bench's 0.5 mV/us ramp. The switch is placed in the comparator's bottom row, right of the sink, with OUT rising from its drain to the driver's. WWL runs on along its own metal-3 track past the memory to a metal-2 drop between PRDY and COMP, and enters the switch's gate in local interconnect under the OUT column. In the extracted pixel of commit b6fa577 WWL couples 8.8 aF to PD, 3.8 aF to the first stage's output, 0.41 fF to VREF, 0.91 fF to COMP and 1.64 fF to PRDY (the sum of the extracted capacitors between the nets). The drop is placed beside PRDY because, on an earlier placement beside VREF, it coupled 1.36 fF into the threshold that every comparator shares.

Magic's own generators draw every transistor. The photodiode is painted as an `ndiode` junction with one contact, because the kit's diode generator covers the whole junction with contacts and local interconnect, which would block the light.

## Frame stimulus

`rhips stimulus` writes the PWL voltage sources of one frame as a SPICE include file, for an array of 2 to 16 rows and a frame of 1 to 4096 steps:

    rhips stimulus --rows 8 --steps 48 --out build/stimulus/frame.spice

Without options it writes 16 rows and 4096 steps to `build/stimulus/frame.spice`. The file is written under a temporary name and renamed only when it is complete, and a height or length out of range is refused with nothing written. Frame t = 0, where RST_B starts to rise, lies 2 us into the simulation, and the second comment line of the file gives the simulation time at which the readout ends.

| Node | Source | Waveform |
|---|---|---|
| RST_B, RST | `vrst_b`, `vrst` | RST_B low for 2 us before t = 0 and rising in 200 ns, RST its complement |
| D0 to D3 | `vd0` to `vd3` | low nibble of gray(n) during step n, changing at each whole microsecond |
| CCLK | `vcclk` | high during the last step of every whole cycle |
| RRRE_0 to RRRE_{H-1} | `vrrre_0` ... | one 200 ns pulse per R0 scan |
| PCH_B | `vpch` | gate of the PRDY precharge devices, low for the 300 ns before every RRRE pulse |
| RMRE_0 to RMRE_{H-1} | `vrmre_0` ... | one 200 ns pulse at the memory readout |
| HOLD_B | `vhold` | gate of the RBL precharge devices, low from the start of the simulation except from each RMRE pulse's start until 30 ns after it is fully low |

Every edge but the reset's takes 20 ns. For an array of H rows and a frame of N steps the reads start at these frame times:

| Read | Start of the enable pulse |
|---|---|
| R0 scan that records cycle c, every whole cycle but the last, row r | 16 (c + 1) us + 100 ns + r x 15 us / H |
| Scan of the last whole cycle, row r | N us + 100 ns + r x 15 us / H |
| Memory readout, row r | T_read + r us + 300 ns |
| End of the frame | T_read + H us |

T_read is the first whole microsecond after the last RRRE pulse of the scan of the last whole cycle is fully low. A full frame of 16 rows starts that scan at 4096.1 us and its readout at 4111 us, and ends at 4127 us. A line is judged at the end of its enable pulse and reads 1 when it is below VDD/2.

A frame has exactly one scan per whole cycle: the scan of the last whole cycle is moved to N us and no other scan follows it. R0 is written only by the CCLK pulse at the end of a whole cycle, so in a frame whose length is not a multiple of 16 steps a pixel that fires after the last whole cycle reads back as dark, and a frame shorter than 16 steps has no R0 scan.

`frame_schedule(rows, steps)` in `rhips/stimulus.py` returns the same times as data, so that a testbench places its measures at the times that the file uses. It holds each scan with the cycle that it records and the RRRE start of every row, the RMRE start of every row, and the end of the frame.

### Readout decoder

`rhips/frame.py` turns the column lines of a frame into codes. A testbench adds `frame.wrdata_lines(path, columns)` to its control block, which writes PRDY_c and RBL0_c to RBL3_c of every column with ngspice's `wrdata`, one time scale and the vector names. `decode_table(path, schedule, columns)` then interpolates each line at its sense times and decodes every pixel. `decode_frame(schedule, columns, senses)` does the same from a dict of node name to its voltages at the sense times (PRDY_c scan by scan with row 0 first, RBLb_c one per row).

| Field | Meaning |
|---|---|
| `row`, `column` | position of the pixel |
| `cycle` | cycle of the first scan at which PRDY_c reads 1, or None |
| `nibble` | RBL3_c to RBL0_c at the row's readout |
| `step` | gray_decode((gray8(cycle) << 4) \| nibble), or 4095 for a dark pixel |
| `dark` | true when no scan read 1 |

The decoder stops with an error on a missing file or node, a value that is not a finite number, a wrong count of voltages, and a table that runs backwards or does not cover every sense time. It never substitutes a value. The counter and decoder functions are in `rhips/gray.py`.

## Arrays

An array is H x W pixels inside a ring of dummy pixels, with a strap column at the left and right edges outside the ring. `make cells` builds the three arrays that the sign-off checks, and any size from 2 x 2 to 16 x 16 can be built on request:

| Cell | Pixels | Outline (um) |
|---|---|---|
| `pwm_tile4` | 4 x 4 | 182.54 x 183.00 |
| `pwm_array8` | 8 x 8 | 294.10 x 305.00 |
| `pwm_array16` | 16 x 16 | 517.22 x 549.00 |

    rhips cells --array 3x5              # this array in place of the three
    rhips array --rows 3 --cols 5        # one array from the cells already drawn

A size outside the range is refused with a one-line message and exit status 1. The tiler places the drawn `pwm_pixel`, `dummy_pixel` and `strap` views as subcells with Magic's `getcell` and writes a hierarchical GDS. Each array netlist in `build/spice/` holds every subcircuit that the array uses, and every instance is written out, never multiplied.

Every cell is placed unmirrored. The pixel carries its own well and substrate taps, so mirroring would share nothing, and identical orientation keeps the photodiode's coupling and the comparator's layout the same in every pixel. Row lines (metal 3) and column lines (metal 2) continue by abutment through the dummies and straps to the array's edges.

### Ports

Rows are numbered from 0 at the top and columns from 0 at the left. The port order is the netlist's and the drawn labels', and one function (`rhips.array.netlist.ports`) gives it to both.

| Port | Kind | Label |
|---|---|---|
| VDD, VSS, VREF, VBN | global | metal 2 of the left strap, top edge |
| RST_B_r, RST_r, CCLK_r, RMRE_r, RRRE_r | row r | metal 3, left edge |
| D0_c to D3_c, RBL0_c to RBL3_c, PRDY_c | column c | metal 2, top edge |

The ports come in this order: the four globals, then the five row ports of row 0, row 1 and so on, then the nine column ports of column 0, column 1 and so on.

### Dummy pixel

The dummy pixel is drawn by the pixel's own generator (`pixel_layout.build` with `dummy=True`). Every row and column line runs through it, so that the array's lines reach the array's edges, but no gate or read line of the dummy connects to them. Its gates are tied locally instead:

| Pixel port | Dummy net | Effect |
|---|---|---|
| RST_B | VSS | the reset device holds PD at VDD |
| RST | VDD | the fire latch stays cleared, so FIRED is low and WWL high, which keeps the comparator's stage-2 switch on |
| D0 to D3 | VSS | the storage nodes sit at 0 V through the open write devices |
| RMRE, RRRE | VSS | the select devices are off |
| CCLK | VDD | R0's storage node follows FIRED, which stays low |
| VREF, VBN | global lines | the comparator is biased and COMP is held low |
| RBL0 to RBL3, PRDY | open | the read lines stay off the columns |

Its subcircuit has only the ports VDD, VSS, VREF and VBN. The dummy draws the comparator's first-stage tail current and nothing else, 134.7 nA at tt and 27 C and 133.6 to 136.5 nA over tt, ss and ff at -40, 27 and 85 C (operating point of `build/spice/dummy_pixel.spice` of commit b6fa577 with the benches' 50 nA VBN reference, which `tests/test_array.py` repeats at tt against the tail's mirror ratio). The 68 dummies of a 16 x 16 array therefore draw about 9.2 uA from VDD. The row lines of the top and bottom dummy rows and the column lines of the left and right dummy columns connect to nothing and float.

### Straps

A strap is one pixel high and 7.6 um wide, and one is placed at each end of every row of the array, dummy rows included. It contains 2 um wide metal-2 VDD and VSS verticals and 0.3 um VREF and VBN verticals, each joined by via2 to its own row line in every row, and a p+ substrate tap to VSS under the VSS vertical. The row signal lines pass through it, and the light shield continues across it with a metal-4 spine over the VSS vertical.

The worst supply path runs from the middle pixel of the bottom row along its row line to a strap and up the strap to the array's top edge. `rhips cells` prints it for each array from the strap columns that the array places and from these values. With a strap column at each end the worst pixel is the middle one of the bottom row. With one strap column it is the far one, and `pwm_array16` would then see 78.6 ohm of row line, 113.8 ohm in all and a drop of 1.131 mV. A strap column that misses a row, or a strap away from the array's ends, is refused.

| Item | Value | Source |
|---|---|---|
| Metal 3 | 0.047 ohm/sq | `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, nominal extraction style |
| Metal 2 | 0.125 ohm/sq | the same file |
| Via2 | 3.41 ohm per cut | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` |
| Row line | 0.3 um of metal 3 | pixel |
| Strap vertical | 2 um of metal 2, four via2 cuts to each row | strap |

For `pwm_array16` the row line between the two straps is 18 cells of 27.89 um, 1673 squares or 78.7 ohm, so the middle pixel sees 39.3 ohm to either strap. The strap is 18 rows of 30.5 um, 274.5 squares or 34.3 ohm, and the via2 adds 0.85 ohm, which gives 74.5 ohm from the worst pixel to the edge on each rail. With 180 nA in every cell (dummies included), a row carries 3.24 uA and sags 32 uV in the middle, and each strap carries 29.2 uA and drops 0.50 mV at its foot, so the worst drop is 0.53 mV on VDD and the same on VSS. The figure ignores the pixels' own VDD and VSS column lines, which only lower it. `tests/test_supply.py` checks the calculation against this hand figure and against a resistor network solved node by node.

| Array | Worst path (ohm) | Worst drop (mV) |
|---|---|---|
| `pwm_tile4` | 25.4 | 0.023 |
| `pwm_array8` | 41.8 | 0.096 |
| `pwm_array16` | 74.5 | 0.534 |

### Read-line load

`make lines` extracts the three arrays with `signoff extract` and prints the wiring capacitance of the read lines of one column (`python3 -m rhips.measure.lines`). Each figure is the sum of the extracted capacitors on the line, coupling counted in full. The select devices' drain junctions are part of the device models and are not in it. Per row is the total over H, so it includes the line's length in the two dummy rows.

| Line | `pwm_tile4` total (fF) | `pwm_array8` total (fF) | `pwm_array16` total (fF) | `pwm_array16` per row (fF) | of which to the other read lines of the column in `pwm_array16` (fF) |
|---|---|---|---|---|---|
| RBL0 | 31.9 | 53.6 | 97.0 | 6.06 | 2.16 |
| RBL1 | 39.2 | 65.9 | 119.5 | 7.47 | 2.48 |
| RBL2 | 39.6 | 66.8 | 121.2 | 7.57 | 2.94 |
| RBL3 | 32.8 | 55.7 | 101.3 | 6.33 | 2.40 |
| PRDY | 38.6 | 65.0 | 118.0 | 7.37 | 0 |

These figures were printed by `make lines` on the layout of commit b6fa577. A 16-row column loads each read line with 97 to 121 fF of wiring, and the sizer holds the largest, 121.2 fF, for its read threshold. Most of it goes to the grounded shields. No read line of one column couples to a read line of the next by as much as 0.01 fF. PRDY carries 19 fF more than it did before the stage-2 switch was drawn, 1.64 fF a row from the WWL drop beside it, which moves only when a pixel fires or is reset.

Because the precharge is off during RMRE, a read line whose cell holds a 0 floats while its neighbours discharge. Before the shields were drawn, adjacent read lines ran 0.3 um apart and coupled 46.8 to 47.0 fF to each other in a 16-row column, so a floating 0 line fell by about 1.3 V when one neighbour discharged and past the VDD/2 sense threshold when both did. The pattern bench shows both layouts (see "Pattern"). The shields were chosen over a column keeper and over a wider spacing alone, because they end the coupling at its cause without loading the discharge of a stored 1 and without changing the read timing. At the sizing before them they widened the pixel by 1.32 um (27.94 against 26.62 um, 852.2 against 811.9 um2) and lowered the fill factor from 16.6 % to 15.8 %. The sizer, rerun on the new floorplan, then chose a larger photodiode and comparator pair (28.13 um and 16.3 %), and the three-finger tail later brought the pixel to 27.89 um and 15.7 %. The total capacitance of each line rose by 2 fF at most, since the shields took over what the neighbouring lines had held.

PRDY runs 0.3 um from D3 and couples 46.9 fF to it in a 16-row column. A D3 edge while PRDY floats at a 0 would pull it down by about 1.3 V, to within 0.35 V of the sense threshold. D3 changes only in step 8 of each cycle, and no RRRE pulse of the frame stimulus covers a step-8 edge for any array height from 2 to 16 rows, so no read sees it. It is listed in `signoff/pending` as `rhips:case:prdy_data_coupling` until PRDY is moved or shielded.

The tile benches load every line of `pwm_tile4` with the rest of a 16-row column, in `benches/tile4_column_load.spice`. It is written by `python3 -m rhips.measure.lines build/extracted/pwm_array16.spice --column-load benches/tile4_column_load.spice` from column 8 of the extracted `pwm_array16`, and its header names the commit of the layout. Every capacitor on a line of that column is kept between the same two lines, or between the line and the same supply, and scaled by 12/18, the cell heights that the tile's own extraction lacks. The capacitance to any other net (the row lines and VREF, which hold still during a read) goes to VSS. The off select devices of the twelve missing rows are repeated on each line with their inner node at VSS. `tests/test_lines.py` checks the include against a hand sum of a hand-written 3 x 2 extraction and checks that the committed include holds 12/18 of the 121.15 fF that `make lines` printed for RBL2.

### Sign-off

`signoff/pwm_pixel.toml` lists `pwm_pixel` and the three arrays, which are finished tiles with the kit's density rules. Each array passes Magic's full rules and the KLayout deck, matches its schematic in LVS with ports and sizes, and is extracted. The density deck bounds each metal from above only, so no fill is needed. The times below were measured with each check of each array in a run of its own, held to two cores by `taskset -c 0,1`, on the build of commit 1dc722b on an 8-core machine of the project's kind on 2026-12-22.

| Cell | Devices | drc (s) | lvs (s) | pex (s) |
|---|---|---|---|---|
| `pwm_tile4` | 1404 | 10.5 | 7.1 | 7.2 |
| `pwm_array8` | 3900 | 19.4 | 26.8 | 25.5 |
| `pwm_array16` | 12636 | 88.9 | 130.6 | 118.1 |

In one run, `signoff run signoff/pwm_pixel.toml --only drc,lvs,pex` on the same build and cores took 198 s for all four cells, because lvs and pex share one extraction. `make lines` took a further 120 s to extract the three arrays, and `make cells` built every cell in 8 s. The device counts above are those of commit 1dc722b. In the sign-off's runs in `.ci/run` on a clean clone of commit b6fa577, LVS matched 38 devices in `pwm_pixel`, 1368 in `pwm_tile4`, 3800 in `pwm_array8` and 12312 in `pwm_array16`, with the stage-2 switch (see "Run times" for that run's times).


### LEF

`make cells` writes the LEF of `pwm_pixel`, `pwm_tile4`, `pwm_array8` and `pwm_array16` to `build/lef/`, and the sign-off's `lef` check judges each against its GDS (`lef` in `signoff/pwm_pixel.toml`). Each is a CLASS BLOCK macro whose SIZE is the drawn outline. Every port of the port list is a PIN, in port order, that covers exactly its label's area on the label's metal. All other metal of the cell, the rest of each pin's own net included, is OBS. The dummy pixel and the strap get no LEF, because only the tiler places them.

| Port | DIRECTION | USE |
|---|---|---|
| VDD | INOUT | POWER |
| VSS | INOUT | GROUND |
| VREF, VBN | INPUT | ANALOG |
| RST_B, RST, CCLK, RMRE, RRRE, D0 to D3 | INPUT | SIGNAL |
| RBL0 to RBL3, PRDY | OUTPUT | SIGNAL |

An array port takes the row of the pixel port that it continues. The read lines and PRDY are given as outputs, although the pixel only pulls them down against the column's precharge. Magic writes the LEF with `lef write -pinonly` in the same run that draws the cell, from the port labels that the generator numbers in port order, so the LEF is never read back from a GDS. Before that run, rhips refuses a cell in which a port has no label, a port is labelled twice, or a label is on a net that is neither a port nor a probe. After it, rhips reads the LEF and refuses it unless its size, pins, layers, directions and uses agree with the drawing (`rhips/lef.py`, `tests/test_lef.py`). The OBS lists every drawn rectangle, so the LEF of `pwm_array16` is about 6.8 MB.

Two weaknesses are listed in `signoff/pending`. The VSS pin of `pwm_pixel` is only 0.2 by 0.07 um, because Magic attaches the label to the top guard's via2 below it, and the OBS leaves the metal above each photodiode open to a router (`rhips:case:lef_pins`).


### Verilog models

`verilog/pwm_pixel.v` and `verilog/pwm_array.v` are behavioural models of the pixel and of an array, for the digital simulation of the periphery. The pixel has the netlist's ports in the netlist's order and one more input, COMP, which stands for the comparator's output, because PD, the photocurrent and the comparator are analog. RST clears the fire latch and COMP sets it, and WWL is the complement of FIRED. The storage nodes SN0 to SN3 follow D0 to D3 while WWL is high, and R0 follows FIRED while CCLK is high. A selected row pulls a read line low for a stored 1 and otherwise releases it (z), so the lines must be precharged as in the benches. A line that is low reads 1.

| Port | Direction | Model |
|---|---|---|
| VDD, VSS, VREF, VBN | inout | no function |
| RST_B | input | no function (it drives only the reset device on PD) |
| RST | input | clears the fire latch while high |
| D0 to D3 | input | stored while WWL is high |
| CCLK | input | writes FIRED into R0 while high |
| RMRE, RRRE | input | select the memory and R0 onto their lines |
| RBL0 to RBL3, PRDY | output | 0 for a stored 1 while selected, z otherwise |
| COMP | input | the comparator's output |

`pwm_array` takes the parameters ROWS and COLUMNS and the port names of the tiler. Verilog has no port names per index, so each group is a vector named after the tiler's net (RST_B[3] is RST_B_3 and RBL0[12] is RBL0_12), and COMP has one bit per pixel, at row x COLUMNS + column. The dummy ring and the straps are not modelled.

`make verilog-test` (`python3 -m rhips.verilog`, in Icarus) first runs the pixel's own testbench. It then plays the frame stimulus that `rhips stimulus` writes, taken at VDD/2, through a 16 x 16 array for 16 frames, firing every one of the 4096 steps once at 0.1 to 0.9 us into its step. Each word is read back through the precharged lines, decoded with `rhips/frame.py` and compared with the code model of `rhips/gray.py`, and a mismatch prints the step, the expected and the read word. Last, it replays four pixels of the pattern bench on the extracted `pwm_tile4` at tt at their WWL falls (`tests/fixtures/pattern_tt_words.txt`, taken from a `signoff sim` of the pattern bench on commit 193c658) and expects the words that the transistor tile read. `tests/test_verilog.py` runs the same checks in CI, in about 12 s, with a deliberate fault (`tests/faults/verilog_one_word.patch`) that makes a pixel storing 0110 also pull RBL0 low, which must make the comparison fail (16 mismatches in one frame of 256 steps). The model has no analog effects: a WWL fall within 30 ns of a bus edge stores the word on the bus at that instant, where the transistor bench accepts either neighbouring word, and the PRDY to D3 coupling, weak writes and retention are left out.

## Benches

The benches are ngspice decks under `benches/`. The sign-off runs them on the extracted pixel at every corner and temperature that a row names, and `rhips bench` runs them by hand:

    rhips bench retention --corner ff --temp 85 --show hold_ms,hold0_ms
    rhips bench current --corner tt --set window=4098u --set static_from=4082u

Each deck gives defaults for its parameters (`vdd`, `vref`, the bias current) and its switches (`.csparam`), and a later definition wins, so the sign-off's corner and `--set` override them. Every deck feeds VBN from the bench's own 50 nA reference into a diode-connected 4.2/2 device, never from the sizing file, and prints its run time as `Total elapsed time`.

### Retention

`benches/retention.sp` holds two pixels, one storing a 1 and one a 0, each fired by a 0.3 pC flash 2 us after reset. A first run finds the moment that WWL falls. Each pixel's data bus then reaches its weak level exactly 1 us before that moment and returns 50 ns after it (0000 to 1111 to 0000 for the 1, the reverse for the 0), so every bit gets the weakest write that a stable bit can get. Each hold time is then a run of its own, with one read of the word at that hold: a read lifts the storage node by a few hundred millivolts, so a read in the same run would flatter every later one. A word reads 1 when all four read lines are below VDD/2 at the end of the 200 ns RMRE pulse.

| Figure | Meaning |
|---|---|
| `hold_ms`, `hold0_ms` | longest hold up to which every read of the 1 (or the 0) returned it |
| `grid_stop_ms` | last hold time of the grid, 8 ms in the sign-off |
| `sn_one_T`, `sn_zero_T` | SN0 10 ns before the read at T us |
| `read_one_T`, `read_zero_T` | 1 where the read at T us returned the stored value |
| `wwl_slip_ns` | largest shift of the WWL fall between the first run and the hold runs; more than 10 ns is an error |

The deck sets `gmin` and `abstol` to 1e-18 and drives every input through 1 kOhm, because an ideal source on a bare gate stopped a run on a timestep too small at that `abstol`. A pulse source with 140 pulses places a breakpoint every 10 ns through the write, so that every run takes the same steps there whatever its length. Without it the WWL fall moved by up to 110 ns between a 5 ns and a 2 us largest step. The sign-off's grid is 0.5, 1, 2, 3, 4, 5, 6 and 8 ms, and `full_grid=1` adds 10, 13, 16 and 20 ms.

In the sign-off's runs in `.ci/run` on a clean clone of commit b6fa577, every read of the 8 ms grid returned the stored value at tt, ss and ff, at 27 C and 3.3 V, at 85 C and at 3.0 V, except the 1 at ff and 85 C, which read 1 at 6 ms and 0 at 8 ms. `retention_lit` and `retention_mismatch` held both values to 8 ms, the lit 1 with SN0 at 0.71 to 0.76 V before the last read.

The full grid ran once outside CI, as `make retention-full` on commit 6699972 (about 50 to 60 s per point on two cores), and it has not been rerun. The sizings of commits 7bd8c4a and ab5156c kept the gain cell's devices, but the layout around them has been redrawn (the read-line shields and the new floorplan), so the table below is an older result. A hold of 20 ms means that every read of the grid returned the stored value.

| Point | tt hold, hold0 (ms) | ss hold, hold0 (ms) | ff hold, hold0 (ms) |
|---|---|---|---|
| 27 C, 3.3 V | 20, 20 | 20, 20 | 20, 20 |
| 85 C, 3.3 V | 13, 20 | 20, 20 | 6, 20 |
| 27 C, 3.0 V | 20, 20 | 20, 20 | 20, 20 |
| 27 C, 0.5 pA on every storage node | 10, 20 | 8, 20 | 10, 20 |

At 85 C and ff a stored 1 falls at about 0.26 V/ms (SN0 at 1.81 V after 1 ms and 0.53 V after 6 ms in this CI run), so it is lost between 6 and 8 ms, after the 5 ms that the stretch row asks for. A read lifts the storage node before the line is sensed, so a stored 1 still reads 1 from about 0.5 V at tt and 27 C (an older result, recorded with the full grid), below the 0.75 V threshold of a node held by a source.

`benches/retention_lit.sp` is the same deck with 0.5 pA drawn from each of the ten storage nodes, for the project's row `retention_lit`. The command bench `retention_mismatch` (`python3 -m rhips.measure.retention_mismatch`) finds bit 0's write device in the extracted netlist, raises its gate by 4.32 times the mismatch coefficient of `tables/mismatch.csv` over the square root of its area (39.4 mV for 0.42/2.73), and runs the retention deck on that copy at ff and 27 C, for the project's row `retention_mismatch`.

`rhips size --verify` and `rhips models --check` time the droop with the same deck. Their runs leave the reads out (`reads=0`) and make one long run (`droop_stop`) that times SN0 reaching the simulated read threshold (`droop_level`), printed as `droop_ms` and `droop0_ms`.

### Comparator delay

`benches/delay.sp` holds eight pixels out of reset with quiet inputs, each with its own VBN reference so that one firing never kicks another's bias. RST is held high so that every fire latch stays cleared, because the latch can settle either way at the operating point and a set latch switches stage 2's sink off. Seven see PD step in 1 ns from 100 mV above VREF to VREF minus 2, 5, 10, 20, 50, 100 and 200 mV, and the delay runs from the step to COMP crossing VDD/2. The eighth sees PD fall through VREF at 0.5 mV/us, and its lag is the time from PD crossing VREF to COMP crossing VDD/2, which is the comparator's share of the code error at a 4 ms crossing. An overdrive whose COMP never crosses within the 71 us run is reported in words, never given a made-up delay.

| Figure | Meaning |
|---|---|
| `delay_us` | delay at 20 mV, judged by the row `delay` |
| `delay_2mv_us` to `delay_200mv_us` | the delay curve |
| `ramp_lag_us` | lag on the 0.5 mV/us ramp |

`rhips size --verify` and `rhips models --check` run the same deck on the schematic, and `make models-check` also runs it on the extracted pixel beside the model given the extracted wiring. On the extracted pixel the delay at 20 mV is 0.30 to 0.40 us over tt, ss and ff at -40, 27 and 85 C (worst at ss and 85 C), and the ramp lag 1.22 to 1.53 us. At tt and 27 C they are 0.36 and 1.43 us. These come from the sign-off's delay runs in `.ci/run` on a clean clone of commit b6fa577. Before the tail was widened they were 0.43 to 0.58 us and 2.25 to 2.77 us (commit 38bd25e).

The planted fault `tests/faults/tail_tenfold.patch` divides the tail's W/L by ten in the sizing file (10.92/2.00 to 1.09/2.00, inside the model's bins) and the sign-off's faults check rebuilds the cells with it. The bench's 4.2/2 reference is a constant of the deck, so the tail then mirrors about 13 nA, and the delay at 20 mV becomes microseconds long, which fails the row on a measured figure. In the faults check of the same CI run it was 2.38 to 3.87 us over the nine corner and temperature points.

### Comparator offset

`benches/offset.sp` holds one pixel out of reset, with its bus low, its reads off and RST high, so that its fire latch stays cleared and stage 2's sink stays on for the rising sweep, and drives PD from a source at `xdut.pd`. PD starts 40 mV above VREF, falls at 0.1 mV/us to 40 mV below it and rises back at the same rate, 1.6 ms in all. A trip point is the level of PD at which COMP crosses VDD/2, and the offset is the mean of the falling and the rising trip minus VREF. The comparator's lag moves the two trips apart by about the same amount, so it appears in the hysteresis and cancels in the offset.

| Figure | Meaning |
|---|---|
| `offset_mv` | mean of the two trip points minus VREF |
| `hysteresis_mv` | rising trip minus falling trip |
| `trip_down_v`, `trip_up_v` | PD at which COMP crosses VDD/2 while PD falls and while it rises |

The deck sets `mc_mm_switch=1`, which signoff takes as a request for the kit's mismatch models, and sets no seed. The locked row `offset` runs it once for each of 30 seeds at tt, which is where signoff runs a row with samples, and judges the sigma of `offset_mv`. The project's row `offset_corners` runs the same 30 samples at ss and ff. A sample that trips outside the sweep prints no offset, and its run fails. Run by hand, the deck draws a new sample each time, and a run that sets the parameter `mc_mm_switch` to 0 after the deck (`bench.run_deck(..., params={"mc_mm_switch": 0})`) gives the nominal pixel. A sample keeps its seed and the netlist keeps its device order, so a sample draws the same mismatch at every corner.

| Corner | Sigma of 30 samples (mV) | Mean (mV) | Hysteresis, mean and greatest (mV) |
|---|---|---|---|
| tt | 5.78 | +0.63 | 0.69, 0.76 |
| ss | 5.78 | +0.60 | 0.68, 0.75 |
| ff | 5.79 | +0.66 | 0.68, 0.76 |

These come from the sign-off's offset runs in `.ci/run` on a clean clone of commit b6fa577, tt from the locked row `offset` and ss and ff from the project's row `offset_corners`. The sizer's model gives 7.62 mV at its worst point (ff) at the same sizing, about 30 % above the bench. The following were measured on the sizing before commit 7bd8c4a (pair 5.96/2.02, sigma 5.50 mV at tt): against a sweep at 0.05 mV/us, the same 30 samples at tt moved by +0.004 to +0.017 mV at 0.1 mV/us, and by +0.019 to +0.069 mV at 0.2 mV/us, the rate of the sizer's check. A sigma of 30 samples scatters widely. The sizer's check gave 4.77 mV with seed 1 and 8.16, 5.81 and 7.32 mV with seeds 2 to 4. With 200 samples, the bench gave 6.44 mV on the extracted pixel and 6.45 mV on the schematic, so the layout adds no measurable mismatch. In the sign-off's runs of commit 38bd25e one run took 1.4 to 2.6 s, and the 30 samples at tt took 58 s of ngspice time in all.

The sizer's check keeps its own deck of 30 pixels in one run (`rhips/reference.py`), because 30 runs of one pixel at each of three corners would add about 90 ngspice starts to `rhips size --verify`.

### Code error

The command bench `code` (`python3 -m rhips.measure.code`) first runs `benches/pd_node.sp` on the extracted pixel and takes the charge Q from VDD to VREF and the dark current at mid-swing, and runs `benches/dark_pixel.sp` for 4 us to print the reset kick. It then sets nine targets and prints them with their photocurrents before any run starts. Eight targets are spread logarithmically from step 2 to step 3999, each crossing ideally in the middle of its step, with the photocurrent I = Q / t - I_dark. A negative photocurrent fails the bench. The ninth, at step 4085, has the bus at 1111 (the low nibble of gray(4085)), and a fired pixel's R0 read path (select and read devices with the storage node at VDD) pulls PRDY low in the scan slot of row 5 of a 16-row column, 0.7 us before the crossing.

Each target is a run of its own of `benches/code.sp`, which holds the pixel in row 0 of a two-row frame that `rhips stimulus` writes, with its R0 scans, precharge and readout. A run's frame ends at the end of the cycle after the one that holds its target, so its last R0 scan and its readout follow 16 steps later, and the bench says so in what it prints. A target late in its cycle fires in the next one after the comparator's lag, and a run that ended with the target's own cycle read it back as dark. The word is decoded from the read lines with `rhips/frame.py` and the code model of `rhips/gray.py`. A pixel that did not fire within its run reads back dark, which decodes to step 4095, so a slow comparator fails the row on a decoded error.

The light is a current source on PD that turns off as WWL falls, or as PD reaches 0.6 V below VREF, whichever comes first. The word is frozen once WWL falls, so the light after it changes nothing that is read, and a comparator too slow to fire by then still sees 0.6 V of overdrive and fires later. A light left on drove PD below ground and stopped runs on a timestep too small.

The deck sets `reltol` to 1e-4, `chgtol` to 1e-15 and `gmin` to 1e-18, with a largest step of 50 ns and a breakpoint every 5 ns across the RST_B edge. With `chgtol` at its default of 1e-14 the WWL fall of the step-1350 target moved by 0.25 us against 1e-16, and at 1e-15 by 23 ns, while the run took a third less time than at 1e-16.

| Figure | Meaning |
|---|---|
| `error_lsb` | largest distance of a decoded step from its target, judged by the row `code`; the target's ideal crossing counts the pixel's own dark current, t = Q / (I + I_dark) (Equation 3.9 of the thesis) |
| `error_nodark_lsb` | the same against the step at which the light alone would cross, t = Q / I, which the row does not judge |
| `kick_mv` | PD minus VDD of a dark pixel 1.2 us after RST_B starts to rise |
| `lag_us` | the longest time from PD crossing VREF to the WWL fall, over the targets; printed only when WWL fell in every run |
| a line per target | the crossing of VREF and the WWL fall in frame time, the time between them, the R0 cycle and nibble read, the decoded step and its error |

The errors below come from the sign-off's code runs in `.ci/run` on a clean clone of commit b6fa577, on two cores. The row is met at every corner at 1 LSB, one step inside its limit. Every fire lies 0.1 to 1.2 us after its ideal crossing (`doc/code_check.md` lists each).

| Corner | step 2 | step 6 | step 18 | step 52 | step 154 | step 456 | step 1350 | step 3999 | step 4085 | `error_lsb` | kick (mV) | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | +0 | +0 | +0 | +1 | +1 | +1 | +1 | +0 | +1 | 1 | -0.399 | 265 |
| ss 27 C | +0 | +0 | +1 | +1 | +1 | +1 | +1 | +0 | +1 | 1 | -0.442 | 260 |
| ff 27 C | +0 | +0 | +0 | +1 | +1 | +1 | +1 | +0 | +1 | 1 | -0.354 | 262 |

Against the light alone (t = Q / I) the row is not met at 27 C: `error_nodark_lsb` is 19, 17 and 22 LSB at tt, ss and ff in the same run, because the dark current of about 0.28 pA, which that reading leaves out, brings PD to VREF about 0.5 % early at the 4 ms target, and the error grows with the square of the crossing time.

The step-3999 target's PD still crosses VREF 0.5 to 0.7 us before its ideal crossing (3998.937 us at tt), because the reset kick leaves PD about 0.4 mV below VDD, which is 0.5 mV/us of a 4 ms ramp. The bench's charge no longer adds to it (see "Dark crossing").

#### Crossings late in the step

The word is the count at the WWL fall, so a light whose ideal crossing lies a fraction f into its step decodes floor(f + d) steps late, d being the time from the ideal crossing to the fall in steps. The code row holds for a crossing anywhere in its step only while -2 <= d < 2. The project bench `code_late` runs the same command on the step-1350 and step-3999 targets with their ideal crossings 0.9 us into their steps (`--steps 1350,3999 --into-step 0.9`). The project row `code_late` judges its `error_lsb` against the code row's 2 LSB, and `code_late_lag` its `lag_us` against 2 us.

| Corner | step 1350 crossing, fall (us) | step 3999 crossing, fall (us) | `error_lsb` | `lag_us` |
|---|---|---|---|---|
| tt 27 C | 1350.819, 1352.022 | 3999.314, 4000.173 | 2 | 1.203 |
| ss 27 C | 1350.782, 1352.024 | 3999.185, 4000.301 | 2 | 1.242 |
| ff 27 C | 1350.861, 1351.945 | 3999.379, 4000.120 | 1 | 1.084 |

These come from the same CI run. The fall of the step-1350 target lies 1.05 to 1.12 us after its ideal crossing, so a crossing up to the very end of its step decodes +2. Before the comparator's tail was widened and its stage-2 sink switched by WWL, the first stage followed the slow ramps 2.0 to 2.3 us late, and `code_late_lag` was 2.207, 2.318 and 2.025 us at tt, ss and ff (`signoff sim signoff/pwm_pixel.toml code_late` on commit 3e1e73a), while `code_late` still met 2 LSB, because the reset kick moved each crossing 0.1 to 0.5 us early. The array's shared VBN lengthens the lag (see "Open cases of the comparator").

On an older tree (the working tree of commit b008e4e with this bench, before the light's PD floor was added, which does not act at that target), the step-4085 target was compared once with a run at half the largest step (25 ns) at tt and 27 C: PD crossed VREF at 4082.805 against 4082.876 us, WWL fell at 4085.177 against 4085.214 us, and both decoded step 4085. On commit 38bd25e at tt, a run of the step-3999 target with a largest step of 25 ns crossed VREF 73 ns earlier than with the bench's 50 ns (3998.561 against 3998.634 us) and WWL fell at 4000.598 against 4000.671 us, and both decoded step 4000. Runs with a largest step of 15 ns or less stop at the fire on a timestep too small.

`make code-report` (`python3 -m rhips.measure.code_report`) writes `doc/code_check.md` (the committed one from the same CI run), the code-error model's prediction beside the bench for every target and corner. The two agree within 1 LSB at every target and corner.

#### Open cases of the comparator

Every bench gives its pixel a 50 nA VBN reference of its own. In an array all pixels share VBN, and the design review of the change (`doc/design_review.rst`, LC1 and LC2) found two cases that no bench of the sign-off shows. In a 16 x 16 array on one 50 nA reference, the reset of a bright scene's fired pixels lifts VBN by about 60 mV, and a dim pixel at 1350.5 us decoded +16 LSB (+3 before the change). On a VBN shared with a dark array, a step-3999 target fired 2.01 to 2.19 us after its ideal crossing, where a lone bench pixel speeds its own fire through its private VBN. Both stand in `signoff/pending` until the periphery's VBN driver is specified and a bench on the array's VBN judges them.

The tail fault is planted against this row as well (`tail_tenfold_code`). The nine targets at three corners cost about 13 minutes of core time in the faults check, so the fault is caught by `tests/test_code_bench.py::test_short_targets_meet_the_row`, which runs the code command on the steps 2 and 154 at tt on the faulted copy's extracted pixel and fails when `error_lsb` exceeds the row's 2 LSB. On the faulted copy of commit b6fa577 the steps 2, 6, 18, 52, 154 and 456 decoded +1, +1, +2, +2, +3 and +5 at tt (a run of `python3 -m rhips.measure.code` on its extracted pixel), so step 154 is the shortest target that the fault breaks.

### Pattern

The command bench `pattern` (`python3 -m rhips.measure.pattern`, deck `benches/pattern.sp`) runs the extracted `pwm_tile4` through a frame of 32 steps that `rhips stimulus` writes for four rows, with an R0 scan after each of the two cycles and the memory readout after the second. Every read line and PRDY has its own precharge device (a 1/0.5 thick-oxide PMOS, on HOLD_B for the memory lines and PCH_B for PRDY) and the rest of a 16-row column from `benches/tile4_column_load.spice` (see "Read-line load"). All four columns share one data bus, RST_B, RST and CCLK, as in an array.

Each pixel gets a light of 1 uA that starts 100 ns into its step and ends as its WWL falls or as PD reaches 0.6 V below VREF, as in the code bench. It fires the pixel about 0.5 us into the step at every corner, away from the step's edges. The steps are placed so that the stored words cover all 16 nibbles over both cycles. Steps 15 and 16 share the nibble 1000, so only step 15 is used, and the 15 to 16 boundary is left to the array bench.

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 0 | 15 (1000) | 19 (1010) | 3 (0010) | 21 (1111) |
| 1 | 31 (0000) | 13 (1011) | 27 (0110) | 8 (1100) |
| 2 | 5 (0111) | 17 (1001) | 6 (0101) | 29 (0011) |
| 3 | 24 (0100) | 1 (0001) | 22 (1101) | 11 (1110) |

Each column draws its lines RBL3, RBL2, RBL1, RBL0 from its left edge, so the nibbles read left to right in the order of the tracks. In the readout of row 2, RBL1 of column 2 (0101) holds a 0 between two lines that discharge, and so do RBL2 of column 1 in rows 0 (1010) and 1 (1011) and RBL1 of column 2 in row 3 (1101). RBL3 of column 2 holds a 0 between RBL2 of its own column and RBL0 of column 1 in rows 1 and 2, the case across the column boundary.

For each pixel the bench takes the time at which its WWL fell through VDD/2, and the counter word at that time is the expected word. A fall within 30 ns of a change of the word accepts either neighbouring word. A change lasts its 20 ns edge, so a fall from 30 ns before a step's boundary to 50 ns after it accepts both steps, and the fall of CCLK at a cycle's end is such a boundary too. A bit is an error when the read-back nibble bit or the cycle differs from the word. A pixel whose WWL never fell counts all five bits. For every read in which a line holds a 0 (a nibble bit of 0 in the readout, or a pixel that had not fired by the scanned cycle on PRDY), the bench takes the lowest voltage of the line from the start of the enable pulse to its end, where the line is sensed.

| Figure | Meaning |
|---|---|
| `errors` | bits that read back differently from the word at the WWL fall, judged by the row `pattern` (at most 0) |
| `zero_line_min_v` | the lowest voltage that a line holding a 0 reached before its sense point |
| a line per pixel | its placed step, WWL fall in frame time, the expected word or words, the word read and its errors |

The run takes steps of at most 100 ns, with a breakpoint every 10 ns from 40 ns before each light to 700 ns after it and across every read. The bench fails when the words that the pixels stored do not cover all 16 nibbles in two cycles, so a light that fires a pixel in the wrong step cannot pass it.

The bench was run with `signoff sim` at tt, ss and ff on the layout before the read-line shields (a working tree of commit 3840df3 with the pattern bench and its column load, drawn from that layout's own `pwm_array16`). The rows with the shields come from the sign-off's pattern runs in `.ci/run` on a clean clone of commit b6fa577. Before the shields, six bits read 1 where a 0 was stored, at every corner: the 0 of 1010, 1011, 0101 and 1101 that lay between two lines that discharged, and both middle 0s of 1001, which fell together. With the shields no bit is wrong.

| Layout | Corner | `errors` | `zero_line_min_v` (V) | Lowest 0 line | Run (s) |
|---|---|---|---|---|---|
| before the shields | tt | 6 | 0.769 | RBL1 of column 2, readout of row 3 | 297 |
| before the shields | ss | 6 | 0.776 | RBL1 of column 2, readout of row 3 | 286 |
| before the shields | ff | 6 | 0.763 | RBL1 of column 2, readout of row 3 | 300 |
| with the shields | tt | 0 | 3.215 | RBL3 of column 0, readout of row 2 | 256 |
| with the shields | ss | 0 | 3.214 | RBL3 of column 0, readout of row 2 | 236 |
| with the shields | ff | 0 | 3.199 | RBL0 of column 0, readout of row 0 | 221 |

With the shields the lowest 0 line stays 1.55 V above the sense threshold. It loses 85 to 100 mV, about three times the 28 mV that one fully discharged neighbour couples into a floating line (see "Hand checks"), and the rest of the loss was not traced.

### Array

The command bench `array` (`python3 -m rhips.measure.array`, deck `benches/array.sp`, which `python3 -m rhips.measure.array --deck --size 8` writes and `tests/test_array_bench.py` compares with the committed file) runs the extracted `pwm_array8`, with its dummy ring and straps, through a frame of 48 steps that `rhips stimulus` writes for eight rows, with an R0 scan after each of the three cycles and the readout of every row after the last. Every column line has its precharge device and the rest of a 16-row column from `benches/array8_column_load.spice`, which `python3 -m rhips.measure.lines build/extracted/pwm_array16.spice --column-load benches/array8_column_load.spice --rows 8 --columns 8` writes (8/18 of the extracted column). The four corner pixels are lit and the other 60 stay dark.

| Pixel | Target step | Side of the boundary |
|---|---|---|
| 0,0 | 15 | last step of cycle 0 |
| 7,7 | 16 | first step of cycle 1 |
| 0,7 | 31 | last step of cycle 1 |
| 7,0 | 32 | first step of cycle 2 |

The bench first measures the corner pixels' photodiode nodes inside the array. One swept source holds the four corner PDs, through followers and sense sources, on a 0.1 V grid from VDD to VREF, with the other pixels of rows 0 and 7 held dark, their fire latches clear and the other rows in reset, and a 1 kHz small-signal run at each point gives C(V). Every point costs an operating point of the whole array, so the grid is coarser than the lone pixel's 5 mV, and its last interval overstates the charge by a few tenths of a percent at the comparator's capacitance peak, less than 0.1 us of a 33 us crossing. The charge of a corner pixel in the array is 262.3 fC at tt on that grid, against 257.4 fC for the lone extracted pixel on its 5 mV grid. Each light is I = Q / t - I_dark as in the code bench, but with the ideal crossing 0.15 us into its step in place of the middle. The comparator fires 0.44 to 0.63 us after the crossing, so each fire lands in its target step and the targets at steps 15 and 31 store their word before the cycle boundary. With crossings in the middle of the steps every corner pixel fired 57 to 194 ns into the next step, so no pixel stored a word before a boundary.

The frame is judged as in the code bench: `error_lsb` is the largest distance of a corner pixel's decoded step from its target. A dark pixel counts in `false_fires` when any of its R0 reads is 1. Its nibble is not used, because a pixel that never fires keeps WWL high and its memory follows the bus to the end of the frame (1000, the nibble of step 47).

The frame takes steps of at most 200 ns, with a breakpoint every 20 ns from 200 ns before each ideal crossing to 1.5 us after it, and runs with KLU. Against breakpoints every 10 ns across every fire and read with 100 ns steps, these settings decoded every pixel alike and moved each WWL fall by at most 4 ns at tt and 2 ns at ss (runs with the crossings in the middle of their steps, on the working tree of this change).

| Corner | Crossings (us) | WWL falls (us) | Decoded steps | `error_lsb` | `false_fires` | `pd_dip_mv` | Frame (s) | Bench (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.284, 16.283, 31.268, 32.269 | 15.637, 16.652, 31.747, 32.757 | 15, 16, 31, 32 | 0 | 0 | 0.0376 | 329 | 499 |
| ss | 15.280, 16.279, 31.262, 32.262 | 15.646, 16.656, 31.756, 32.764 | 15, 16, 31, 32 | 0 | 0 | 0.0329 | 343 | 540 |
| ff | 15.286, 16.285, 31.274, 32.275 | 15.633, 16.636, 31.737, 32.742 | 15, 16, 31, 32 | 0 | 0 | 0.0433 | 338 | 544 |

These come from the sign-off's array runs in `.ci/run` on a clean clone of commit b6fa577, each on one core (two ran at once). Frame is the bench's `sim_s`, the frame's transient, and Bench its `run_s`, which adds the photodiode deck and the reading of the tables (170 to 206 s). No dark pixel's WWL fell, every dark pixel read back 1000, and `decoded_off_fall` was 0 at every corner.

From the same run the bench prints two checks. The decoded step of each corner pixel is compared with the word that its simulated WWL fall stores, the code model applied to the fall (`decoded_off_fall` counts the corner pixels whose decoded step is not that step, or either neighbour where the fall lies within 30 ns of a change of the word). The PD of every dark pixel beside a corner pixel is written with that of pixel 3,3, far from every corner, and `pd_dip_mv` is the largest fall of a neighbour's PD below the reference from 0.2 us before the corner's crossing to 1 us after its fire. The dark PDs move by about 1 mV at the bus and scan edges (1.3 mV at pixel 6,1 as the bus changed at step 33, the same to the microvolt at pixel 1,1 at the other end of the array), and the reference takes that common movement out. The largest dip, 0.041 mV at tt (pixel 1,7 as pixel 0,7 fired), is 2e-5 of the 2 V that would fire a dark pixel.

#### Supply current and droop

The array draws its supply through an ammeter of its own (`varray`), so that the precharge devices and the bias reference are not counted, and the bench prints the array's average current over 0.5 us with every pixel dark, ending 0.3 us before the first fire's breakpoints, and its largest current in the frame. In the run of `make array-droop` on a clean clone of commit b6fa577 (tt), the quiet current was 13.543 uA, 135.4 nA in each of the 100 cells, which agrees with the dark pixel's 135.4 nA and the dummy's 134.7 nA (see "Supply current" and "Dummy pixel"). The largest current was 79.00 uA at frame t = 11.012 us.

The extraction that signoff runs gives the wiring no resistance, so every pixel's comparator sits on the array's own VDD and VSS ports and no droop can be seen in the frame. The droop comes instead from a resistance extraction of `pwm_array8` (`signoff/array_rc.toml`, `parasitics = "rc"`), which gives the VDD and VSS wiring 68 219 resistors. The frame itself does not run on that netlist: its first operating point was still in gmin stepping when the bench's 30-minute limit stopped it (`rhips:case:droop_transient` in `signoff/pending`). `python3 -m rhips.measure.droop` therefore keeps only the VDD and VSS resistors and solves an operating point in ngspice with each cell's tail current in place of its devices. The current enters the VDD wiring at the source of the comparator's diode-connected load, which carries all of it while PD sits above VREF, and leaves the VSS wiring at the sources of the two tail fingers. The dummies draw the same current, and the array is fed at its only VDD and VSS labels, at the top of the left strap. `tests/test_droop.py` checks the solve against a hand calculation on a hand-written network of one pixel and eight dummies (0.1 mV on VDD and 0.25 mV on VSS at 100 nA).

| At 180 nA in every cell | Pixel | Drop (mV) | Tiler's hand figure, one strap (mV) | Ratio |
|---|---|---|---|---|
| VDD | 7,6 | 0.1869 | 0.2124 | 0.880 |
| VSS | 7,3 | 0.0587 | not compared | |
| VDD less VSS | 7,6 | 0.2455 | | |

These come from `make array-droop` on a clean clone of commit b6fa577 (68 219 resistors on VDD and VSS). The hand figure is the tiler's supply calculation (`rhips.array.supply.worst`) with one strap, because the extraction is fed at the left strap only: the far pixel of the bottom row, along its metal-3 row line and up the strap. It leaves out the pixels' metal-2 column lines and the second strap, so it bounds the drawn VDD wiring from above, and the bench fails unless the extracted drop lies between 0.5 and 1.0 of it; a hand figure off by a factor of 2 either way falls outside. The worst pixel is 7,6, beside the far corner of the bottom row, as the hand figure places it. VSS is not compared, because the light shield (metal 4 and 5) and the read-line shields (metal 2) tie metal over the whole array to it, which the hand figure does not hold; its rise is about a third of VDD's drop.

Scaled by the frame's largest current (79.00 uA against 18 uA), the same wiring with the same spread over the cells would lose 1.08 mV of VDD less VSS. That is an estimate: the current of an edge is not spread evenly over the cells. Against 1.65 V between a precharged read line and the sense threshold, and 2 V between a dark PD and VREF, both the static 0.25 mV and the estimate lie far below the 20 % at which the plan asks for a listing, as does the largest PD dip.

#### 16 x 16 array

`make array16` runs the same bench on the extracted `pwm_array16` at tt, outside CI (`signoff/arrays.toml`, deck `benches/array16.sp`, which `python3 -m rhips.measure.array --deck --size 16` writes). Every column line has its precharge device and no column load, because 16 rows are a whole column. The corner pixels are 0,0, 15,15, 0,15 and 15,0 with targets 15, 16, 31 and 32, and the reference pixel of the PD dips is 7,7. In the run on a clean clone of commit b6fa577, on two cores (taskset) while the sign-off of the same commit used two others:

| Pixel | Target | Crossing (us) | WWL fall (us) | Decoded step |
|---|---|---|---|---|
| 0,0 | 15 | 15.280 | 15.632 | 15 |
| 15,15 | 16 | 16.279 | 16.638 | 16 |
| 0,15 | 31 | 31.274 | 31.747 | 31 |
| 15,0 | 32 | 32.275 | 32.756 | 32 |

`error_lsb` 0, `false_fires` 0, `decoded_off_fall` 0 and `pd_dip_mv` 0.037. The array drew 46.26 uA with every pixel dark (143 nA in each of the 324 cells) and 315.4 uA at its largest. The photodiode deck took 962 s and the frame 1468 s, 2431 s in all.

### Supply current

`benches/current.sp` includes the frame stimulus of two rows and holds a dark pixel in row 0 and a bright one in row 1 of one column. The bright pixel has 160 nA of light from frame t = 0 to 2.25 us and fires at 1.5 to 2.0 us (the sign-off's runs in `.ci/run` on a clean clone of commit b6fa577). Its light then ends, because light left on forward-biased PD and stopped the run at ss on a timestep too small (`rhips:case:light_stall`). A third pixel is held in the fired state with PD set by a source, at VREF - 0.5 V for the sizer's check and then swept from ground to 10 mV below VREF. Each pixel's VDD runs through an ammeter of its own, so the bias reference, the bus and the read lines are not counted. The run covers the reset and the first 32 steps. Its last whole cycle (frame 16 to 32 us) gives the static current, which fills the rest of the 4098 us frame (2 us of reset and 4096 steps):

    I_frame = (Q_window + I_static x (T_frame - T_window)) / T_frame

`python3 -m rhips.measure.current` reads the run's log and prints `dark_na`, `bright_na`, `fired_static_na`, `fired_peak_na` and the worse of the first two as `supply_na`. The dark pixel's rest of the frame takes its own static current, and the bright pixel's takes `fired_peak`, as the comparison below explains. A fired pixel's WWL is low, which switches stage 2's sink off, so it draws the first stage alone. Its static current depends on where PD settles, because the first stage carries its whole tail current only while PD is within a few hundred millivolts of VREF. At the end of the window the bright pixel draws 0.14 nA with PD at 0.30 V (ff, -40 C) and 119 nA with PD at 0.88 V (ss, 85 C), while `fired_peak` is 124 to 130 nA. The frame average `supply_na` is 134.2 to 137.0 nA over the nine points (worst at ff and 85 C), the dark pixel's everywhere, and `bright_na` is 123.7 to 129.2 nA. Before the sink was switched off, a fired pixel drew the tail and the sink together, and the bright pixel set the row at 165 to 170 nA with a tail of 94 nA (commit 38bd25e).

The extension was compared on older commits with a full-frame run of the same deck at tt and 27 C (`make current-full`, 255 s for the full frame), which CI does not run:

| Pixel | Full frame (nA) | Window of 34 us, extended (nA) | Run |
|---|---|---|---|
| Dark | 97.69 | 98.24 | commit 3646eca |
| Bright | 117.40 | 155.12, with the fired peak of 155.68 nA | commit 3646eca |
| Dark | 103.10 | 103.64 | commit d53789a, the sizing before 7bd8c4a |
| Bright | 157.81 | 183.18, with the fired peak of 183.66 nA | commit d53789a |

A fired pixel's PD drifts up after its light ends, on the reset device's leakage, and its current rises with it (on commit d53789a, from 0.65 V at the end of the window to 0.82 V at the end of the frame at tt). The bright pixel's own static current at the end of the window would have put it 19 % below the full frame on that commit, so the bench extends it with the largest static current of a fired pixel at any PD from ground to 10 mV below VREF (`fired_peak`, a DC sweep of the held pixel), which bounds it from above. The current model takes the same worst state, and the sizer holds its 180 nA target against it.

### Dark crossing

`benches/pd_node.sp` holds one pixel in its pre-fire state and forces PD with a voltage source on a grid from VDD down to VREF, 2 mV apart, and prints COMP beside C and I at each point. The comparator trips a fraction of a millivolt above VREF, so at the last point COMP is already high and the small-signal capacitance there holds the trip's Miller peak (169.5 fF against 160.1 fF 5 mV above, at tt and 27 C on the pixel of commit 251ceda). A lit pixel reaches VREF with the comparator still lagging, so the peak is not charge that its light must remove, and the bench takes the capacitance at every point past the trip from the two points above (`dark.pre_fire`). On that pixel the 5 mV grid of earlier commits counted the peak and overstated the charge by 0.0084 % (257.369 against 257.341 fC), which set every code target's light that much too bright and put a 4 ms crossing 0.34 us early. `tests/test_dark_bench.py` holds the pre-fire charge on the 2 mV grid within 0.003 % of a 0.8 mV grid, and it releases a lit pixel 20 mV above VREF and requires it to cross as the pre-fire grid says rather than as the grid with the peak does (see "Hand checks"). The planted fault `tests/faults/trip_charge.patch` reads the grid with the peak, and the faults check requires that check to fail with it. RST_B is high, RST low, the bus and row lines at 0 V and the read lines at VDD. FIRED is held low by a source, because the fire latch holds either state with RST low and a nodeset still let operating points settle with it set. A DC sweep gives the dark current I(V), the current that the source must feed into PD to hold it, and a 1 kHz small-signal run at each point gives the capacitance C(V) with the comparator's inner nodes following PD. The deck also prints the charge from VDD to VREF (`charge_fc`) and the dark current at mid-swing (`dark_mid_fa`), from which the code bench sets its photocurrents:

    rhips bench pd_node --corner tt --temp 85 --show charge_fc,dark_mid_fa

The command bench `dark` (`python3 -m rhips.measure.dark`) runs the deck on the extracted pixel and integrates

    t_dark = integral from VREF to VDD of C(V) / I(V) dV

At 85 C it also runs `benches/dark_pixel.sp`, a dark pixel released from a 2 us reset, up to 1.5 times the integral's crossing, and prints the transient's crossing beside the integral. The command fails when a run fails or an operating point falls back to a transient start, when a figure is missing or not a number, when the grid is empty, out of order or does not span VDD to VREF, and when the dark current is zero or negative anywhere on the grid, because PD would then settle above VREF.

| Figure | Meaning |
|---|---|
| `crossing_ms` | the integral, judged by the stretch row `dark_hot` |
| `charge_fc`, `dark_mid_fa` | charge from VDD to VREF, dark current at mid-swing |
| `crossing_mid_ms` | `charge_fc` over `dark_mid_fa` |
| `cap_vdd_ff`, `cap_vref_ff`, `dark_vdd_fa`, `dark_vref_fa` | C and I at the ends of the grid |
| `kick_mv` | PD minus VDD 1.2 us after RST_B starts to rise, in the transient |
| `crossing_transient_ms` | the transient's crossing of VREF, from frame t = 0 |
| `crossing_kick_ms`, `transient_kick_ratio` | the integral from the transient's level after the kick, and the transient over it |

| Corner | Crossing at 85 C (ms) | Transient at 85 C (ms) | Charge from VDD to VREF (fC) | C at VDD and at VREF (fF) |
|---|---|---|---|---|
| tt | 3.224 | 3.224 | 240.7 | 107.9, 145.2 |
| ss | 3.616 | 3.616 | 270.7 | 121.6, 162.7 |
| ff | 2.806 | 2.806 | 207.7 | 93.1, 126.0 |

These come from the sign-off's dark runs in `.ci/run` on a clean clone of commit b6fa577, with the charge integrated on the 2 mV grid and the capacitance at VREF taken before the comparator's trip. The kit's photodiode leaks the same at every corner (75.01 pA at VDD and 74.1 to 74.9 pA at mid-swing at 85 C, and 277 to 283 fA at mid-swing at 27 C in the code runs, for the drawn 133.9 um2), so the corners differ almost only in capacitance. A dark pixel at 85 C therefore fires after 2.8 ms at ff, before the frame ends, and the stretch row `dark_hot` is not met. The narrower pixel and the shorter input pair put less capacitance on PD than the sizing of commit 38bd25e did (224.9 fC at ff, which crossed at 2.93 ms). On commit 7bd8c4a the crossing at 27 C was 750 to 950 ms, and at -40 C the dark current was about 0.02 fA, at the solver's resolution, so the crossing of about 1e7 ms is an order of magnitude only. The transient lands within 0.01 % of the integral taken from its level after the reset kick, which was -0.64 to -0.68 mV in the transient. On commit 7bd8c4a, before the row lines were reordered (see "The pixel"), that kick was -5.5 to -7.1 mV.

### Hand checks

`tests/test_retention_bench.py` compares the droop of a stored 1 at ff and 85 C over 2 ms with the write device's off current over the storage node's capacitance. The off current comes from an operating point with `gmin` and `abstol` at 1e-18, and the capacitance is the read gate's W L Cox plus the extracted wiring on SN0, without the overlaps and the junction (about 0.5 fF). The test passes between 0.65 and 1.5 times the hand figure, and it halves `gmin` and requires the droop time to 1 V to move by less than 5 %. `tests/test_delay_bench.py` compares the 200 mV step delay at tt and 27 C with the first-stage output slewing one PMOS threshold on the tail current and COMP slewing to VDD/2 on the stage-2 sink current, with the extracted wiring and gate capacitance on each node, and passes between 0.6 and 1.4 times the hand figure. It is a listed miss (`rhips:case:delay_hand_split`, marked xfail). At the committed sizing the bench lands at 0.33 of the hand figure, because the stage-2 driver soon carries far more than the sink's current that the hand figure charges COMP with, and the one-finger sink of 46 nA makes the hand figure's second stage the longer. At the sizings of commits 7bd8c4a and 38bd25e the ratio was 0.57 and 0.618. `tests/test_current_bench.py` compares the static currents of the extracted pixel with the tail's mirror ratio against the 4.2/2 reference, within 25 %, for a dark pixel and for a fired one at its worst, and requires the fired one to stay below the tail and half the sink's current, so a sink left on fails it (the planted fault `tests/faults/sink_ungated.patch`, which takes the switch's gate to VDD in the netlist and the layout). The `line_dip` bench (`benches/line_dip.sp`, `python3 -m rhips.measure.line_dip`) floats every read line of the extracted `pwm_tile4` with its column load and pulls RBL1 of column 1 to ground through a testbench switch. The dip of each neighbouring line is compared with its coupling to RBL1 over its total capacitance, both summed from the capacitors of the tile's extraction and of the column load, times RBL1's simulated swing. The junctions of the select and precharge devices are not capacitor cards, so the hand figure reads a few percent high (ratios of 0.979 on RBL0 and 0.988 on RBL2 at tt in the sign-off's run in `.ci/run` on a clean clone of commit b6fa577). The project rows `line_dip_hand_low` and `line_dip_hand_high` hold the ratio between 0.7 and 1.4 at tt. The bench judges the neighbour whose ratio lies farthest from 1. On commit ab5156c, which added the bench, the ratio at ss and ff was 0.971 and 1.000, where at ff the lines' leakage added about 1 mV to the dip. The planted fault `tests/faults/dip_tile_total.patch` sums C_total from the tile's own extraction alone, which makes the hand dip about three times too large, and the faults check requires `line_dip_hand_low` to fail with it.

| Check | Bench | By hand | Run |
|---|---|---|---|
| Droop of a 1, ff 85 C | 0.2553 V/ms | 0.878 pA over 2.85 fF, 0.3075 V/ms | `pytest -s tests/test_retention_bench.py` on commit b6fa577 |
| gmin halved, ff 85 C | 4.1667 ms to 1 V at 1e-18 and 5e-19 | | the same |
| Dark static current, tt 27 C | 135.4 nA | tail mirror 130.0 nA | `pytest -s tests/test_current_bench.py`, the same commit |
| Fired current at its worst, tt 27 C | 127.4 nA | tail mirror 130.0 nA, with the sink's 46.3 nA switched off | the same |
| 200 mV step delay, tt 27 C | 116.9 ns | 354.3 ns, a listed miss at 0.33 | `pytest -s tests/test_delay_bench.py`, the same commit |
| Offset of the nominal pixel, tt 27 C | +0.349 mV extracted | +0.358 mV from the sizer's sweep on the schematic | `pytest -s tests/test_offset_bench.py`, the same commit |
| Dark crossing, tt 85 C | 3.2241 ms | 105.9 fF x 2 V / 75.01 pA = 2.824 ms | `pytest -s tests/test_dark_bench.py`, the same commit |
| PD capacitance at 2.3 V, tt 85 C | 118.484 fF small-signal | 118.485 fF from a 10 mV/us ramp | the same |
| Lit pixel from VREF + 20 mV to VREF at 64 pA, tt 27 C | 45.179 us | 45.171 us from the pre-fire grid, 45.238 us with the trip's peak | the same |
| Pre-fire charge, tt 27 C | 238.7310 fC on the 2 mV grid | 238.7340 fC on a 0.8 mV grid (238.7901 fC on 50 mV with the peak) | the same |
| Dip of floating RBL0 as RBL1 is pulled down, `pwm_tile4` column 1, tt 27 C | 28.25 mV | 0.843 fF / 96.57 fF x 3.305 V = 28.85 mV, ratio 0.979 | the sign-off's `line_dip` run in `.ci/run` on a clean clone of commit b6fa577 |


## Study

`make study` (`rhips study`) writes `doc/study.md`, which recomputes Equation 4.2 and the 300 pA example of the thesis "CMOS Digital Pixel Sensors with In-Pixel Analog-to-Digital Conversion" (Chapter 4) and sets each result beside the thesis's figure and this design. The results are reported, not used as pass marks, and `tests/test_study.py` checks that the committed page is what the generator writes.

Over the thesis's range of 100 ns to 1 ms, Equation 4.2 gives a step of 976.5, 488.2 and 244.1 ns at 10, 11 and 12 bits, so the thesis's 1 us step is the 10-bit figure rounded up, not that of its 12-bit counter. Its 4096 steps of 1 us span 4.096 ms, which is this design's frame. The range sentence of Section 4.3 (100 nA to 1 pA for 100 ns to 1 ms) does not fit one node capacitance: at the 0.3 V swing the two ends imply 33.3 fF and 3.33 fF, and the thesis states no capacitance. The stated 11.79 us at 300 pA needs 11.79 fF. At a 1 us step, 11.79 us falls in step 11, which this design stores as nibble 1110 and cycle 0, or 111111110001 in the thesis's coding (the bitwise complement of the reflected Gray code), against the stated 111111100011. The thesis's word decodes to step 23: its stored nibble 0011 belongs to step 8, and it joins that nibble to cycle 1, in which R0 is read, where this design records cycle 0, whose closing CCLK pulse wrote R0. The thesis does not say when its counter starts, so the three-step offset of its nibble is reported without a cause.


## Datasheet

`make datasheet` (`rhips datasheet RUN`) writes `doc/datasheet.md` and its plots (`doc/datasheet_*.png`, with matplotlib) from a finished sign-off run folder, `build/signoff/pwm_pixel` by default. It gives the pixel's function, its ports in the order of the run's netlist, the frame timing from `rhips/stimulus.py`, and every row of the specification with its limit, the worst figure at tt, ss and ff, the worst point and the margin. A row is printed as met only when the run's `report.json` passes it, a row without figures is printed as not measured, and a report that passes a figure outside its limit is refused (`tests/test_datasheet.py`). The plots of the dark crossing, code error, retention droop, delay and offset histogram are drawn from the benches' own logs in the run folder, and the pixel and tile are drawn with KLayout only when their GDS matches the one that the report recorded. Under the table it writes three notes on the code row. The first sets its ideal crossing against the light alone, from the code bench's `error_nodark_lsb`. The second sets its crossings in the middle of their steps against the project row `code_late`, with the targets and their place in the step read from that bench's command in the run. The third names the VBN reference of the code bench and the two array cases of "Open cases of the comparator", whose figures come from the design review's group decks and are written into the generator. Anything missing is listed as not in this run. The commit comes from `--commit` (make: `COMMIT=`) or from the git tree that the benches ran in, and a run that names no commit is refused.

The committed datasheet comes from the `.ci/run` of commit 411f34a (SIGNOFF PASS), whose pixel is that of commit b6fa577 and whose specification table matches that run's figure for figure. It was made from that run's folder and GDS in its clean clone:

    make datasheet DATASHEET_RUN=/tmp/ci_411f34a/build/signoff/pwm_pixel GDS=/tmp/ci_411f34a/build/gds COMMIT=411f34a NOTE="the CI run (.ci/run on a clean clone, SIGNOFF PASS)"

The table lists the rows of the locked specification only. The project's own rows in `signoff/pwm_pixel.toml` (`bus_charge`, `offset_corners` and the others) are in the sign-off's `spec/table.md`, and of them the datasheet quotes only `code_late`, in its note on where a crossing lies in its step.

## Run times

These were measured on 2026-12-24 in `.ci/run` on a clean clone of commit b6fa577 with an empty HOME, held to two cores by `taskset -c 0,1`, on an 8-core machine of the project's kind whose other cores ran the 16 x 16 array bench and the array's droop run at the same time. `make test` ran with two jobs, so the unit tests, the sizer's check and the sign-off's preparation overlapped.

| Step | Time |
|---|---|
| `make cells` | 75.3 s |
| Unit tests | 386 s, 768 passed and 1 xfailed (the listed miss) |
| `rhips size --verify` (`make size-verify`) | 475 s on 2 jobs |
| `make sizing-rebuilt` | 402 s |
| Sign-off drc | 351 s |
| Sign-off lvs and pex, sharing one extraction | 329 s |
| Sign-off spec | 2391 s |
| Sign-off faults check, seven faults caught | 264 s |
| `.ci/run` | 3293 s, green, ending SIGNOFF PASS |

The spec check's benches took, as each printed its own run time (ngspice's elapsed time, or `run_s` for a command bench):

| Bench | Runs | Each | All |
|---|---|---|---|
| `retention` | 9 | 19 to 47 s | 214 s |
| `retention_lit` | 3 | 21 to 25 s | 67 s |
| `retention_mismatch` | 1 | 21 s | 21 s |
| `current` | 9 | 2.4 to 2.6 s | 23 s |
| `delay` | 9 | 12 to 15 s | 119 s |
| `offset` (30 samples at tt, ss and ff) | 90 | 1.5 to 2.9 s | 157 s |
| `dark` (node deck and frame at three corners) | 3 | 6.4 s | 19 s |
| `code` | 3 | 260 to 265 s | 788 s |
| `code_late` | 3 | 143 to 146 s | 433 s |
| `pattern` | 3 | 221 to 256 s | 713 s |
| `array` | 3 | 499 to 544 s | 1583 s |
| `line_dip` | 1 | 18 s | 18 s |

The command benches `fill`, `coupling` and `coupling_tile` ran once per corner and print no run time, because they read the drawn layout or the extraction and simulate nothing.

The array bench is the longest at every corner (499 to 544 s on one core), and with the code, `code_late` and pattern benches it fills most of the spec check. The array and pattern runs took 20 to 35 % longer than in the run of commit 632e71d (array 358 to 408 s), while the code runs took the same time, and with the added `code_late` bench the spec check took 2391 s, so `.ci/run` ended 5 minutes inside its 60. The same `.ci/run` on a clean clone of commit 35b9094, alone on the machine, took 3728 s, over the 60 minutes: every step ran 10 to 20 % slower than in the run above (the spec check 2739 s, the sizing 473 s), and the sign-off started only once the unit tests had finished. The spec check's benches held 4847 s of one core against 5478 s of two cores' time, so a core stood idle for about a tenth of it. `make test` therefore runs with three jobs, with the sign-off's preparation first, so that the unit tests and the prediction check fill the cores that the sign-off leaves idle. With three jobs, `.ci/run` on a clean clone, alone on the machine, took 3068 s at commit 411f34a and 2828 s at commit 52de4c2 (spec check 2013 s). The faults check does not repeat the code bench: its tail fault is caught by `tests/test_code_bench.py::test_short_targets_meet_the_row`, which runs two short targets at tt.
