# Review of the sizer change

The decks are in /tmp/review/runs (tail, comp, gc, sense, kick, mm). They are schematic level and use the change's first-run sizes, with first-pass sizes for every other device. On 122 fF, the lowest storage level that still reads 1 is 0.74 V (ff), 0.82 V (tt) and 0.90 V (ss) at 27 C.

| ID | Sev. | Failing case | Fix |
|---|---|---|---|
| SR1 | high | Verify can pass sizings that fail binding rows. With a 0.8 us claim, both checks accept a simulated delay up to 1.12 us, which is over the 1 us row. With a 5 ms claim, retention passes down to 3.57 ms at 3.0 V. The gc deck shows a 3.3 V to 3.0 V hold ratio of 1.30 (7.93 and 6.10 ms, ff), so 3.6 ms becomes about 4.7 ms at 3.3 V and fails retention. | Verify must also require the simulated figures to meet the targets (at least 5 ms at 3.0 V, 27 C, and at most 0.8 us at the nine points). |
| SR2 | medium | The guard rejects a correct sizing. Retention is simulated at 85 C, where the gc deck gives 0.38 ms (ff) and 0.76 ms (tt). The claim of 5 ms is more than 1.4 x 0.38 ms, so every correct run exits non-zero. The least-leaky-corner fault then fails for an unrelated reason. | Guard only at the points of the binding row. Report 85 C against retention_hot. |
| SR3 | medium | The 3.3 sigma derating hides model error. 60 ff_mm samples give sigma(ln Ioff) = 0.18 and gm/ID = 21.8 /V, so leakage is scaled by 1.84 and the derated hold is the nominal hold divided by 1.84. Write L is not at a bound, so retention binds at 5 ms. The nominal model therefore says about 9.2 ms against a simulated 6.10 ms, 51 % long. A check of derated claim against nominal simulation still passes at 18 %. A write device offset by 28 mV holds 3.44 ms (3.0 V) and 4.43 ms (3.3 V). | Compare nominal with nominal. Add one derated simulation that must reach 5 ms. |
| SR4 | medium | The tail L of 0.72 um lies between table lengths and does not track the 4.2/2 reference. At the bench VBN, L of 0.5, 0.72 and 1 um carry 223, 92 and 63 nA (tt, 0.6 V) and 980, 161 and 82 nA (ff, -40 C, 1.65 V). Log interpolation is off by +17 to +66 %, linear by +39 % to 3.6x. Verify gives neither current nor ramp lag a tolerance. At the trip point the tail spans 58 to 124 nA. In a dark pixel, stage 1 alone draws 170 nA at ff, -40 C (179 nA at 3.6 V). The example's 184 nA is above the change's own 180 nA target. | Keep devices on VBN at L = 2 um with the ratio in W. Use only table lengths. Give current and lag a tolerance in verify. |
| SR5 | medium | The code row relies on kick and lag cancelling, and neither is verified. A kick of -1.33 mV is -2.66 LSB at step 3999 by itself. Reset W is not at a bound, so code binds at 2.0, leaving 0.25 mV of kick or 0.5 us of lag. At the same sizes the kick deck gives -1.68 to -1.81 mV. At tt the extra 0.39 mV decodes as floor(0.5 - 2.78) = -3 LSB. The ramp lag runs from 1.38 us (ff) to 2.83 us (ss). The tie-break earns 0.009 um2 for moving the kick from about -0.6 mV to -1.7 mV. The deck's PD has no wiring capacitance, so extraction would lower the kick. | Take the reset out of the tie-break. Limit the kick alone to 0.5 LSB. Hold kick and lag to a tolerance in verify, or simulate step 3999. |
| SR6 | low | The tie-break takes the read device to 0.42/0.5 for 0.10 um2. The storage node drops to about 1 fF and the WWL feedthrough rises from 0.07 V to 0.60 V. The ff, 85 C hold falls from 1.91 ms (first pass) to 0.38 ms, which causes SR2. | Floor the read gate area at the first-pass value. |

## Examined without a failing case

- **Read disturb.** The lift is +0.24 V on a stored 1 and +0.40 to 0.44 V on a stored 0, and it goes away after the read. A stored 0 peaks at 0.58 V against 0.68 V (ff, 85 C) and is never misread.
- **WWL edge.** A 2 ns edge writes the same level as a 20 ns one.
- **retention0.** The storage node settles at 0.06 to 0.16 V.
- **Planted tail fault.** At 2.9/7.2 the current falls 5.8x to 21x, and the delay of 3.1 to 3.7 us still fails the row.
- **Least-leaky-corner fault.** The ss to ff hold ratio is 3.2 to 3.9 against the 2.6 that the guard needs, so the fault is caught.
- **Holding only step 3999.** Every term except the lag grows linearly with the target time, and the lag grows more slowly, so the other targets stay within about 0.75 LSB. The nibble at step 3999 is 0000, as at reset.

## Suspected, not shown

- Bus-to-storage-node coupling in the layout. With a 1 fF node, 0.05 fF of coupling gives 0.16 V.
- Yield. In 46 % of 16 x 16 arrays at least one write device lies beyond 3.3 sigma.
- Fill factor. If the bound is held at exactly 15 %, the GDS value may come out below it.
