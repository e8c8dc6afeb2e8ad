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

The Python packages are numpy and klayout, and pytest for the tests, all from PyPI.

## Flow

| Step | Command | Output |
|---|---|---|
| Netlist only | `make netlist` | `build/spice/pwm_pixel.spice` |
| Cells | `make cells` | `build/spice/pwm_pixel.spice`, `build/gds/pwm_pixel.gds`, Magic views in `build/mag` |
| Unit tests | `make unit` | |
| Sign-off | `make signoff` | `build/signoff/pwm_pixel/report.json` and the spec table |

Every generator reads its device sizes from `sizing/pwm_pixel.toml`, which still holds the first-pass sizes.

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

These were measured on a clean clone of commit 2c7c655 on an 8-core machine of the project's kind, on 2026-12-22.

| Step | Time | Run |
|---|---|---|
| `make cells` from an empty `build/` | 9.7 s | `make cells`, of which about 7 s measure Magic's generated devices |
| Whole `signoff run signoff/pwm_pixel.toml` | 11.9 s | after `make cells`, ending SIGNOFF OPEN |
| Unit tests | 55 s | `make unit` inside `.ci/run`, 117 tests |
| `.ci/run` with an empty HOME | 91 s | the whole CI job |
