# Test case: the first-pass sizes of the plan, kept for hand checks at a fixed point
#
# First-pass sizes for the first generated layout. `rhips size` will replace
# this file with its own output. Widths and lengths are in um, currents in nA.

[reset]
w = 2.1
l = 0.5

[cancel]
w = 0.42
l = 0.5

[photodiode]
side = 12.0

[pair]
w = 4.0
l = 2.0

[load]
w = 2.0
l = 4.0

[tail]
w = 8.4
l = 2.0

[stage2_p]
w = 0.84
l = 1.0

[stage2_n]
w = 6.8
l = 2.0

[stage2_switch]
w = 0.42
l = 0.5

[latch]
w = 0.42
l = 0.5

[write]
w = 0.42
l = 1.5

[read]
w = 1.5
l = 1.5

[select]
w = 0.42
l = 0.5
