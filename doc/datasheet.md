# PWM pixel datasheet

The pixel converts light into a 12-bit time code. RST_B resets the photodiode node PD to VDD, and the photocurrent then discharges it. When PD falls through VREF, a two-stage comparator sets the fire latch, and the falling write word line WWL stores the low nibble of the Gray counter on D0 to D3 in four gain cells (SN0 to SN3). The CCLK pulse at the end of the cycle then sets R0, the fifth gain cell. The periphery reads R0 through PRDY at each cycle's scan, which gives the high eight bits, and reads the nibble through RBL0 to RBL3 after the frame. A pixel that never fires reads back as step 4095. Every device is a SKY130 thick-oxide (g5v0d10v5) transistor at 3.3 V.

Every figure, table and picture below comes from the sign-off run `/tmp/ci_411f34a/build/signoff/pwm_pixel`, whose benches ran in `/tmp/ci_411f34a` at commit 411f34a, the CI run (.ci/run on a clean clone, SIGNOFF PASS). Its verdict is SIGNOFF PASS.

## Ports

Ports are listed in the order of the pixel's subcircuit.

| Port | Kind | Shared along | Function |
|---|---|---|---|
| VDD | supply | row and column | 3.3 V supply |
| VSS | supply | row and column | ground, light shield and guards |
| RST_B | input | row | reset of PD, active low |
| RST | input | row | complement of RST_B |
| VREF | input | row | comparator threshold for PD |
| VBN | input | row | bias of the comparator tail and stage-2 sink, from a reference of the pixel's own for the code row's figures (see the notes under the specification table) |
| D0 | input | column | counter bus, bit 0 of the Gray count |
| D1 | input | column | counter bus, bit 1 |
| D2 | input | column | counter bus, bit 2 |
| D3 | input | column | counter bus, bit 3 |
| CCLK | input | row | high in the last step of each cycle, writes R0 in a fired pixel |
| RMRE | input | row | memory read enable, selects the row onto RBL0 to RBL3 |
| RRRE | input | row | R0 read enable, selects the row onto PRDY |
| RBL0 | output | column | read line of bit 0, pulled low by a stored 1 |
| RBL1 | output | column | read line of bit 1 |
| RBL2 | output | column | read line of bit 2 |
| RBL3 | output | column | read line of bit 3 |
| PRDY | output | column | pulled low during RRRE once R0 holds a fire |

## Timing

The periphery must drive the pixel with these times, which the frame stimulus uses. Frame t = 0 is where RST_B starts to rise.

| Parameter | Value | Unit | Note |
|---|---|---|---|
| Counter step | 1 | us | D0 to D3 change at each whole microsecond |
| Cycle | 16 | steps | CCLK is high in the last step of each cycle |
| Frame | 4096 | steps | 12-bit Gray count |
| Reset low before frame t = 0 | 2 | us | RST_B low, RST high |
| Reset edge | 200 | ns | RST_B rise and RST fall |
| Other edges | 20 | ns |  |
| RRRE and RMRE pulse | 200 | ns | a line is judged at the pulse's end |
| PRDY precharge before RRRE | 300 | ns | PCH_B low |
| Read-line precharge off after RMRE | 30 | ns | HOLD_B returns this long after RMRE is fully low |
| R0 scan after a cycle boundary | 100 | ns | row r follows at r x 15 us / H |
| Scan of the last whole cycle, 16 rows | 4096.1 | us | frame time, and no other scan follows it |
| Memory readout, 16 rows | 4111.3 | us | row r follows r us later |
| End of the frame, 16 rows | 4127 | us |  |

Each read line must be held at VDD by its precharge device from before RST_B rises until the memory readout, because a floating line leaks down and pulls PD with it.

## Specification

Each corner's column gives the worst figure of the row over that corner's temperatures and supplies. The margin is measured from the worst point to the limit, and a negative margin is outside it. A row is printed as met only when the sign-off report passes it, and a row without figures is printed as not measured.

| Row | Figure | Limit | tt | ss | ff | Worst at | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| `retention` | longest hold after which a stored 1 still reads as 1, data bus held low | >= 5 ms | 8 | 8 | 8 | tt temp=27 | +3 | met |
| `retention0` | longest hold after which a stored 0 still reads as 0, data bus held high | >= 5 ms | 8 | 8 | 8 | tt temp=27 | +3 | met |
| `current` | average pixel supply current over a frame, worst photocurrent | <= 200 nA | 135.6 | 134.5 | 137 | ff temp=85 | +62.97 | met |
| `delay` | comparator delay at 20 mV overdrive | <= 1 us | 0.3856 | 0.4014 | 0.3636 | ss temp=85 | +0.5986 | met |
| `offset` | comparator input offset, sigma of 30 fixed-seed samples | <= 10 mV | 5.782 |  |  | tt, sigma of 30 samples | +4.218 | met |
| `code` | worst 12-bit code error of eight photocurrents whose ideal crossings span 2 us to 4 ms | <= 2 LSB | 1 | 1 | 1 | tt | +1 | met |
| `area` | pixel layout area | <= 900 um2 | 850.6 |  |  | the bounding box of pwm_pixel | +49.36 | met |
| `array_code` | worst code error of the 8x8 array's corner pixels, fired on both sides of a cycle boundary | <= 2 LSB | 0 | 0 | 0 | tt | +2 | met |
| `array_dark` | dark pixels of the 8x8 array that report a fire | <= 0 pixels | 0 | 0 | 0 | tt | +0 | met |
| `pattern` | bits of the extracted 4x4 tile that read back differently from the counter word at their write | <= 0 bits | 0 | 0 | 0 | tt | +0 | met |

The code row's ideal crossing counts the pixel's own dark current, t = Q / (I + I_dark), which is Equation 3.9 of the thesis "CMOS Digital Pixel Sensors with In-Pixel Analog-to-Digital Conversion" with Q the charge from VDD to VREF, as the code bench sets its lights. Against the light alone, t = Q / I, the row is not met at 27 C: the same lights decode up to 19, 17 and 22 LSB early at tt, ss and ff (the bench's `error_nodark_lsb`).

The code row's figures are for the eight targets with their ideal crossings in the middle of their steps. With the ideal crossings of the step-1350 and step-3999 targets 0.9 us into their steps (the project row `code_late`), the worst error is 2, 2 and 1 LSB at tt, ss and ff, so for a crossing anywhere in its step the row has no margin.

The code row's figures are for a pixel whose VBN comes from a 50 nA reference of its own into a diode-connected 4.2/2 thick-oxide NMOS, as the code bench biases it. On one 50 nA reference shared by a 16 x 16 array, which is how the array benches bias VBN, the row is not met in two cases until the VBN driver that an array needs is specified. After the reset of a bright scene, a dim pixel with its ideal crossing at 1350.5 us decoded +16 LSB at tt, +15 at ss and +17 at ff, and one at 3999.5 us decoded +44 at tt. On a dark array, a step-3999 target fired 2.01 to 2.19 us after its ideal crossing at tt and ss, past the 2 us that a crossing anywhere in its step allows. These figures come from the group decks of the design review's "Review of the faster comparator" (LC1 and LC2, decks committed under `doc/probes/review_lag` in commit e22f154), whose netlist had a 12/2 tail and a 4.2/2 sink against the drawn 10.92/2 and 3.89/2. Both cases are listed in `signoff/pending`.

### Stretch rows

These rows are targets beyond the specification and gate nothing.

| Row | Figure | Limit | tt | ss | ff | Worst at | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| `retention_hot` | retention of a stored 1 at 85 C | >= 5 ms | 8 | 8 | 6 | ff temp=85 | +1 | met |
| `retention_low_supply` | retention of a stored 1 at the low end of the supply range | >= 5 ms | 8 | 8 | 8 | tt temp=27 vdd=3.0 | +3 | met |
| `dark_hot` | time for the dark current alone to bring PD to VREF, so a dark pixel stays dark for a frame | >= 4.13 ms | 3.224 | 3.616 | 2.806 | ff temp=85 | -1.324 | not met |
| `fill_factor` | drawn photodiode junction area over pixel area | >= 15 % | 15.74 | 15.74 | 15.74 | tt | +0.7369 | met |
| `current_low` | average pixel supply current, stretch target | <= 50 nA | 135.6 | 134.5 | 137 | ff temp=85 | -87.03 | not met |

## Plots

![Dark-limited integration time](datasheet_dark.png)

Dark-limited integration time, from run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a.

![Code error against crossing time](datasheet_code.png)

Code error against crossing time, from run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a.

![Retention droop](datasheet_retention.png)

Retention droop, from run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a.

![Delay against overdrive](datasheet_delay.png)

Delay against overdrive, from run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a.

![Monte Carlo offset](datasheet_offset.png)

Monte Carlo offset, from run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a.

## Layout

The pictures show the wells, diffusion, poly, local interconnect and metal 1 to 3. The light shield (metal 4 and 5) covers everything but the photodiode and is left out.

![pwm_pixel](datasheet_pwm_pixel.png)

Drawn `pwm_pixel`, the GDS that run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a judged.

![pwm_tile4](datasheet_pwm_tile4.png)

Drawn `pwm_tile4`, the GDS that run /tmp/ci_411f34a/build/signoff/pwm_pixel (/tmp/ci_411f34a), commit 411f34a judged.
