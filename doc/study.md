# Thesis study

Written by `rhips study` on commit 4b2768d.

This design counts 4096 steps of 1 us with a 12-bit reflected Gray code (`STEP` in `rhips/stimulus.py`), and each pixel stores the low nibble of the word and its cycle in R0. The step, the counter length and the two-stage write follow Chapter 4 of the thesis "CMOS Digital Pixel Sensors with In-Pixel Analog-to-Digital Conversion". This page recomputes the thesis's Equation 4.2 and its 300 pA example from the thesis's own figures and sets each result beside the thesis's stated value and this design. The results are reported, not judged, and every difference is explained below.

You can regenerate the page with `make study`. `rhips study --bits N` (repeatable), `--t-min` and `--t-max` (seconds, such as 100n or 1m) change the first table, and a malformed or out-of-range value is refused with nothing written.

## Step length

Equation 4.2 of the thesis (Section 4.1) gives the counter step as T_step = (T_max - T_min) / 2^N. Section 4.3 sets the range to 100 ns to 1 ms (80 dB by Equation 4.1) and the step to 1 us. The last two columns give the thesis's step and this design's step in units of the recomputed one.

| Range from | T_min | T_max | N | T_step (Eq. 4.2) | Thesis's 1 us in T_step | Design's 1 us in T_step |
|---|---|---|---|---|---|---|
| the thesis (Section 4.3) | 100 ns | 1 ms | 10 | 976.5 ns | 1.024 | 1.024 |
| the thesis (Section 4.3) | 100 ns | 1 ms | 11 | 488.2 ns | 2.048 | 2.048 |
| the thesis (Section 4.3) | 100 ns | 1 ms | 12 | 244.1 ns | 4.096 | 4.096 |
| this design's frame | 0 s | 4.096 ms | 10 | 4 us | 0.250 | 0.250 |
| this design's frame | 0 s | 4.096 ms | 11 | 2 us | 0.500 | 0.500 |
| this design's frame | 0 s | 4.096 ms | 12 | 1 us | 1.000 | 1.000 |

The thesis's 1 us step is Equation 4.2 at 10 bits rounded up, not at the 12 bits of its counter. A 12-bit counter of 1 us steps runs for 4.096 ms, which is also this design's frame, so the design keeps the thesis's step and counter and takes the longer range that they give.

## Range and node capacitance

Section 4.3 states that the target range is "from 100 nA to 1 pA, corresponding to 100 ns to 1 ms of the integration time". The thesis gives no node capacitance for its Chapter 4 pixel. Its swing is VDD - VREF = 1.8 - 1.5 = 0.3 V, from the 1.8 V process and the 1.5 V reference of Section 4.3. The table solves t = C dV / I (Equation 3.9 without dark current) for the capacitance at each end, and gives the time at which the other end of the current range would cross with that capacitance.

| Point | Current | Time | C = I t / dV | Other end crosses at |
|---|---|---|---|---|
| bright end | 100 nA | 100 ns | 33.33 fF | 10 ms |
| dim end | 1 pA | 1 ms | 3.333 fF | 10 ns |
| 300 pA example | 300 pA | 11.79 us | 11.79 fF |  |

The current range spans 10^5 (100 dB) and the time range 10^4 (80 dB), so no single node capacitance agrees with both. With the bright end's capacitance a 1 pA pixel crosses only at 10 ms, and with the dim end's a 100 nA pixel crosses at 10 ns. The stated crossing of the 300 pA example includes the comparator delay, so the capacitance that it implies is an upper bound.

## The 300 pA example

Section 4.4 drives the pixel with 300 pA. The comparator flips at 11.79 us, the memory stores 0011, R0 switches at "Cycle 1 (15.5 us)", and the result is 111111100011. Each row below takes a crossing time, finds the step that holds it at the thesis's 1 us step, and stores the low nibble and the R0 cycle as this design does (`rhips.gray`). The decoded step comes from the project's decoder, and the word is written in the thesis's coding.

| Case | Crossing | Step | Nibble (thesis coding) | Cycle recorded | Word (thesis coding) | Decoded step |
|---|---|---|---|---|---|---|
| thesis, as stated | 11.79 us | not stated | 0011 | 1 (R0 at 15.5 us) | 111111100011 | 23 |
| thesis's crossing | 11.79 us | 11 | 0001 | 0 | 111111110001 | 11 |
| bright-end capacitance | 33.33 us | 33 | 1110 | 2 | 111111001110 | 33 |
| dim-end capacitance | 3.333 us | 3 | 1101 | 0 | 111111111101 | 3 |

```
step (us)  6     7     8     9     10    11    12    13    14    15    16    17
D[3:0]     |0101 |0100 |1100 |1101 |1111 |1110 |1010 |1011 |1001 |1000 |1000 |1001
thesis     |1010 |1011 |0011 |0010 |0000 |0001 |0101 |0100 |0110 |0111 |0111 |0110
COMP       ___________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
WWL        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________
CCLK       ______________________________________________________/‾‾‾‾‾\___________
                        ^                     ^
                        A                     B
```

Figure 1. The bus around the example, drawn as text by `rhips study` from `rhips.gray` with the 1 us step of `rhips.stimulus`. D[3:0] is this design's nibble and the row below it the thesis's coding. COMP rises at the stated 11.79 us (B), and A marks step 8, the only step of cycle 0 whose nibble is the stored 0011. CCLK is high during step 15.

## Counter coding

The thesis prints its counter as the bitwise complement of this design's reflected code, starting from all ones. Against Figure 4.1 (steps 0 to 63), 49 printed words match the complement exactly. The other 15 are printed with 13 digits, and each matches once one digit of a run is removed, which the text conversion doubled. The words that the example involves are:

| Step | This design | Thesis coding | Printed in Figure 4.1 |
|---|---|---|---|
| 8 | 000000001100 | 111111110011 | 111111110011 |
| 11 | 000000001110 | 111111110001 | 111111110001 |
| 23 | 000000011100 | 111111100011 | 111111100011 |

## Differences

| Quantity | Thesis | Recomputed | Reason |
|---|---|---|---|
| Step at 100 ns to 1 ms, 12 bits | 1 us | 244.1 ns | Equation 4.2 gives the thesis's 1 us only at 10 bits, because 2^12 steps of 1 us span 4.096 ms, 4.1 times the stated range. |
| Node capacitance | not stated | 3.333 fF to 33.33 fF | The two ends of the range sentence imply capacitances a factor of 10 apart, and the example implies 11.79 fF. |
| 300 pA crossing | 11.79 us | 3.333 us to 33.33 us | The crossing scales with the capacitance, which the thesis leaves open, so only the bracket can be recomputed. The stated time lies inside it and needs 11.79 fF. |
| Step of the crossing | 8 (from the nibble 0011) | 11 | The stored nibble belongs to step 8 (8 to 9 us), 3 steps before the step that holds 11.79 us, and the text does not say when its counter starts. |
| Low nibble (thesis coding) | 0011 | 0001 | The bus carries 0001 during step 11, so the difference follows from the step above. |
| Cycle | 1 | 0 | R0 is written by the CCLK pulse that closes cycle 0 (15 to 16 us, which holds 15.5 us), and this design records that cycle where the thesis names the cycle in which R0 is read. |
| 12-bit word | 111111100011 | 111111110001 | The stated word is step 23 of Figure 4.1 (Cycle 1, row 8), its nibble joined to the upper byte 11111110 of the next cycle. The stored nibble with cycle 0 gives 111111110011 (step 8). |
