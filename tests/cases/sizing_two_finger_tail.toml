# PWM pixel sizing
#
# A test sizing: the committed sizing of commit 251ceda, with its two-finger tail of
# 7.94/2.00, and the stage-2 switch added.
# Widths and lengths are in um.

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
w = 7.94
l = 2.00

[stage2_p]
w = 0.86
l = 1.02

[stage2_n]
w = 5.84
l = 2.00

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

[stage2_switch]
w = 0.42
l = 0.50
