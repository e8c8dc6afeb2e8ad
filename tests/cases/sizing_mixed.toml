# Mixed pixel: a short wide tail and sink beside a long narrow pair, one
# finger in the PMOS row, a narrow read device and a short reset.

[reset]
w = 0.42
l = 0.7

[cancel]
w = 0.7
l = 0.5

[photodiode]
side = 11.0

[pair]
w = 1.2
l = 6.0

[load]
w = 3.0
l = 1.0

[tail]
w = 7.0
l = 0.6

[stage2_p]
w = 2.5
l = 0.8

[stage2_n]
w = 5.6
l = 1.2

[stage2_switch]
w = 0.42
l = 0.5

[latch]
w = 0.42
l = 0.5

[write]
w = 0.42
l = 1.0

[read]
w = 0.8
l = 2.2

[select]
w = 0.42
l = 0.5
