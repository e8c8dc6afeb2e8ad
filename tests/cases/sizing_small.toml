# Small comparator: every comparator device at the smallest drawable size,
# with a 9 um photodiode. The rest is the first pass.

[reset]
w = 2.1
l = 0.5

[cancel]
w = 0.42
l = 0.5

[photodiode]
side = 9.0

[pair]
w = 0.42
l = 0.5

[load]
w = 0.42
l = 0.5

[tail]
w = 0.42
l = 0.5

[stage2_p]
w = 0.42
l = 0.5

[stage2_n]
w = 0.42
l = 0.5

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
