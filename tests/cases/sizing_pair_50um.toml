# Test case: the committed sizing with a 50 um input pair, which needs 12 fingers
# where the comparator layout draws two

[reset]
w = 2.10
l = 0.50

[cancel]
w = 0.42
l = 0.50

[pair]
w = 50.0
l = 2.02

[load]
w = 2.13
l = 3.96

[tail]
w = 8.40
l = 2.00

[stage2_p]
w = 0.85
l = 0.93

[stage2_n]
w = 6.66
l = 2.00

[stage2_switch]
w = 0.42
l = 0.50

[latch]
w = 0.42
l = 0.50

[write]
w = 0.42
l = 2.73

[read]
w = 1.56
l = 0.50

[select]
w = 0.42
l = 0.50

[photodiode]
side = 11.62
