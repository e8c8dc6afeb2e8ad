# Review of the held read-line precharge and the bus_charge row

The change holds the precharge of RBL0..RBL3 on through the frame and replaces a per-line capacitance row with `bus_charge`, the sum of the extracted capacitances from the moving nets to PD times 3.3 V, limited to 51 aC. The held precharge works as intended during integration. The `bus_charge` row cannot show what it claims, and its limit is too loose at ff. Six faults are listed below, most severe first.

## Faults

| ID | Severity | Fault |
|---|---|---|
| R2-1 | high | A sum of 0 aC comes from the extractor's shielding rule and says nothing about the real coupling |
| R2-2 | medium | Nets of neighbouring pixels are left out, and no other bench looks at them at a 4 ms crossing |
| R2-3 | medium | 51 aC is more than 1 LSB at ff, and step 4010 is not the latest crossing with nibble 1111 |
| R2-4 | medium | The 1 LSB is not reserved in the code budget, so a pixel can reach 3 LSB while both rows pass |
| R2-5 | low | Turning the precharge back on at the end of RMRE races the sense |
| R2-6 | low | The change does not say that the precharge must be on before RST_B rises |

### R2-1 A zero from Magic is not a measurement

Magic computes same-layer sidewall coupling only between facing edges with nothing in between, so any net behind a held read line is given exactly 0 to PD. The change places RBL0..RBL3 between the PD route and the memory, which is the very layout in which D0..D3 and SN0..SN3 are hidden from the extractor.

`decks/shield_layout.tcl` draws a photodiode with a 20 um metal-1 PD route, an RBL line and a D line at minimum pitch (0.14 um width and space). Magic extracts `C0 PD RBL 2.26f` and `C1 D PD 0` (`runs/magic_shield/shield_cthresh0.spice`). Note also that Magic's default `ext2spice cthresh` is 2 fF (printed by the `magic_shield` run), so the flow must set it explicitly or the RBL couplings would vanish as well.

`tools/fringe2d.py` solves the same cross-section in 2D (metal 1 at 1.376 um over the substrate, 0.36 um thick, relative permittivity 3.9, with the RBL held) on 0.04, 0.02 and 0.01 um grids (`runs/fringe2d/out.log`).

| Case | PD to RBL | PD to D behind RBL | D run that uses the whole budget |
|---|---|---|---|
| Open top | 125 aF/um | 15.2 aF/um | 1.0 um |
| Grounded plane at metal-2 height | 114 aF/um | 5.2 aF/um | 3.0 um |

The budget is 51 aC / 3.3 V = 15.5 aF for all 13 nets together. The 20 um run of the test layout couples 304 aF, which is 1.0 fC at 3.3 V and about 20 LSB at ff, while the row reports 0 aC and passes.

Fix: do not accept an absent or zero capacitance as proof. For every moving net inside Magic's 8 um side halo of PD, add a bound of the shielding net's extracted capacitance to PD times 0.12 for each intervening minimum-width line (0.045 where metal 2 covers the run), or extract PD with a field solver. A better check is to simulate the effect directly (see R2-4).

### R2-2 Neighbouring pixels are missing

The row is computed on the lone pixel, so it cannot see the nets of the adjacent cells. In an array, each of these moves by up to 3.3 V while this pixel integrates: the neighbour's PD (it keeps falling after its own fire), COMP, FIRED and WWL, its SN0..SN3 and SNR, the PRDY of the next column and the RRRE of the next row. The pattern and array benches include neighbours, but their crossings end by step 32, where 1 LSB is 198.5 fC / 32.5 us x 1 us = 6.1 fC at ff. That is 123 times coarser than at step 4010, so a 0.02 fF coupling from a neighbour's WWL (66 aC, 1.3 LSB at ff and step 4010) shows there as 0.01 LSB.

Fix: compute the row on the centre pixel of the extracted `pwm_tile4` and include every net of the other cells, or run one dim-pixel case in the tile bench with the neighbours fired.

### R2-3 The limit is above 1 LSB at ff

`decks/pd_charge.cir` discharges a PD model (the photodiode, the first-pass reset and charge-cancel devices and the first-pass comparator) with 1 nA and times it from VDD to VREF. It gives 233 fC at tt, which matches the drawn pixel, so the corner spread can be trusted. The PDK scales the pw2nd junction capacitance by 0.84 at ff and 1.15 at ss.

| Corner | Q from VDD to VREF | C at VDD | C at VREF | 1 LSB at 4010.5 us | 1 LSB at 4085.5 us |
|---|---|---|---|---|---|
| tt | 233.4 fC | 104 fF | 138 fF | 58.2 aC | 57.1 aC |
| ss | 265.2 fC | 118 fF | 157 fF | 66.1 aC | 64.9 aC |
| ff | 198.5 fC | 89 fF | 118 fF | 49.5 aC | 48.6 aC |

The ramp at ff is 0.42 mV/us, as the change says, but PD spans 89 to 118 fF there. The 125 to 140 fF in the change is the tt range, and 0.41 mV/us x 125 fF = 51 aC overstates the ff value by 3 %. Step 4010 is also not the worst step. Nibble 1111 recurs at 4042, 4053, 4074 and 4085, and the row takes every net at its worst state, so the latest such step (or step 4095) sets the limit.

Fix: set the limit to 48 aC, or better, compute it in the bench as Q_ff / 4095.5 us from the Q that the code bench already measures, so that it follows the sizing.

### R2-4 The 1 LSB is not taken from the code budget

The last code target, step 3999, has nibble 0000, so the code bench never sees the bus at its worst, which is why the row exists. But nothing reserves the row's 1 LSB inside the 2 LSB of `code`. With targets in the middle of their steps, a reported error of 2 LSB means a timing error of up to 2.5 us. Take a pixel at step 3999 with 2.0 us of error (ramp lag, reset kick and offset), which passes `code`. The same pixel at step 4085 has about 2.04 us from those terms plus 1.05 us from a 51 aC bus charge (51 / 48.6), 3.1 us in all, and decodes 3 LSB off. Both rows pass.

Fix: add a ninth code target at step 4085 whose run has the bus at 1111 at the crossing, CCLK and RRRE in their frame positions and PRDY pulled low by another row just before the crossing. If the row is kept, limit it to (2.5 us minus the timing error measured at step 3999) times the charge per microsecond.

### R2-5 Precharge turn-on races the sense

The change releases the precharge "for each row's 200 ns RMRE pulse" and turns it back on in between. A stimulus that turns it on on the same edge as the RMRE fall recharges the line while the sense is due. `decks/read_edge.cir` reads a stored 1 (SN at 1.97 V, the ff level after 5 ms) on a 100 fF line, with RMRE falling from 1.20 to 1.22 us and the precharge gate falling on the same edge.

| Run | Precharge PMOS | RBL at 1.21 us | RBL at 1.22 us |
|---|---|---|---|
| `runs/read_aligned_ss` | 1/0.5 | 0.26 V | 3.29 V |
| `runs/read_aligned_ss_w4` | 4/0.5 | 1.02 V | 3.30 V |
| `runs/read_aligned_ff` | 1/0.5 | 0.39 V | 3.30 V |
| `runs/read_guard_ss` (turn-on at 1.25 us) | 1/0.5 | 0.00 V | 0.00 V |

A bench that samples at the end of the falling edge reads 0 instead of 1. Fix: state that the precharge turns on at least 30 ns after RMRE is fully low and that the sense instant is before the RMRE fall.

### R2-6 Start of the hold is not defined

Between the last readout row and the next frame the precharge state is not given, so a line can sit at 0 V after reading a 1. If the hold then starts at or after the RST_B rise, RBL3 rises 3.3 V after PD is released and injects 0.37 fF x 3.3 V = 1.22 fC, which is 25 LSB at ff and step 4010. Fix: turn the precharge on while RST_B is low, at least 1 us before RST_B starts to rise, and keep it on after the last readout row.

## Checked without a fault

| Question | Result |
|---|---|
| Stored 1 fighting the held precharge | RMRE is low through the frame, so the select device is off. At ff over 5 ms, SN of a stored 1 ends at 1.969534 V with the line held and 1.969551 V with it floating (`runs/hold1_*`). A stored 0 ends at 77.64 mV against 77.61 mV, and its read node settles at 0.11 V (`runs/hold0_*`). |
| Motivation of change 1 | One stored 1 alone drops a floating 100 fF line by 0.64 V in 5 ms at ff (`runs/hold1_float_ff`), so the hold is needed. |
| Supply current | The held line supplies about 13 fA per stored 1 at ff and 27 C (100 fF x 0.64 V / 5 ms) through the select device into VSS. It does not reach the pixel's VDD and is negligible. |
| Release before the first readout row, large or small precharge device | The hold needs only femtoamperes, and the gate moves only during the readout, after every crossing. A 10 um device would kick the line about 0.1 V above VDD at release, which does not affect the read. |
| Gate edges during integration | The held gate has none. The held line settles within nanoseconds after a D edge, so it shields rather than couples. |
| RMRE, COMP, FIRED, WWL | RMRE stays low until the readout. COMP, FIRED and WWL are static before the fire, and COMP's partial rise during the ramp lag is the same at every target, so the code bench includes it. |
| RST and RST_B | Their edge is the same in every frame and its route coupling is in the extracted code bench at step 3999. It only needs to be named as covered there. |
| VREF, VBN and the supplies | They are static in the benches. In silicon they enter as a reference shift rather than as coupled charge, because PD follows VSS through more than 100 fF of junction, so the VSS-to-VREF difference must hold to 0.42 mV (1 LSB at ff). That belongs in the periphery's supply specification. |
| VDD as the bound for SN | SN stays between -0.05 V and 2.14 V at ff (`runs/hold*`), so 3.3 V is conservative by 1.5 times. |

## Runs

The decks in `decks/` leave the corner and the varied values as placeholders, and `runs.sh` fills them in for every run named above. Run it from this folder:

```
./runs.sh                      # list the runs
./runs.sh read_aligned_ss      # one run
./runs.sh charge_tt CORNER=ss  # the same run at another corner
./runs.sh all                  # every run, about 8 minutes with fringe2d
```

Each run gets its own folder under `runs/` (ignored by git). An ngspice run holds the filled-in deck, a `.spiceinit` that sets one thread and a fixed seed, and `run.log`, and the script prints the measured figures. Pairs after the name replace the recorded values.

| Deck or tool | Placeholders | Runs | Shows |
|---|---|---|---|
| `decks/shield_layout.tcl` | none | `magic_shield` | Magic's default threshold and the extracted couplings at thresholds 0 and 2 fF (R2-1) |
| `tools/fringe2d.py` | none | `fringe2d` | 2D coupling per micron, open top and under a ground plane (R2-1) |
| `decks/pd_charge.cir` | `CORNER` | `charge_tt`, `charge_ss`, `charge_ff` | PD charge and capacitance from VDD to VREF (R2-3) |
| `decks/read_edge.cir` | `CORNER`, `SNLEVEL` (1.97 V), `PREW`, `PREON`, `PREEND` | `read_aligned_ss`, `read_aligned_ss_w4`, `read_aligned_ff`, `read_guard_ss` | read of a stored 1 with the precharge turned on at or after the RMRE fall (R2-5) |
| `decks/hold_rbl.cir` | `CORNER`, `DSTART`, `DWRITE`, `DAFTER`, `PREB` (0 holds the line, 3.3 leaves it floating) | `hold1_held_ff`, `hold1_float_ff`, `hold0_held_ff`, `hold0_float_ff` | 5 ms hold of a stored 1 or 0 under a held or floating line |

`pd_charge.cir` times the discharge from 3.29 V and adds the first 10 mV at the capacitance near VDD, so it prints the charge from VDD itself. `hold_rbl.cir` writes a 1 with the bus at 0, 3.3 and 0 V before, during and after the write, and a 0 with 3.3, 0 and 3.3 V. It sets `gmin` and `abstol` to 1e-18, while the recorded hold runs set only `gmin`. With `abstol`, a stored 1 ends at 1.969556 V with the line held and 1.969555 V with it floating, and a stored 0 at 77.64 mV and 77.62 mV. Without it, a stored 1 ends at 1.969534 V under either line, so the recorded 1.969551 V for the floating line is not reproduced. The other figures above are reproduced by the runs as they stand.
