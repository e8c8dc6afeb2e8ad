# Test sizing: the committed sizes with a three-finger tail (12.00/2.00, 4.00 um
# a finger) and a one-finger stage-2 sink (4.20/2.00), which share row A with
# the stage-2 switch. Widths and lengths are in um.

[reset]
w = 2.10
l = 0.50

[cancel]
w = 0.42
l = 0.50

[pair]
w = 3.99
l = 4.72

[load]
w = 1.96
l = 3.82

[tail]
w = 12.00
l = 2.00

[stage2_p]
w = 0.86
l = 1.02

[stage2_n]
w = 4.20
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
side = 11.81
