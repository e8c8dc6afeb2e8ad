# Large pixel: the longest comparator devices, two fingers where the height
# allows, and the largest memory, reset and photodiode that still fit.

[reset]
w = 4.2
l = 1.0

[cancel]
w = 1.0
l = 0.5

[photodiode]
side = 14.0

[pair]
w = 6.0
l = 8.0

[load]
w = 6.0
l = 8.0

[tail]
w = 8.4
l = 8.0

[stage2_p]
w = 6.0
l = 8.0

[stage2_n]
w = 8.4
l = 8.0

[stage2_switch]
w = 0.42
l = 0.5

[latch]
w = 0.42
l = 0.5

[write]
w = 0.42
l = 1.3

[read]
w = 1.5
l = 1.9

[select]
w = 0.42
l = 0.5
