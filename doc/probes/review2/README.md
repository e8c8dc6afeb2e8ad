# Review cases against the first-pass pixel

Four cases were checked with short ngspice decks on the sky130 models and the plan's first-pass sizes. The shared parts are in `lib/parts.spice`. No layout exists yet, so drain and source areas assume a 0.29 um diffusion beyond the gate, and the gain cell benches drive WWL from an ideal source with a 20 ns edge.

| Case | Claim | Verdict | Decks |
|---|---|---|---|
| 1 | Light on SN erases bright pixels' codes | holds | `case1/hold.cir` |
| 2 | The 3999 target hides data bus coupling into PD | holds if the coupling exceeds 4.4 aF per line, size open until layout | `case2/pd_coupling.cir` |
| 3 | The comparator re-fires the latch after reset | does not hold | `case3/recovery.cir` |
| 4 | Retention without mismatch passes a failing cell | does not hold at 27 C | `case4/read.cir`, `case4/hold.cir`, `case4/delvto_check.cir` |

## Running the cases

Each case has one deck per measurement, with the corner and the other swept values left as placeholders (`CORNER`, `TEMP` and so on). `runs.sh` fills them in for every run that the review recorded, under the run names that the case READMEs and the design review use. Run it from this folder:

```
./runs.sh                    # list the runs
./runs.sh case4/hold_ff      # one run
./runs.sh case4/read_tt CORNER=ss TEMP=85
./runs.sh all                # every recorded run, about 2 minutes
```

Each run gets its own folder under `runs/` (ignored by git) with the filled-in deck, a `.spiceinit` that sets one thread and a fixed seed, and `run.log`. The script prints the measured figures, and it reduces the hold runs with `hold_report.py` and the read sweeps with `find_level.py`. Pairs after the name replace the recorded values, so you can move a run to another corner. Leakage and hold decks set `gmin` and `abstol` to 1e-18.

## Case 1, light on the storage node

The weakest 1 of the retention bench was written and held for 5.1 ms at tt, ss and ff and 27 C with a DC current source from SN to ground (`case1/hold_*`). SN is written to 2.10 V at tt and reads 1 down to 0.902 V (read runs of case 4). At 90 pA, SN loses 1 V in 78 us and reaches the read level 94 us after WWL falls. The 2.0 V to 1.0 V slope gives an SN capacitance of 7.06 fF. The cell still reads 1 at 5 ms with 1.55 pA (SN 0.931 V) and fails with 1.6 pA (4.97 ms), and ss and ff tolerate about 1.55 pA as well. The case holds. The memory needs at least a 58-fold cut of the collected current for the brightest pixel, and the 2 pA shielded level is not enough. A grounded metal shield over every gain cell, an n-well ring at VDD between the photodiode and the memory and the smallest SN diffusion are the fix. The retention bench should get a variant with a current source on SN at the shield's design value (for example 0.5 pA).

## Case 2, data bus coupling

The low nibble of gray(3999) is 0000, and that of gray(4010) is 1111, so the longest code target sees no data coupling while step 4010 sees all four lines high (the nibble is 1111 whenever n mod 32 is 10 or 21, for example at 3989). In `case2/pd_coupling` at tt, 27 C, a 3.3 V step through 0.033 fF moved the pre-fire PD node (photodiode, reset and cancel PMOS, comparator, latch) by 0.776 mV per line and 3.103 mV for four lines. This gives C_PD = 140 fF at 1.31 V, and Q from 3.3 V to VREF is 232.9 fC. By hand calculation from those figures, a step 4010 target has 58.1 pA and crosses VREF at 0.414 mV/us, so 0.033 fF per line makes it 7.5 LSB late, and 4.4 aF per line (17.6 aF for all four) costs 1 LSB. The real coupling is not known until the pixel is drawn and extracted. The case holds in that the code bench is blind to it, and the error is real for any coupling above 4.4 aF per line. D[3:0] should be routed away from PD with a VSS shield wire, and the extracted coupling from each data line and CCLK to PD should be limited to 4.4 aF. The code bench should put its longest target on a 1111 step (3989) and keep 3999, where CCLK is high.

## Case 3, comparator recovery

The comparator and fire latch were started fired (PD 0 V, COMP and FIRED high) and taken through the planned 2 us reset with 200 ns edges at tt, ss and ff at 27 C and ss at -40 C (`case3/run_*`). The reset PMOS brings PD above VREF 0.18 to 0.19 us into the run, within the RST_B falling edge. COMP falls below 1.65 V 2.04 to 2.06 us before RST_B starts to rise, with the planned sink at 85 to 90 nA. With the sink cut to 0.85/2 (8.2 to 12.9 nA), it is still 1.66 us early at ss and -40 C. FIRED stays below 20 nV after the reset in all eight runs, so the latch never re-fires. The case does not hold, and no change is needed. If the comparator is later gated off with FIRED to save current, it restarts only when RST clears the latch. This bench should be rerun on that design and kept as the check on any stage-2 sizing or gating.

## Case 4, retention with mismatch

The read runs (`case4/read_*`) found that SN reads 1 down to 0.866 V at ff and 27 C (0.902 V at tt, 0.938 V at ss, 0.806 V at ff and 85 C). `case4/hold_ff` held the weakest 1 at ff and 27 C with the write device's threshold lowered by a gate series source (sigma = 10.33 mV for 0.42/1.5). The hold to 0.866 V is 37.3 ms nominal, 31.5 ms at -1 sigma, 22.5 ms at -3 sigma and 21.4 ms at -3.3 sigma. Lowering the model's own `delvto` gave 21.4 ms as well (0.2 % apart), and halving `gmin` changed neither hold. A read device 3.3 sigma high (+18 mV on the read level) shortens the -3.3 sigma hold to 21.1 ms. At 85 C the hold is 1.94 ms nominal and 1.24 ms at -3.3 sigma. The case does not hold for the binding row, because the worst device still holds 4.3 times the 5 ms limit. Mismatch does cost 43 % of the hold at 27 C and 36 % at 85 C, so the sizer's retention model and a retention variant at the leakiest corner should use a write device at -3.3 sigma. That matters for the 85 C stretch target and the prediction check.
