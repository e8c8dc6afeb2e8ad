# Change to the plan: how the sizer sizes

The plan's Sizer section says that `rhips size` minimises the pixel area under every binding row at its worst corner, holds the delay to 0.8 us before layout, sizes retention at 3.0 V, and reports the 85 C hold, the dark crossing, the fill factor and the 50 nA current as stretch objectives. The sizer as built makes these choices:

1. Objective. The area that it minimises is the drawn outline of the pixel, from a floorplan model that follows the generator's placement rules: the photodiode and the fire latch sit in a left column, the comparator, the memory, the column lines, the bias drops and the shield spine in a right column whose origin is the larger of the photodiode's and the latch row's right edge. The vertical plan is fixed (30.5 um), so only the photodiode side and the comparator's widest row move the outline. Where the outline does not move, 0.05 um2 per um2 of total gate area breaks the tie, so every device shrinks until a row binds.
2. Fill factor. The fill-factor stretch row (>= 15 %) is held as a lower bound on the photodiode side, because area alone would shrink the photodiode until it binds on nothing. The other stretch rows are reported only.
3. Retention (binding rows retention and retention0) is sized at 3.0 V and 27 C, with the write device's off current raised by a threshold shift of 3.3 sigma (kit mismatch coefficient over the root of its gate area, times its gm/ID at VGS = 0, applied to the whole off current), and with a 122 fF read line (the benches' 100 fF plus 1.4 fF of light shield per pixel of a 16-row column) to set the lowest storage-node level that still reads 1. Target 5 ms, the limit itself.
4. Delay target 0.8 us at 20 mV, at tt, ss and ff and -40, 27 and 85 C, with the stage-1 and COMP wiring scaled from the first-pass pixel's extraction (2.51 fF and 7.34 fF) by route length.
5. Current target 180 nA (90 % of the limit) for the frame average of the worse of a dark pixel and one fired at 2 us, at the same nine points.
6. Offset: model sigma at most 10 mV at each corner at 27 C.
7. Code: the continuous fire-time deviation of the step-3999 target, (crossing + ramp lag) / 1 us minus the middle of the step, with the reset kick, the systematic offset, the dark current and 48 aC of bus charge, held to |deviation| <= 2.0 LSB at tt, ss and ff, 27 C. The decoder's error is floor(0.5 + deviation), so 2.0 leaves 0.5 LSB to the 2 LSB limit. The other seven targets are not held in the optimisation.
8. Worst corners. Each row is sized at the worst point that the named worst-case pick gives at the start point; after each optimisation the picks are redone at the new sizes and any new worst point is added, up to three rounds.
9. Variables and bounds: write L 0.5 to 4 um at W 0.42, read W 0.42 to 2 and L 0.5 to 4, comparator devices W 0.42 to 8.4 (fingers up to 4.2) and L 0.5 to 8, reset W 0.42 to 4.2 at L 0.5, cancel W 0.42 to 1 at L 0.5, photodiode side 8 to 14 um; select and latch stay 0.42/0.5. Sizes snap to 0.01 um.
10. Verification (`rhips size --verify`): the sized schematic is simulated at every corner (retention at 3.0 V and at 3.3 V 27 and 85 C, delay and ramp lag at nine points, offset, kick, current) and each model figure is compared point by point. Retention and the 20 mV delay must land within 40 %. In addition the sizer's figure at the point that it picked as worst must bound the simulation at every point within 40 % (for a min row the claim may not exceed 1.4 times any simulated point; for a max row no simulated point may exceed 1.4 times the claim). This second check is what catches a worst-case pick that takes the least leaky corner.

A first run gave, for example: write 0.42/2.09 with a 0.42/0.5 read device (storage node about 1 fF), a tail of 2.9/0.72 whose dark current at ff -40 C is 184 nA, a reset of 1.73/0.5 whose kick is -1.33 mV, and a 10.9 um photodiode.
