# Light on the storage node

A gain cell keeps its 1 as charge on SN, and the only diffusion on SN is the source of the write device. Light that reaches that n+ diffusion discharges SN just as it discharges the photodiode. The review estimated 90 pA for the brightest pixel (0.75 nA/um2 on about 0.12 um2) and a loss of 1 V in 80 us. These runs find how much current SN can take and still read 1 after 5 ms.

## Runs

`hold.cir` writes the weakest 1 of the retention bench through the first-pass gain cell (`lib/parts.spice`). The bus rises 1 us before WWL falls, WWL falls at 2.00 us with a 20 ns edge, and the bus returns to 0 V 50 ns later. A DC current source from SN to ground stands for the parasitic photocurrent and is present for the whole run. The hold runs for 5.1 ms with `gmin` and `abstol` of 1e-18 and a maximum step of 5 us. The deck takes the corner (`CORNER`) and the list of currents (`CURRENTS`) and runs one hold per current. Hold is counted from the end of the WWL edge (2.02 us).

| Run | Corner | Currents on SN |
|---|---|---|
| `case1/hold_light` | tt, 27 C | 0, 0.1, 0.2, 0.5, 0.75, 1, 1.25, 1.5, 2, 5 and 90 pA |
| `case1/hold_fine` | tt, 27 C | 1.55, 1.6, 1.65 and 1.7 pA |
| `case1/hold_ss` | ss, 27 C | 0, 0.5, 1, 1.2, 1.4 and 1.6 pA |
| `case1/hold_ff` | ff, 27 C | 0, 0.5, 1, 1.2, 1.4 and 1.6 pA |

A stored 1 still reads as 1 while SN stays above the read level from the `case4/read_*` runs (0.902 V at tt, 0.938 V at ss, 0.866 V at ff). You can repeat a run with `./runs.sh case1/hold_light` from the review folder. It writes one waveform per current (`runs/case1/hold_light/sn_0` and on, in the order of the table) and prints the written level, the hold to the corner's read level and SN at 5 ms.

## Results at tt, 27 C

SN is written to 2.104 V.

| Current on SN | SN at 5 ms | Time to 0.902 V |
|---|---|---|
| 0 | 2.028 V | beyond 5 ms |
| 0.1 pA | 1.958 V | beyond 5 ms |
| 0.2 pA | 1.888 V | beyond 5 ms |
| 0.5 pA | 1.677 V | beyond 5 ms |
| 0.75 pA | 1.500 V | beyond 5 ms |
| 1 pA | 1.323 V | beyond 5 ms |
| 1.25 pA | 1.145 V | beyond 5 ms |
| 1.5 pA | 0.967 V | beyond 5 ms |
| 1.55 pA | 0.931 V | beyond 5 ms |
| 1.6 pA | 0.895 V | 4.97 ms |
| 2 pA | 0.595 V | 4.03 ms |
| 5 pA | clamped at -0.15 V | 1.66 ms |
| 90 pA | clamped at -0.26 V | 0.094 ms |

At 90 pA, SN falls from 2.0 V to 1.0 V in 78.4 us, which gives an SN capacitance of 7.06 fF (7.09 fF between 2.0 and 1.5 V, 7.03 fF between 1.5 and 1.0 V). The review's 80 us for 1 V is confirmed. These figures were taken without `abstol`. The deck sets it to 1e-18, and the same run then gives 78.3 us and 7.05 fF (7.08 and 7.02 fF), while every figure in the tables stays the same.

At ss and ff the tolerable current is nearly the same, found by linear interpolation of SN at 5 ms between the 1.4 pA and 1.6 pA runs.

| Corner | SN written | SN at 5 ms, no light | SN at 5 ms, 1.4 pA | SN at 5 ms, 1.6 pA | Tolerable current |
|---|---|---|---|---|---|
| tt | 2.104 V | 2.028 V | | | 1.55 to 1.6 pA (runs) |
| ss | 2.071 V | 2.038 V | 1.044 V | 0.899 V | about 1.55 pA |
| ff | 2.139 V | 1.967 V | 0.981 V | 0.838 V | about 1.56 pA |

## Verdict

The case holds. SN can take at most about 1.55 pA of parasitic photocurrent at 27 C and still read 1 after 5 ms, so the 90 pA estimate for an unshielded cell loses the bit 94 us after WWL falls. The shield must cut the current collected by SN at least 58 times (90 pA to 1.55 pA) for the brightest pixel. The 2 pA shielded level in the suggestion is not enough, while 0.1 pA costs only 70 mV, about 6 % of the 1.2 V between the written level and the read level.

As a hand calculation, the parasitic current scales with the pixel's photocurrent, so a pixel that fires at t_fire collects about 90 pA x 2 us / t_fire. Without a shield, pixels that fire before roughly 2 us x 90 / 1.55 = 116 us would lose their stored 1s before a readout about 4 ms later. The 90 pA figure itself is an estimate of collection efficiency, and the real value needs the layout and a light model.

## Fix

Cover every gain cell with a grounded metal shield, leaving only the photodiode open, and put an n-well ring tied to VDD between the photodiode and the memory to collect carriers that diffuse in the substrate. Keep the SN diffusion at the minimum that the write device needs. The retention bench should get a variant with a current source on SN at the shield's design value, for example 0.5 pA (a third of the 1.55 pA tolerance), so that the shield's requirement is checked at every corner rather than assumed.
