# Change under review: a faster comparator for late crossings

## The fault

The code row (12-bit code error of at most 2 LSB for ideal crossings from 2 us to 4 ms) says nothing about where in its 1 us step an ideal crossing lies. The pixel stores the counter word at the moment WWL falls, so an ideal crossing at a fraction f of its step decodes floor(f + d) steps late, where d is the time from the ideal crossing to the WWL fall in microseconds. The row holds for a crossing anywhere in its step only while -2 <= d < 2.

On the present extracted pixel at 27 C, the time from PD crossing VREF to the WWL fall is 2.0 to 2.3 us at tt and ss on the slow ramps of the step-1350 and step-3999 targets (PD falling at about 1.1 and 0.38 mV/us at VREF). Nearly all of it is the comparator's first stage: its output node STAGE1 (about 7.4 fF with wiring) has an output conductance of a few nS, so it follows the input ramp with a time lag of C / g_out, about 2 us. The lag barely depends on the ramp rate (1.1 us at 8 mV/us, 1.6 us at 3.4 mV/us, 2.1 us at 1.1 mV/us and 2.3 us at 0.38 mV/us at tt). The data lines couple about 0.1 fF each into STAGE1, so a bus edge during the lag moves it by tens of millivolts and the fire by a few hundred nanoseconds either way.

## The change

1. The comparator's tail may take three fingers of at most 4.2 um, so that its current can rise from about 95 nA to about 150 nA (W/L up to 12.6/2, mirrored from the bench's 50 nA reference into a 4.2/2 diode). In the present pixel a tail of 1.5 times the present width cut the lag at the 4 ms ramp from 2.3 to 1.4 us at tt and from 2.5 to 1.5 us at ss.
2. Stage 2's sink is gated once the pixel has fired: an NMOS switch (0.42/0.5, gate WWL) sits between COMP and the sink's drain. Before the fire WWL is at VDD and the switch is on. Once WWL falls the sink carries no current, COMP is left high by the driver (or floating high), and the fired pixel draws the tail alone. Without it a fired pixel would draw the larger tail plus the sink, over the 200 nA current row. The sink keeps a single finger (at most 4.2/2, about 50 nA) so that the widened tail fits the comparator's row.
3. The fire latch, the write logic, the four gain cells, R0, the reset and charge-cancel devices and the photodiode are unchanged. The latch sets FIRED from COMP and is cleared by RST, as before.
4. The offset bench, which sweeps PD down through VREF and back up, holds RST at VDD so that the latch stays cleared and the sink stays enabled for the rising trip. The delay bench is unchanged.
5. The sizer holds the fire time of every code target to within 1 LSB of its ideal crossing (it held only the step-3999 target, to 2 LSB from the middle of its step).

## Files

- `pwm_pixel_present.spice`: the present extracted pixel.
- `pwm_pixel_proposed.spice`: the same extraction with the change made by hand: tail widened to 12 um (two 6 um stand-ins for three fingers), one 4.2/2 sink finger, and the switch `Xsw sinkd wwl comp`. Its wiring capacitance is the present layout's, so the new devices' wiring is missing.

Port order of `pwm_pixel`: VDD VSS RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE RRRE RBL0 RBL1 RBL2 RBL3 PRDY. Inner nets can be reached as `xdut.pd`, `xdut.comp`, `xdut.fired`, `xdut.wwl`, `xdut.xcomp_stage1`, `xdut.xcomp_mirror`, `xdut.xcomp_tail`, `xdut.sn0` and so on.
