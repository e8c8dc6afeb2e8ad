# Sizer verification

Written by `rhips size --verify` from `sizing/pwm_pixel.toml` on commit c313de4 with uncommitted changes, in 297 s on 7 jobs, scope all. Each prediction is compared with a fresh ngspice run of the sized schematic at every corner. Retention and the 20 mV delay must land within 40 %.

| Figure | Corner | Model | Simulation | Unit | Error | Result |
|---|---|---|---|---|---|---|
| read_threshold | tt 27 C 3 V | 0.7527 | 0.7608 | V | -1.1 % |  |
| written | tt 27 C 3 V | 1.796 | 1.709 | V | +5.1 % |  |
| hold | tt 27 C 3 V | 615.6 | 529.7 | ms | +16.2 % | within 40 % |
| hold0 | tt 27 C 3 V | never | never | ms |  |  |
| sn0_at_1ms | tt 27 C 3 V | 1.794 | 1.707 | V | +5.1 % |  |
| sn0_at_5ms | tt 27 C 3 V | 1.787 | 1.7 | V | +5.1 % |  |
| sn0_at_20ms | tt 27 C 3 V | 1.762 | 1.673 | V | +5.3 % |  |
| read_threshold | ss 27 C 3 V | 0.817 | 0.8264 | V | -1.1 % |  |
| written | ss 27 C 3 V | 1.771 | 1.681 | V | +5.3 % |  |
| hold | ss 27 C 3 V | 1671 | 1473 | ms | +13.4 % | within 40 % |
| hold0 | ss 27 C 3 V | never | never | ms |  |  |
| sn0_at_1ms | ss 27 C 3 V | 1.77 | 1.681 | V | +5.3 % |  |
| sn0_at_5ms | ss 27 C 3 V | 1.768 | 1.678 | V | +5.3 % |  |
| sn0_at_20ms | ss 27 C 3 V | 1.759 | 1.67 | V | +5.4 % |  |
| read_threshold | ff 27 C 3 V | 0.687 | 0.6943 | V | -1.0 % |  |
| written | ff 27 C 3 V | 1.82 | 1.738 | V | +4.7 % |  |
| hold | ff 27 C 3 V | 218.4 | 183.1 | ms | +19.3 % | within 40 % |
| hold0 | ff 27 C 3 V | never | never | ms |  |  |
| sn0_at_1ms | ff 27 C 3 V | 1.815 | 1.732 | V | +4.8 % |  |
| sn0_at_5ms | ff 27 C 3 V | 1.794 | 1.709 | V | +5.0 % |  |
| sn0_at_20ms | ff 27 C 3 V | 1.716 | 1.624 | V | +5.7 % |  |
| read_threshold | tt 27 C | 0.7538 | 0.7608 | V | -0.9 % |  |
| written | tt 27 C | 2.029 | 1.943 | V | +4.4 % |  |
| hold | tt 27 C | 752.5 | 659.8 | ms | +14.1 % | within 40 % |
| hold0 | tt 27 C | never | never | ms |  |  |
| sn0_at_1ms | tt 27 C | 2.027 | 1.941 | V | +4.4 % |  |
| sn0_at_5ms | tt 27 C | 2.02 | 1.934 | V | +4.5 % |  |
| sn0_at_20ms | tt 27 C | 1.995 | 1.907 | V | +4.6 % |  |
| read_threshold | tt 85 C | 0.6744 | 0.6821 | V | -1.1 % |  |
| written | tt 85 C | 2.11 | 2.044 | V | +3.2 % |  |
| hold | tt 85 C | 10.81 | 9.977 | ms | +8.3 % | within 40 % |
| hold0 | tt 85 C | never | never | ms |  |  |
| sn0_at_1ms | tt 85 C | 1.977 | 1.907 | V | +3.7 % |  |
| sn0_at_5ms | tt 85 C | 1.449 | 1.363 | V | +6.3 % |  |
| read_threshold | ss 27 C | 0.8184 | 0.8265 | V | -1.0 % |  |
| written | ss 27 C | 2.005 | 1.916 | V | +4.7 % |  |
| hold | ss 27 C | 2079 | 1875 | ms | +10.8 % | within 40 % |
| hold0 | ss 27 C | never | never | ms |  |  |
| sn0_at_1ms | ss 27 C | 2.004 | 1.915 | V | +4.7 % |  |
| sn0_at_5ms | ss 27 C | 2.002 | 1.913 | V | +4.7 % |  |
| sn0_at_20ms | ss 27 C | 1.993 | 1.904 | V | +4.7 % |  |
| read_threshold | ss 85 C | 0.7405 | 0.7488 | V | -1.1 % |  |
| written | ss 85 C | 2.088 | 2.016 | V | +3.6 % |  |
| hold | ss 85 C | 18.37 | 17.75 | ms | +3.5 % | within 40 % |
| hold0 | ss 85 C | never | never | ms |  |  |
| sn0_at_1ms | ss 85 C | 2.015 | 1.944 | V | +3.6 % |  |
| sn0_at_5ms | ss 85 C | 1.723 | 1.66 | V | +3.8 % |  |
| read_threshold | ff 27 C | 0.6879 | 0.6942 | V | -0.9 % |  |
| written | ff 27 C | 2.053 | 1.971 | V | +4.1 % |  |
| hold | ff 27 C | 263.1 | 223.8 | ms | +17.6 % | within 40 % |
| hold0 | ff 27 C | never | never | ms |  |  |
| sn0_at_1ms | ff 27 C | 2.048 | 1.965 | V | +4.2 % |  |
| sn0_at_5ms | ff 27 C | 2.027 | 1.943 | V | +4.3 % |  |
| sn0_at_20ms | ff 27 C | 1.949 | 1.857 | V | +5.0 % |  |
| read_threshold | ff 85 C | 0.6082 | 0.6147 | V | -1.1 % |  |
| written | ff 85 C | 2.133 | 2.073 | V | +2.9 % |  |
| hold | ff 85 C | 5.498 | 4.878 | ms | +12.7 % | within 40 % |
| hold0 | ff 85 C | never | never | ms |  |  |
| sn0_at_1ms | ff 85 C | 1.856 | 1.774 | V | +4.6 % |  |
| delay_2mv | tt -40 C | 1.826 | 1.584 | us | +15.2 % |  |
| delay_5mv | tt -40 C | 0.9301 | 0.9054 | us | +2.7 % |  |
| delay_10mv | tt -40 C | 0.5301 | 0.5613 | us | -5.6 % |  |
| delay_20mv | tt -40 C | 0.2951 | 0.3444 | us | -14.3 % | within 40 % |
| delay_50mv | tt -40 C | 0.1408 | 0.1937 | us | -27.3 % |  |
| delay_100mv | tt -40 C | 0.09385 | 0.1456 | us | -35.5 % |  |
| delay_200mv | tt -40 C | 0.07994 | 0.1258 | us | -36.4 % |  |
| ramp_lag | tt -40 C | 2.318 | 1.317 | us | +76.0 % |  |
| delay_2mv | tt 27 C | 1.971 | 1.744 | us | +13.0 % |  |
| delay_5mv | tt 27 C | 1.019 | 1.018 | us | +0.1 % |  |
| delay_10mv | tt 27 C | 0.5855 | 0.64 | us | -8.5 % |  |
| delay_20mv | tt 27 C | 0.3286 | 0.3959 | us | -17.0 % | within 40 % |
| delay_50mv | tt 27 C | 0.1544 | 0.2193 | us | -29.6 % |  |
| delay_100mv | tt 27 C | 0.09646 | 0.1566 | us | -38.4 % |  |
| delay_200mv | tt 27 C | 0.07526 | 0.1288 | us | -41.6 % |  |
| ramp_lag | tt 27 C | 2.452 | 1.354 | us | +81.1 % |  |
| offset | tt 27 C | 0.1749 | 0.29 | mV | -39.7 % |  |
| offset_sigma | tt 27 C | 7.199 | 4.798 | mV | +50.0 % |  |
| delay_2mv | tt 85 C | 1.963 | 1.794 | us | +9.4 % |  |
| delay_5mv | tt 85 C | 1.034 | 1.069 | us | -3.3 % |  |
| delay_10mv | tt 85 C | 0.6037 | 0.6832 | us | -11.6 % |  |
| delay_20mv | tt 85 C | 0.3432 | 0.4283 | us | -19.9 % | within 40 % |
| delay_50mv | tt 85 C | 0.1617 | 0.2372 | us | -31.8 % |  |
| delay_100mv | tt 85 C | 0.09814 | 0.1647 | us | -40.4 % |  |
| delay_200mv | tt 85 C | 0.07204 | 0.1314 | us | -45.2 % |  |
| ramp_lag | tt 85 C | 2.428 | 1.279 | us | +89.7 % |  |
| delay_2mv | ss -40 C | 2.01 | 1.636 | us | +22.9 % |  |
| delay_5mv | ss -40 C | 1.027 | 0.9404 | us | +9.2 % |  |
| delay_10mv | ss -40 C | 0.5833 | 0.5842 | us | -0.2 % |  |
| delay_20mv | ss -40 C | 0.3236 | 0.3581 | us | -9.6 % | within 40 % |
| delay_50mv | ss -40 C | 0.1545 | 0.2013 | us | -23.2 % |  |
| delay_100mv | ss -40 C | 0.1024 | 0.1515 | us | -32.4 % |  |
| delay_200mv | ss -40 C | 0.08685 | 0.1323 | us | -34.3 % |  |
| ramp_lag | ss -40 C | 2.476 | 1.374 | us | +80.3 % |  |
| delay_2mv | ss 27 C | 2.136 | 1.796 | us | +19.0 % |  |
| delay_5mv | ss 27 C | 1.111 | 1.052 | us | +5.6 % |  |
| delay_10mv | ss 27 C | 0.6401 | 0.6632 | us | -3.5 % |  |
| delay_20mv | ss 27 C | 0.3583 | 0.4112 | us | -12.9 % | within 40 % |
| delay_50mv | ss 27 C | 0.1683 | 0.2272 | us | -25.9 % |  |
| delay_100mv | ss 27 C | 0.105 | 0.1624 | us | -35.3 % |  |
| delay_200mv | ss 27 C | 0.08173 | 0.1338 | us | -38.9 % |  |
| ramp_lag | ss 27 C | 2.587 | 1.724 | us | +50.1 % |  |
| offset | ss 27 C | 0.1686 | 0.2715 | mV | -37.9 % |  |
| offset_sigma | ss 27 C | 7.12 | 4.786 | mV | +48.8 % |  |
| delay_2mv | ss 85 C | 2.15 | 1.853 | us | +16.0 % |  |
| delay_5mv | ss 85 C | 1.136 | 1.103 | us | +3.0 % |  |
| delay_10mv | ss 85 C | 0.6642 | 0.7064 | us | -6.0 % |  |
| delay_20mv | ss 85 C | 0.3765 | 0.4435 | us | -15.1 % | within 40 % |
| delay_50mv | ss 85 C | 0.177 | 0.2459 | us | -28.0 % |  |
| delay_100mv | ss 85 C | 0.1073 | 0.1716 | us | -37.5 % |  |
| delay_200mv | ss 85 C | 0.07856 | 0.1357 | us | -42.1 % |  |
| ramp_lag | ss 85 C | 2.591 | 1.633 | us | +58.6 % |  |
| delay_2mv | ff -40 C | 1.684 | 1.476 | us | +14.1 % |  |
| delay_5mv | ff -40 C | 0.8538 | 0.8455 | us | +1.0 % |  |
| delay_10mv | ff -40 C | 0.4833 | 0.5254 | us | -8.0 % |  |
| delay_20mv | ff -40 C | 0.2679 | 0.3238 | us | -17.3 % | within 40 % |
| delay_50mv | ff -40 C | 0.1282 | 0.1829 | us | -29.9 % |  |
| delay_100mv | ff -40 C | 0.08528 | 0.1372 | us | -37.8 % |  |
| delay_200mv | ff -40 C | 0.0726 | 0.1189 | us | -39.0 % |  |
| ramp_lag | ff -40 C | 2.192 | 1.199 | us | +82.8 % |  |
| delay_2mv | ff 27 C | 1.787 | 1.618 | us | +10.4 % |  |
| delay_5mv | ff 27 C | 0.9267 | 0.9481 | us | -2.3 % |  |
| delay_10mv | ff 27 C | 0.5335 | 0.5983 | us | -10.8 % |  |
| delay_20mv | ff 27 C | 0.2986 | 0.3723 | us | -19.8 % | within 40 % |
| delay_50mv | ff 27 C | 0.1405 | 0.2076 | us | -32.3 % |  |
| delay_100mv | ff 27 C | 0.08785 | 0.1476 | us | -40.5 % |  |
| delay_200mv | ff 27 C | 0.06845 | 0.1221 | us | -44.0 % |  |
| ramp_lag | ff 27 C | 2.269 | 1.211 | us | +87.4 % |  |
| offset | ff 27 C | 0.1957 | 0.317 | mV | -38.3 % |  |
| offset_sigma | ff 27 C | 7.212 | 4.8 | mV | +50.3 % |  |
| delay_2mv | ff 85 C | 1.762 | 1.655 | us | +6.5 % |  |
| delay_5mv | ff 85 C | 0.9324 | 0.9921 | us | -6.0 % |  |
| delay_10mv | ff 85 C | 0.5461 | 0.6371 | us | -14.3 % |  |
| delay_20mv | ff 85 C | 0.3102 | 0.4019 | us | -22.8 % | within 40 % |
| delay_50mv | ff 85 C | 0.1463 | 0.2239 | us | -34.6 % |  |
| delay_100mv | ff 85 C | 0.08895 | 0.1556 | us | -42.8 % |  |
| delay_200mv | ff 85 C | 0.06525 | 0.1237 | us | -47.2 % |  |
| ramp_lag | ff 85 C | 2.229 | 1.106 | us | +101.5 % |  |
| reset_kick | tt 27 C | -0.5114 | -0.3787 | mV | -35.0 % |  |
| current_dark | tt 27 C | 103.4 | 103 | nA | +0.5 % |  |
| current_fired | tt 27 C | 172.7 | 175.4 | nA | -1.5 % |  |
| reset_kick | ss 27 C | -0.5921 | -0.4216 | mV | -40.4 % |  |
| current_dark | ss 27 C | 103.3 | 102.9 | nA | +0.5 % |  |
| current_fired | ss 27 C | 158.7 | 170.4 | nA | -6.9 % |  |
| reset_kick | ff 27 C | -0.4276 | -0.3345 | mV | -27.8 % |  |
| current_dark | ff 27 C | 103.5 | 103.1 | nA | +0.4 % |  |
| current_fired | ff 27 C | 178.3 | 179 | nA | -0.4 % |  |

## Worst-point claims

The sizer's figure at the point that it picked as worst must bound the simulation at every point within 40 %.

| Row | Picked point | Predicted | Simulated point | Simulated | Unit | Result |
|---|---|---|---|---|---|---|
| retention_low_supply | ff 27 C 3 V | 218.4 | tt 27 C 3 V | 529.7 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ss 27 C 3 V | 1473 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ff 27 C 3 V | 183.1 | ms | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | tt -40 C | 0.3444 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | tt 27 C | 0.3959 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | tt 85 C | 0.4283 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | ss -40 C | 0.3581 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | ss 27 C | 0.4112 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | ss 85 C | 0.4435 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | ff -40 C | 0.3238 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | ff 27 C | 0.3723 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5393 | ff 85 C | 0.4019 | us | bounded |

## Targets

Simulated figures against the sizer's targets (delay) or the limits (retention of a write device 3.3 sigma leaky at 3 V, code with the simulated kick and ramp lag).

| Figure | Point | Simulated | Bound | Unit | Result |
|---|---|---|---|---|---|
| retention, write gate raised 30.1 mV | tt 27 C 3 V | 217.8 | >= 5 | ms | met |
| retention, write gate raised 30.1 mV | ss 27 C 3 V | 607.9 | >= 5 | ms | met |
| retention, write gate raised 30.1 mV | ff 27 C 3 V | 76.98 | >= 5 | ms | met |
| delay at 20 mV, schematic | tt -40 C | 0.3444 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 27 C | 0.3959 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 85 C | 0.4283 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss -40 C | 0.3581 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 27 C | 0.4112 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 85 C | 0.4435 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff -40 C | 0.3238 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 27 C | 0.3723 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 85 C | 0.4019 | <= 0.8 | us | met |
| offset sigma, 30 samples | tt 27 C | 4.798 | <= 10 | mV | met |
| offset sigma, 30 samples | ss 27 C | 4.786 | <= 10 | mV | met |
| offset sigma, 30 samples | ff 27 C | 4.8 | <= 10 | mV | met |
| code at step 3999, simulated kick -0.38 mV and lag 1.35 us | tt 27 C | 1 | <= 2 | LSB | met |
| code at step 3999, simulated kick -0.42 mV and lag 1.72 us | ss 27 C | 1 | <= 2 | LSB | met |
| code at step 3999, simulated kick -0.33 mV and lag 1.21 us | ff 27 C | 1 | <= 2 | LSB | met |

