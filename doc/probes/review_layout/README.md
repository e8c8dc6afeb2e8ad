# Review of the shield and column-order change

The change covers the pixel with a metal-4 plate on VSS, places RBL0 to RBL3 between the PD route and the memory, and adds the rows `bus_coupling`, `pd_cover` and `retention_lit`. It was checked against the plan's timing, the locked limits and short ngspice decks built from the first-pass sizes. Four faults were found. The read-line placement is the serious one. A read line floats for the whole integration and leaks down by volts, and the first drawn pixel's coupling turns that into a code error of 2 to 20 LSB.

## Findings

| ID | Severity | Fault |
|---|---|---|
| R1-1 | High | RBL0 to RBL3 float during integration and leak down by up to 3.3 V, which moves the crossing by 2 to 20 steps |
| R1-2 | Medium | `bus_coupling` bounds the largest single coupling instead of the sum, leaves out nets that move, and its 4.4 aF is more than 1 LSB at ff |
| R1-3 | Medium | `retention_lit` applies 0.5 pA, while a bright pixel that has fired forward-biases its photodiode with the full photocurrent into the p-well it shares with the storage nodes |
| R1-4 | Low | The plate puts metal 4 at 82 % density, above the kit's 60 % limit |

### R1-1 Read lines drift during integration

The change assumes that the read lines do not move between t = 0 and the crossing. The plan's timing keeps RMRE and the read-line precharge idle until the readout after the frame, so no read happens. It also leaves each line floating for the whole next frame at the level that the last readout row left. A floating line above cells that hold a 1 is discharged through the select devices. They are off, but each one leaks about 4 pA at 3.3 V (0.42/0.5, tt, 27 C, `decks/select_off.sp`).

The failing case is a 16-row column in which all 16 cells hold a 1 on the bit (in practice, 15 pixels fired by a bright object at step 10, nibble 1111). The previous frame's last row read 0 on that line, so it starts at VDD. The victim pixel crosses near step 4010. The deck (`decks/pd_rbl.sp`) compares the line held at VDD by its precharge device with the same line left floating, as the plan leaves it. The coupling capacitor is present in both runs, so the difference is due to the drift alone.

| Corner | RBL to PD | Line at 4 ms | COMP, line held | COMP, line floating | Error |
|---|---|---|---|---|---|
| tt | 0.37 fF | 1.55 V | 4009.7 us | 3998.9 us | -10.8 LSB |
| tt | 0.08 fF | 1.55 V | 4000.0 us | 3997.7 us | -2.3 LSB |
| ss | 0.37 fF | 2.68 V | 4009.0 us | 4005.6 us | -3.4 LSB |
| ff | 0.37 fF | 0.01 V | 3430.2 us | 3410.7 us | -19.5 LSB |

The photocurrent is 59.7 pA at tt and ff and 67.6 pA at ss. At ff the same current crosses near step 3430. The code row allows 2 LSB, and even the smallest listed coupling fails at tt. CI will not show this fault. The pixel benches put one cell and 100 fF on each line, and the tile and array benches stop at 48 us. The starting level also depends on the previous frame's last readout row, so the error changes with the image. At 85 C the line is fully discharged before the frame ends (`decks/rbl_drift.sp`). If the four lines together couple 1 fF to PD, a dark pixel is pulled forward by 3.3 fC / 80 pA, which is about 41 us. That is more than the 34 us between the `dark_hot` limit of 4.13 ms and the end of the frame.

Fix: Keep the column precharge devices on for the whole integration, and release them only for each row of the readout after the frame. Change the plan's timing table and the stimulus writer to match. The read lines then stay at VDD, and the change's assumption holds. The held lines supply the select leakage, which is about 64 pA per line. Add RBL0 to RBL3 to the coupling row, and add a full-frame case with 15 cells holding a 1 on one line. If the precharge cannot be held on, move the read lines back to the far side of the memory.

### R1-2 The coupling row bounds the wrong quantity

The code error depends on the sum of C·ΔV over every net that differs between t = 0 and the crossing. The row bounds only the largest single capacitance. The 4.4 aF limit comes from the four data lines at nibble 1111 (4 × 4.4 aF × 3.3 V = 58 aC). One LSB at step 4010 equals the photocurrent times 1 us. That is 59.7 aC at tt, because 59.7 pA crosses at 4009.7 us. At ff the same current crosses at 3430 us, so step 4010 needs 51 pA and 1 LSB is only 51 aC.

- With four data lines at the limit, the error is 0.97 LSB at tt and 1.14 LSB at ff.
- PRDY can add a fifth term in the same direction. It starts low when the last row of the previous frame's final R0 scan had fired, and it is high at the crossing after a precharge for a row that has not fired. The total is then 72.6 aC, which is 1.42 LSB at ff against the intended 1 LSB.
- SN0 to SN3 follow the bus while WWL is high. At nibble 1111 they sit near 2.1 V and push PD the same way as the data lines, but the row does not include them. RBL0 to RBL3 are also missing (R1-1).
- The smallest entry in the first pixel's listing is 12 aF. "Nothing listed" is what a 10 aF (0.01 fF) output threshold would produce, so it does not show that the bus couples less than 4.4 aF.

Fix: Bound the worst-sign sum of C·ΔV at 51 aC. Include D0 to D3, PRDY, SN0 to SN3 (at 2.1 V) and RBL0 to RBL3 (at their real swing). CCLK can be dropped from the sum at nibble 1111, because CCLK is high only in step 15 of a cycle, where the nibble is 1000 or 0000. Extract with no coupling threshold (`ext2spice cthresh 0`). The row must fail when a listed net is absent from the extraction instead of reading it as zero. RRRE pulses for only 200 ns, so it can delay a crossing by at most the pulse width and needs no entry in the sum.

### R1-3 The lit-retention row misses the forward-biased photodiode

A pixel that fires at step 2 carries about 112 nA. In `decks/pd_forward.sp`, PD crosses VREF at 2.0 us, reaches 0 V at 3.8 us and settles at -0.43 V. For the remaining 4.09 ms the photodiode junction is forward biased and injects 112 nA of electrons into the p-well that the pixel's gain cells share. The shield does nothing against injected carriers. The row's 0.5 pA is 4.5 × 10⁻⁶ of that current. The whole leakage budget of a stored 1 is about 1.5 pA. That figure uses a 6.7 fF read-device gate (1.5 × 1.5 um), a droop from 2.1 V to 0.94 V (the lowest level that still reads 1 at ss, from `decks/read_margin.sp`) and a 5 ms hold. A collection fraction of 10⁻⁵ at the storage-node diffusion therefore uses up the budget. SPICE has no lateral carrier transport, so the fraction itself is argued here and not simulated. Nothing in the plan bounds it, and the row passes while this is the largest leak. The same injection reaches the neighbouring photodiodes as blooming, which the code rows do not test either.

Fix: Clamp PD once the pixel has fired, for example with a small PMOS from VDD to PD gated by the latch's inverted output. The junction then never forward biases, and stage 2 also turns off. Derive the `retention_lit` current from the brightest photocurrent in range and a stated shield leakage ratio, instead of using a fixed 0.5 pA.

### R1-4 Metal-4 density

The plate covers the whole pixel except a 12.6 × 12.6 um window, so a 900 um² pixel is 82 % metal 4. The kit's density check (`libs.tech/magic/check_density.py`) rejects MET4 above 60 % in any 700 × 700 um window. A window that lies wholly over an array at least 24 pixels wide fails. The 16 × 16 array with its dummy ring is about 540 um square at a 30 um pitch, and it alone fills 49 % of a window. Everything else in that window then has only 11 % to spare. The sign-off's Magic DRC does not run this check, so the violation first shows up at chip level.

Fix: Draw the shield as alternating metal-4 and metal-5 strips that overlap at their edges. Each layer then stays near 50 % while the union stays opaque. The other option is to state the array size above which the density limit is waived.

## Checked without a fault

| Item | Result |
|---|---|
| RBL activity in R0 scans and readout | The R0 scans use RRRE and PRDY only. RMRE and the read precharge move after the final R0 scan at 4096 us, when a pixel that has not crossed is already dark. A kick of about 25 mV at readout keeps a dark PD far from VREF. Only the drift of R1-1 remains. |
| RST and RST_B wiring | `decks/reset_kick.sp`: the reset kick goes from -0.33 to -0.42 mV at tt, -0.37 to -0.46 mV at ss and -0.29 to -0.38 mV at ff. The extra 0.09 mV is 0.2 LSB at 0.41 mV/us. |
| VBN, 0.30 fF | VBN is static in the code bench. To cost 1 LSB, VBN would have to sit 190 mV away from its t = 0 value at the crossing. Disturbance from firing pixels decays within microseconds. |
| COMP 63 aF, FIRED 58 aF | `decks/comp_miller.sp`: the COMP crossing moves by 16 ns (10.372 to 10.387 us at tt). The kick lifts PD above VREF, so COMP falls back at 10.85 us and rises again at 11.46 us. The first excursion reaches 3.28 V and sets the latch. The delay bench drives PD from a source and cannot see this effect, but the code bench can. |
| Shield on the read lines | From the kit's metal-2 to metal-4 values (20.3 aF/um² and 22.3 aF/um per edge), the shield adds about 1.4 fF per pixel, or 23 fF for 16 rows. At ss the lowest SN that reads 1 in 200 ns rises from 0.94 V to 0.96 V (`decks/read_margin.sp`). That costs about 2 % of the storage window. The bench's 100 fF line load should still be raised. |
| Shield on PD, SN and COMP | The shield adds capacitance to VSS only, which helps the dark crossing and retention. The plate edge is 0.3 um outside the junction and adds under 2 fF of fringe to PD. |
| Plate width and spacing | The plate meets met4.1, met4.2 and met4.5a/b. The window is 12.6 um wide, and abutting plates are the same net. |
| Latch-up | The plate carries no current. The largest substrate current is the 112 nA of R1-3, far below a trigger current. |
| `pd_cover` | One contact stack (about 0.2 um²) is 0.14 % of 144 um², so the row leaves room for the PD contact. |

## Decks

Every deck uses the first-pass sizes and the plan's bias (50 nA into a 4.2/2 diode). The comparator is modelled without the latch. The decks leave the corner and the varied values as placeholders, and `runs.sh` fills them in for every run named below. Run it from this folder:

```
./runs.sh                          # list the runs
./runs.sh pdrbl_tt_float_037       # one run
./runs.sh fwd_tt CORNER=ff         # the same run at another corner
./runs.sh all                      # every run, about 3 minutes
```

Each run gets its own folder under `runs/` (ignored by git) with the filled-in deck, a `.spiceinit` that sets one thread and a fixed seed, and `run.log`, and the script prints the measured figures. Pairs after the name replace the recorded values. The decks that measure picoamperes of leakage (`pd_rbl.sp`, `rbl_drift.sp`, `select_off.sp`) set `gmin` and `abstol` to 1e-18.

| Deck | Placeholders | Runs | Shows |
|---|---|---|---|
| `pd_rbl.sp` | `CORNER`, `CRBL`, `IPH`, `PREG` (0 holds the line, 3.3 leaves it floating) | `pdrbl_*` | crossing with a held or floating read line (R1-1, R1-2) |
| `rbl_drift.sp` | `CORNER`, `TEMPC`, `VSN`, `VSTART` | `drift_*` | line drift over 4.1 ms at tt and ff, 27 and 85 C |
| `select_off.sp` | none | `ioff` | select-device leakage |
| `pd_forward.sp` | `CORNER`, `IPH` (112 nA) | `fwd_tt` | photodiode forward bias after an early fire (R1-3) |
| `read_margin.sp` | `CORNER` | `read_ss`, `read_tt` | lowest readable SN at 100 fF and 123 fF |
| `reset_kick.sp` | `CORNER`, `CRST`, `CRSTB` | `kick_*` | reset kick with and without the RST and RST_B wiring |
| `comp_miller.sp` | `CORNER`, `CC`, `IPH` (57.4 pA), `CADD` (6 fF) | `miller_tt_0`, `miller_tt_63` | COMP-to-PD coupling on a 0.41 mV/us ramp |

`read_margin.sp` sweeps SN from 0.70 to 1.45 V in 50 mV steps on each line load and interpolates the level at which the line ends at VDD/2 after the 200 ns read.

The `kick_*` runs leave out the wiring (`CRST` and `CRSTB` at 0). The wired runs took both couplings from the first drawn pixel's extraction, and those values were not kept, so pass them after the run name (`./runs.sh kick_tt CRST=... CRSTB=...`).

With the decks as they stand, the runs reproduce the figures above with two exceptions, and the wired kick runs cannot be repeated. `pd_rbl.sp` sets `abstol`, which the recorded runs did not, and that moves the floating crossing at ss from 4005.6 us to 4005.7 us while the error stays -3.4 LSB. At ss and 123 fF, `read_margin.sp` interpolates 0.955 V at VDD/2, against the 0.96 V quoted above, and 0.937 V at 100 fF.
