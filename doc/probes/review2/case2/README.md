# Data bus coupling into PD

The data lines D[3:0] run vertically through every pixel and swing 3.3 V. Any capacitance between a data line and PD shifts PD by C_couple x 3.3 V / C_PD when the line switches. What counts at the crossing is the net change of the bus since PD was released, and the bus is 0000 at step 0. So the shift at the crossing is set by the number of 1s in the low nibble of the Gray word at the crossing step.

## Gray words

Computed with gray(n) = n XOR (n >> 1).

| Step | Gray word | Low nibble | Lines high | Step in cycle |
|---|---|---|---|---|
| 3999 | 100001010000 | 0000 | 0 | 15 (CCLK high) |
| 4010 | 100001111111 | 1111 | 4 | 10 (CCLK low) |

The longest code target (step 3999) therefore sees no data coupling at all, while step 4010 sees all four lines high. The low nibble is 1111 at every step with n mod 32 equal to 10 or 21, so step 3989 is the last such step inside the code bench's range. Note that step 3999 is also the last step of a cycle, so CCLK is high there and any CCLK coupling is included at that target.

## Run

`pd_coupling.cir` holds four copies of the first-pass PD node: reset and cancel PMOS, the 12 x 12 um photodiode, the full comparator with its 50 nA VBN reference, and the fire latch. RST_B is high and RST low, as after the reset. Three copies start at PD = 1.31 V, just above VREF, in the pre-fire state.

| Copy | Coupling | Line |
|---|---|---|
| one | 0.033 fF | steps 0 to 3.3 V at 200 ns |
| four | 0.132 fF (four lines) | steps 0 to 3.3 V at 200 ns |
| ref | 0.132 fF | grounded |
| ramp | 0.132 fF grounded, 100 nA discharge from 3.3 V | none |

The shift is PD at 600 ns minus PD at 190 ns, less the same difference of the reference copy (67 uV of settling). The ramp copy gives the charge Q from 3.3 V to VREF. The deck uses `gmin` of 1e-18 and `reltol` of 1e-5, and takes the corner as `CORNER`. The run `case2/pd_coupling` is at tt and 27 C, and `./runs.sh case2/pd_coupling` from the review folder prints the figures below as `shift_one_mv`, `shift_four_mv`, `c_pd_ff`, `charge_fc` and `c_slope_ff`.

## Results

| Figure | Value |
|---|---|
| PD shift, one line at 0.033 fF | 0.776 mV |
| PD shift, four lines at 0.033 fF each | 3.103 mV |
| C_PD at 1.31 V, from the one-line shift | 140.3 fF |
| Q from 3.3 V to 1.3 V (100 nA x 2.329 us) | 232.9 fC |
| Average C_PD over 3.2 V to 1.4 V | 116.0 fF |

The following are hand calculations from those figures. A target in the middle of step 4010 needs I_ph = Q / 4010.5 us = 58.1 pA. PD then falls through VREF at I_ph / C_PD(1.31 V) = 0.414 mV/us, so one LSB is 0.414 mV at the crossing rather than the 0.5 mV of the average slope. The crossing moves by C_couple x 3.3 V x k / I_ph for k lines high, which does not depend on C_PD.

| Coupling per line | Shift at step 4010 (k = 4) | Code error |
|---|---|---|
| 0.033 fF | 3.10 mV | 7.5 LSB late |
| 4.4 aF | 0.41 mV | 1 LSB late |

The coupling that costs 1 LSB at step 4010 is therefore 4.4 aF per line (17.6 aF for the four lines together). With the ramp lag of 0.76 us already in the 2 LSB budget, even this leaves little room.

For the eight log-spaced targets of the code bench, if they are rounded from 2 x (3999/2)^(i/7), the largest data shift at 0.033 fF per line is 1.26 us at step 1350 (nibble 0101). The bench would report about 1 LSB from the coupling and hide the 7.5 LSB at a 1111 step near the end of the frame.

## Verdict

The case holds if the layout gives each data line more than 4.4 aF to PD. At the review's 0.033 fF per line, a pixel crossing at step 4010 decodes 7.5 steps late, and the code bench cannot see it because its longest target has the nibble 0000. The real coupling cannot be known until the pixel is drawn and extracted, so the size of the error is still open, but the bench's blindness to it is certain.

## Fix

Route D[3:0] away from PD and separate them with a VSS shield wire on the same layer, and require the extracted coupling from each data line (and from CCLK) to PD to be below 4.4 aF. In the code bench, place the longest target on a step whose nibble is 1111 (3989, or 4010 if the range may extend past 3999), and keep 3999 as a second long target so that CCLK coupling is still covered.
