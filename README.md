# RHIPS

RHIPS sizes, draws and verifies a pulse-width-modulation digital pixel whose in-pixel memory is a 3T gain cell, on the SKY130 thick-oxide devices at 3.3 V. A 12-bit Gray counter runs outside the array. Each pixel stores the low four bits of the count when its comparator fires, and a fifth gain cell, the cycle register R0, tells the periphery in which 16-step cycle that happened.

The tool writes the pixel's SPICE netlist and the Magic Tcl that draws it, runs Magic in batch mode to make the GDS, and hands the result to `signoff` for DRC, LVS, extraction and the specification table.

## Set-up

On a fresh machine of the project's kind (`chip`), from the repository root:

| Purpose | Command |
|---|---|
| Run the main job: draw the cells and run the whole sign-off | `python3 -m pip install -e . && make all` |
| Pass the tests: unit tests, then the whole sign-off | `python3 -m pip install -e ".[test]" && make test` |

`.ci/run` does the second, installs what is missing, and prints `signoff/pending` at the end.

## Tools the project needs

These come with the machine and are not installed by the project: Magic and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, and `signoff`, the sign-off command that judges what the flow builds. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

The Python packages are numpy (2 or later) and klayout, and pytest for the tests, all from PyPI.

## Flow

| Step | Command | Output |
|---|---|---|
| Netlist only | `make netlist` | `build/spice/pwm_pixel.spice` |
| Cells | `make cells` | `build/spice/pwm_pixel.spice`, `build/gds/pwm_pixel.gds`, Magic views in `build/mag` |
| Device tables | `make tables` | the committed `tables/*.csv` |
| Tables for sign-off | `make tables-rebuilt` | `build/tables/*.csv`, which sign-off compares with `tables/` |
| Model figures | `make models` | printed table of every model at every corner |
| Model check | `make models-check` | printed comparison with fresh simulations, `build/models/check.md` |
| Unit tests | `make unit` | |
| Sign-off | `make signoff` | `build/signoff/pwm_pixel/report.json` and the spec table |

Every generator reads its device sizes from `sizing/pwm_pixel.toml`, which still holds the first-pass sizes. The schematic gives every device the source and drain junctions that Magic's generator draws (0.29 um of diffusion on each side), so that junction leakage and capacitance are present before extraction.

## Device tables

`rhips tables` sweeps both thick-oxide devices and the photodiode with the kit's models at tt, ss and ff and at -40, 27 and 85 C, one ngspice run per corner and temperature for the devices and one for the leakage, and a mismatch run. It writes every file only when all runs have passed. The kit's models are binned in W and L, so the grid holds the bin edges, and the tables are read by interpolating in 1/W and 1/L (gate capacitance in L). A point outside the grid's voltages, or a length below 0.5 um, is refused.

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
| `current` | static current of a dark and a fired pixel, and the frame average of a dark pixel and of one that fires at 2 us |
| `photodiode` | PD capacitance and dark current against voltage, and the reset kick, by integrating PD through the reset edge |
| `code_error` | decoded step of the code bench's eight targets, with the kick, offset, ramp lag, dark current and bus coupling |

`rhips models --check` writes the schematic pixel, runs fresh ngspice simulations of it at tt, ss and ff (retention at 27 and 85 C, comparator at -40, 27 and 85 C), and prints each model against its simulation. Retention and the 20 mV delay must land within 40 %. The command fails when one of them misses and the miss is not listed in `signoff/pending` as `rhips:model:FIGURE:CORNER_TEMP`, and also when a listed row no longer misses.

## The pixel

| Port | Kind | Shared along | Layer |
|---|---|---|---|
| VDD, VSS | supply | row and column | metal 2 column and metal 3 row |
| RST_B, RST, VREF, VBN, CCLK, RMRE, RRRE | input | row | metal 3 |
| D0 to D3 | input | column | metal 2 |
| RBL0 to RBL3, PRDY | output | column | metal 2 |

The inner nets PD, COMP, FIRED, WWL, SN0 to SN3 and SNR are labelled so that a testbench can probe them as `xdut.pd` and so on.

The drawn pixel is 27.0 um by 30.5 um (823.5 um2) with a 12 um by 12 um photodiode, a fill factor of 17.5 % (fill bench of the sign-off run above). The read lines RBL0 to RBL3 run between the photodiode's route and the memory, and the data bus and PRDY run on the far side of the memory. The periphery must therefore hold each read line at VDD through its precharge device from before RST_B rises until the memory readout, and turn the precharge back on only 30 ns after each RMRE pulse is fully low. A floating read line leaks down through the off select devices and pulls PD with it. Everything but the photodiode is covered by a light shield tied to VSS, so that light reaches no storage node. The shield is drawn as metal-5 stripes with metal-4 stripes over their gaps, overlapping by 0.3 um, which keeps each layer inside the kit's density window (45 % of the pixel each).

Magic's own generators draw every transistor. The photodiode is painted as an `ndiode` junction with one contact, because the kit's diode generator covers the whole junction with contacts and local interconnect, which would block the light.

## Run times

These were measured on 2026-12-22 on a machine of the project's kind, with every run held to two cores by `taskset -c 0,1`, in `.ci/run` on a clean clone of commit e036759 with an empty HOME, unless the row says otherwise.

| Step | Time | Run |
|---|---|---|
| `make cells` from an empty `build/` | 8.7 s | `.ci/run` |
| Unit tests | 198 s | `.ci/run`, 185 tests |
| `rhips models --check` | 507 s | `.ci/run`, of which 491 s are its 60 reference simulations |
| `make tables-rebuilt` | 228 s | `.ci/run`, 19 ngspice runs |
| `make tables` | 91 s on eight cores | `rhips tables --jobs 8` in the working tree of commit e036759, on an 8-core machine; on two cores it is the `make tables-rebuilt` run above |
| Whole `signoff run signoff/pwm_pixel.toml` | about 20 s | `.ci/run`, after the tables, ending SIGNOFF OPEN |
| `.ci/run` | 977 s | the whole CI job |
