# Review cases against the sizer's rules

The sizer's rules were given to a fresh reviewer with only the plan and the locked specification (`change.md` here). The reviewer checked them with short ngspice decks on the sky130 models, at the sizes of the sizer's first run (write 0.42/2.09, read 0.42/0.5, tail 2.9/0.72, reset 1.73/0.5, photodiode 10.9 um) and first-pass sizes elsewhere. The reviewer's report is `report.md`, and its IDs SR1 to SR6 are the rows of the design review. The report names its decks by group (gc, mm, tail, comp, kick, sense), and each group is one or more decks in `decks/`.

| Group | Decks | What the decks show |
|---|---|---|
| gc | `gc.sp` | the gain cell's hold at 3.0 and 3.3 V and at 85 C, the written level, and a write device with its gate raised by 3.3 sigma |
| mm | `mm.sp`, `dvt.sp` | 60 mismatch samples of the write device's off current at ff and tt, and the gate shift that raises it by exp(3.3 sigma) |
| tail | `tail.sp`, `tail_interp.sp`, `stage1.sp` | the tail at L of 0.5, 0.72 and 1 um against the bench's 4.2/2 reference, and stage 1's current in a dark pixel |
| kick | `kick.sp`, `pdcap.sp` | the reset kick at the reduced reset width |
| comp | `comp.sp` | the ramp lag of the comparator at the first run's sizes |
| sense | `sense.sp` | the lowest storage level that still reads 1 through a 122 fF read line |

## Running the cases

Each deck leaves the corner and the varied values as placeholders, and `runs.sh` fills them in for every run of the review. Run it from this folder:

```
./runs.sh                                  # list the runs
./runs.sh gc_ff_3.0_1_27_2.09_0.42x0.5     # one run
./runs.sh sense_ff CORNER=ss               # the same run at another corner
./runs.sh all                              # every run, about 3 minutes
```

Each run gets its own folder under `runs/` (ignored by git) with the filled-in deck, a `.spiceinit` that sets one thread and a fixed seed, and `run.log`, and the script prints the measured figures. Pairs after the name replace the recorded values. Leakage and hold decks set `gmin` and `abstol` to 1e-18.

The gain cell runs are named `gc_CORNER_VDD_BIT_TEMP_WRITEL_READWxREADL`. Each one writes the bit one step before WWL falls, holds it on a 122 fF line and reads it 2 us after 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 13, 16 and 20 ms, as far as the stop time allows. It prints the hold (the time at which SN of a stored 1 falls through the read level from `sense.sp`), SN around each read and the written level.

| Run | Read level | Stop | Other |
|---|---|---|---|
| `gc_ff_3.0_1_27_2.09_0.42x0.5` | 0.739 V | 8.3 ms | |
| `gc_ff_3.0_1_27_1.0_0.42x0.5`, `gc_ff_3.0_1_27_0.5_0.42x0.5` | 0.739 V | 6.3 ms | |
| `gc_ff_3.0_0_27_2.09_0.42x0.5` | 0.739 V | 20.3 ms | |
| `gc_ff_3.3_1_27_2.09_0.42x0.5` | 0.740 V | 8.3 ms | |
| `gc_ff_3.3_0_27_2.09_0.42x0.5`, `gc_ff_3.3_1_85_2.09_0.42x0.5` | 0.740 V, 0.681 V | 20.3 ms | |
| `gc_ff_3.3_0_85_2.09_0.42x0.5` | 0.681 V | 6.3 ms | |
| `gc_ff_3.3_1_85_1.5_1.5x1.5` | 0.825 V | 6.3 ms | first-pass cell |
| `gc_ss_3.0_1_27_*` (write L 2.09, 1.0, 0.5) | 0.895 V | 20.3 ms | |
| `gc_tt_3.0_1_27_2.09_0.42x0.5` | 0.818 V | 20.3 ms | |
| `gc_tt_3.3_1_27_2.09_0.42x0.5` | 0.819 V | 6.3 ms | reads only, the hold lies beyond the stop |
| `gc_tt_3.3_1_85_2.09_0.42x0.5` | 0.763 V | 6.3 ms | |
| `sig33_3.0`, `sig33_3.3` | 0.739 V, 0.740 V | 8.3 ms | ff, 27 C, write gate raised by 28.2 mV |
| `edge2ns` | 0.739 V | 8.3 ms | as `gc_ff_3.0_1_27_2.09_0.42x0.5` with a 2 ns WWL edge |

A raised write gate is modelled by raising WWL itself, because a zero-volt source in series with the gate stalled the time step at ss with this `abstol`. The write gate is the only load on WWL, so the two are the same circuit.

The other runs are `mm_tt_mm` and `mm_ff_mm`, `dvt`, `tail_*`, `interp_*` and `stage1_*` at tt, ss and ff, `kick_*` and `pdcap`, `comp_CORNER_TAILL` with the first run's tail length (0.72) and the planted tenfold fault (7.2), and `sense_*` with `sense_ff_fp` for the first-pass read device (1.5/1.5). `mm.sp` reloads the netlist with `mc_source` for every sample, so each sample draws new mismatch from a fixed seed (`setseed 17`) and the run repeats exactly.

## Figures

These are the figures of the report and the runs that give them. Each was checked with the decks as they stand, and the three that need a remark follow the table.

| Report | Figure | Runs |
|---|---|---|
| SR1 | hold 6.10 ms at 3.0 V and 7.93 ms at 3.3 V (ff, 27 C), ratio 1.30 | `gc_ff_3.0_1_27_2.09_0.42x0.5`, `gc_ff_3.3_1_27_2.09_0.42x0.5` |
| SR2 | hold at 85 C of 0.38 ms (ff) and 0.76 ms (tt) | `gc_ff_3.3_1_85_2.09_0.42x0.5`, `gc_tt_3.3_1_85_2.09_0.42x0.5` |
| SR3 | gm/ID 21.8 /V at VGS = 0, a 28 mV gate shift for 1.84 times the off current | `dvt` |
| SR3 | sigma(ln Ioff) = 0.18 over 60 ff_mm samples | `mm_ff_mm` |
| SR3 | hold with the write gate raised by 28 mV, 3.44 ms (3.0 V) and 4.43 ms (3.3 V) | `sig33_3.0`, `sig33_3.3` |
| SR4 | L of 0.5, 0.72 and 1 um carry 223, 92 and 63 nA (tt, 27 C, 0.6 V) and 980, 161 and 82 nA (ff, -40 C, 1.65 V) | `interp_tt`, `interp_ff` |
| SR4 | the tail spans 58 to 124 nA, and stage 1 of a dark pixel draws 170 nA at ff, -40 C (179 nA at 3.6 V) | `interp_*`, `stage1_ff` |
| SR5 | kick of -1.68 to -1.81 mV with the 1.73/0.5 reset, about -0.6 mV with 2.1/0.5 | `kick_*` |
| SR5 | ramp lag from 1.38 us (ff) to 2.83 us (ss) at 27 C | `comp_ff_0.72`, `comp_ss_0.72` |
| SR6 | ff, 85 C hold of 1.91 ms for the first-pass cell | `gc_ff_3.3_1_85_1.5_1.5x1.5` |
| Report | lowest level that reads 1 on 122 fF at 27 C, 0.74 V (ff), 0.82 V (tt) and 0.90 V (ss) | `sense_*` |
| No fault | a read lifts a stored 1 by about 0.24 V and a stored 0 by 0.40 to 0.44 V, a stored 0 peaks at 0.58 V at ff, 85 C | `gc_ff_3.0_1_27_2.09_0.42x0.5`, `gc_ff_*_0_*` |
| No fault | a 2 ns WWL edge writes the same level as a 20 ns one | `edge2ns` |
| No fault | a stored 0 settles at 0.06 to 0.16 V | `gc_ff_*_0_*` |
| No fault | the planted fault cuts the current 5.8 to 21 times, and its delay is 3.1 to 3.7 us | `interp_*`, `comp_*_7.2` |
| No fault | the ss to ff hold ratio at 27 C is 3.2 to 3.9 | `gc_ss_3.0_1_27_*`, `gc_ff_3.0_1_27_*` (write L 2.09 and 1.0) |

The reviewer drew the 60 mismatch samples without a seed. With the fixed seed, `mm_ff_mm` gives 0.188 instead of 0.18, and `mm_tt_mm` gives 0.172. The read lift of a stored 1 grows as SN droops, from 0.22 V at 0.5 ms to 0.35 V at 8 ms in `gc_ff_3.0_1_27_2.09_0.42x0.5`, so 0.24 V is its value near 2 ms. The lift of a stored 0 is 0.40 to 0.42 V at 3.0 V and 27 C, but 0.44 to 0.46 V at 3.3 V.
