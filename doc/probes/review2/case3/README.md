# Comparator recovery through the reset

After a bright frame, PD sits near 0 V, stage 1 of the comparator is driven hard to one side, COMP is high and the fire latch holds FIRED. The reset must bring COMP back below the latch's set threshold before RST falls, or the latch sets again as soon as it is released and the pixel stores the nibble of step 0.

## Runs

`recovery.cir` holds the first-pass reset and cancel PMOS, the 12 x 12 um photodiode, the two-stage comparator with its 50 nA VBN reference on a 4.2/2 diode, and the NOR fire latch with its WWL inverter. It starts from a fired frame set with `.ic` (PD = 0 V, COMP = 3.3 V, FIRED = 3.3 V, WWL = 0 V) without photocurrent. RST_B falls from 0.1 to 0.3 us, stays low for 2 us, and rises from 2.3 to 2.5 us. RST is the exact complement. The run lasts 10 us with a maximum step of 5 ns. The deck takes the corner, the temperature and the stage-2 sink width as `CORNER`, `TEMP` and `SINKW`. The runs are named `case3/run_CORNER_TEMP_SINKW`, with `m40` for -40 C (6.8/2 as planned, 0.85/2 for about 10 nA), so `./runs.sh case3/run_ss_m40_0.85` from the review folder repeats the last row below. The sink current is printed as `sink_fired`, and the times as `comp_after_rise_us`.

## Results

Times are given relative to the start of the RST_B rising edge (2.3 us), so a negative value means COMP was already low before the reset ended. The sink current is read from the device while the pixel is still fired.

| Corner | Sink W/L | Sink current, fired | COMP below 1.65 V | COMP at 2.3 us | FIRED at 3 us | FIRED at 10 us |
|---|---|---|---|---|---|---|
| tt 27 C | 6.8/2 | 85.9 nA | -2.05 us | 1.3 uV | 18 nV | 17 nV |
| ss 27 C | 6.8/2 | 87.2 nA | -2.05 us | 1.3 uV | 19 nV | 19 nV |
| ff 27 C | 6.8/2 | 84.5 nA | -2.06 us | 1.4 uV | 16 nV | 16 nV |
| ss -40 C | 6.8/2 | 89.5 nA | -2.04 us | 1.1 uV | 17 nV | 15 nV |
| tt 27 C | 0.85/2 | 10.9 nA | -1.88 us | 11.7 uV | 18 nV | 17 nV |
| ss 27 C | 0.85/2 | 9.1 nA | -1.82 us | 13.8 uV | 19 nV | 19 nV |
| ff 27 C | 0.85/2 | 12.9 nA | -1.93 us | 10.0 uV | 15 nV | 16 nV |
| ss -40 C | 0.85/2 | 8.2 nA | -1.66 us | 13.3 uV | 17 nV | 15 nV |

PD crosses VREF 0.18 to 0.19 us into the run, within the RST_B falling edge, and is back at 3.30 V at 2.3 us in every run. COMP falls 0.14 to 0.16 us after RST_B starts to fall with the planned sink, and 0.27 to 0.54 us after it with the 10 nA sink. The latch never sets again.

## Verdict

The case does not hold. The 2.1/0.5 reset PMOS brings PD above VREF within the RST_B falling edge, and COMP is low at least 2.04 us before RST_B rises with the planned sink. Cutting the sink to about 10 nA still leaves 1.66 us at ss and -40 C.

## Fix

No change is needed for the planned circuit. The margin comes from an always-on comparator, so if the comparator is later gated off with FIRED to save current, it is re-enabled only when RST clears the latch. This bench must then be rerun on the gated design, and it should stay in the flow as the check that any sizing of the stage-2 sink or gating scheme still releases COMP before RST falls.
