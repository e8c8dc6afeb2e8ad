# Sizer verification

Written by `rhips size --verify` from `sizing/pwm_pixel.toml` on commit b6fa577, in 475 s on 2 jobs, scope all. Each prediction is compared with a fresh ngspice run of the sized schematic at every corner. Retention and the 20 mV delay must land within 40 %.

| Figure | Corner | Model | Simulation | Unit | Error | Result |
|---|---|---|---|---|---|---|
| read_threshold | tt 27 C 3 V | 0.7527 | 0.7608 | V | -1.1 % |  |
| written | tt 27 C 3 V | 1.796 | 1.709 | V | +5.0 % |  |
| hold | tt 27 C 3 V | 615.6 | 529.8 | ms | +16.2 % | within 40 % |
| hold0 | tt 27 C 3 V | never | never | ms |  |  |
| sn0_at_1ms | tt 27 C 3 V | 1.794 | 1.708 | V | +5.1 % |  |
| sn0_at_5ms | tt 27 C 3 V | 1.787 | 1.7 | V | +5.1 % |  |
| sn0_at_20ms | tt 27 C 3 V | 1.762 | 1.674 | V | +5.3 % |  |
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
| sn0_at_5ms | ff 27 C 3 V | 1.794 | 1.71 | V | +4.9 % |  |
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
| written | ss 27 C | 2.005 | 1.915 | V | +4.7 % |  |
| hold | ss 27 C | 2079 | 1875 | ms | +10.9 % | within 40 % |
| hold0 | ss 27 C | never | never | ms |  |  |
| sn0_at_1ms | ss 27 C | 2.004 | 1.915 | V | +4.7 % |  |
| sn0_at_5ms | ss 27 C | 2.002 | 1.912 | V | +4.7 % |  |
| sn0_at_20ms | ss 27 C | 1.993 | 1.904 | V | +4.7 % |  |
| read_threshold | ss 85 C | 0.7405 | 0.7488 | V | -1.1 % |  |
| written | ss 85 C | 2.088 | 2.015 | V | +3.6 % |  |
| hold | ss 85 C | 18.37 | 17.75 | ms | +3.5 % | within 40 % |
| hold0 | ss 85 C | never | never | ms |  |  |
| sn0_at_1ms | ss 85 C | 2.015 | 1.944 | V | +3.6 % |  |
| sn0_at_5ms | ss 85 C | 1.723 | 1.659 | V | +3.8 % |  |
| read_threshold | ff 27 C | 0.6879 | 0.6942 | V | -0.9 % |  |
| written | ff 27 C | 2.053 | 1.971 | V | +4.1 % |  |
| hold | ff 27 C | 263.1 | 223.8 | ms | +17.6 % | within 40 % |
| hold0 | ff 27 C | never | never | ms |  |  |
| sn0_at_1ms | ff 27 C | 2.048 | 1.965 | V | +4.2 % |  |
| sn0_at_5ms | ff 27 C | 2.027 | 1.942 | V | +4.3 % |  |
| sn0_at_20ms | ff 27 C | 1.949 | 1.857 | V | +5.0 % |  |
| read_threshold | ff 85 C | 0.6082 | 0.6147 | V | -1.1 % |  |
| written | ff 85 C | 2.133 | 2.073 | V | +2.9 % |  |
| hold | ff 85 C | 5.498 | 4.877 | ms | +12.7 % | within 40 % |
| hold0 | ff 85 C | never | never | ms |  |  |
| sn0_at_1ms | ff 85 C | 1.856 | 1.774 | V | +4.7 % |  |
| delay_2mv | tt -40 C | 1.056 | 0.9853 | us | +7.2 % |  |
| delay_5mv | tt -40 C | 0.5608 | 0.5686 | us | -1.4 % |  |
| delay_10mv | tt -40 C | 0.3268 | 0.3559 | us | -8.2 % |  |
| delay_20mv | tt -40 C | 0.1843 | 0.2219 | us | -16.9 % | within 40 % |
| delay_50mv | tt -40 C | 0.08859 | 0.1252 | us | -29.2 % |  |
| delay_100mv | tt -40 C | 0.05851 | 0.09465 | us | -38.2 % |  |
| delay_200mv | tt -40 C | 0.04914 | 0.0826 | us | -40.5 % |  |
| ramp_lag | tt -40 C | 1.173 | 0.8406 | us | +39.6 % |  |
| delay_2mv | tt 27 C | 1.119 | 1.093 | us | +2.4 % |  |
| delay_5mv | tt 27 C | 0.6015 | 0.6422 | us | -6.3 % |  |
| delay_10mv | tt 27 C | 0.353 | 0.4074 | us | -13.3 % |  |
| delay_20mv | tt 27 C | 0.2009 | 0.254 | us | -20.9 % | within 40 % |
| delay_50mv | tt 27 C | 0.09533 | 0.1427 | us | -33.2 % |  |
| delay_100mv | tt 27 C | 0.0597 | 0.1024 | us | -41.7 % |  |
| delay_200mv | tt 27 C | 0.04632 | 0.08355 | us | -44.6 % |  |
| ramp_lag | tt 27 C | 1.225 | 0.8453 | us | +44.9 % |  |
| offset | tt 27 C | 0.2925 | 0.358 | mV | -18.3 % |  |
| offset_sigma | tt 27 C | 7.594 | 6.241 | mV | +21.7 % |  |
| delay_2mv | tt 85 C | 1.104 | 1.132 | us | -2.5 % |  |
| delay_5mv | tt 85 C | 0.6042 | 0.6791 | us | -11.0 % |  |
| delay_10mv | tt 85 C | 0.3596 | 0.4378 | us | -17.9 % |  |
| delay_20mv | tt 85 C | 0.2073 | 0.2769 | us | -25.1 % | within 40 % |
| delay_50mv | tt 85 C | 0.09882 | 0.1542 | us | -35.9 % |  |
| delay_100mv | tt 85 C | 0.06044 | 0.1078 | us | -44.0 % |  |
| delay_200mv | tt 85 C | 0.0445 | 0.08457 | us | -47.4 % |  |
| ramp_lag | tt 85 C | 1.178 | 0.751 | us | +56.9 % |  |
| delay_2mv | ss -40 C | 1.131 | 1.032 | us | +9.7 % |  |
| delay_5mv | ss -40 C | 0.5999 | 0.5955 | us | +0.7 % |  |
| delay_10mv | ss -40 C | 0.3473 | 0.3731 | us | -6.9 % |  |
| delay_20mv | ss -40 C | 0.1956 | 0.2323 | us | -15.8 % | within 40 % |
| delay_50mv | ss -40 C | 0.09437 | 0.1326 | us | -28.8 % |  |
| delay_100mv | ss -40 C | 0.06282 | 0.09877 | us | -36.4 % |  |
| delay_200mv | ss -40 C | 0.05334 | 0.08516 | us | -37.4 % |  |
| ramp_lag | ss -40 C | 1.256 | 0.9727 | us | +29.1 % |  |
| delay_2mv | ss 27 C | 1.2 | 1.145 | us | +4.8 % |  |
| delay_5mv | ss 27 C | 0.6477 | 0.6711 | us | -3.5 % |  |
| delay_10mv | ss 27 C | 0.3806 | 0.4256 | us | -10.6 % |  |
| delay_20mv | ss 27 C | 0.2158 | 0.2656 | us | -18.7 % | within 40 % |
| delay_50mv | ss 27 C | 0.1028 | 0.1487 | us | -30.9 % |  |
| delay_100mv | ss 27 C | 0.06449 | 0.1051 | us | -38.7 % |  |
| delay_200mv | ss 27 C | 0.05041 | 0.08561 | us | -41.1 % |  |
| ramp_lag | ss 27 C | 1.311 | 0.9703 | us | +35.2 % |  |
| offset | ss 27 C | 0.2753 | 0.3365 | mV | -18.2 % |  |
| offset_sigma | ss 27 C | 7.386 | 6.232 | mV | +18.5 % |  |
| delay_2mv | ss 85 C | 1.202 | 1.19 | us | +1.0 % |  |
| delay_5mv | ss 85 C | 0.6597 | 0.7089 | us | -6.9 % |  |
| delay_10mv | ss 85 C | 0.3936 | 0.4565 | us | -13.8 % |  |
| delay_20mv | ss 85 C | 0.2261 | 0.289 | us | -21.8 % | within 40 % |
| delay_50mv | ss 85 C | 0.1078 | 0.1619 | us | -33.4 % |  |
| delay_100mv | ss 85 C | 0.06579 | 0.1128 | us | -41.7 % |  |
| delay_200mv | ss 85 C | 0.04848 | 0.08828 | us | -45.1 % |  |
| ramp_lag | ss 85 C | 1.275 | 0.8732 | us | +46.0 % |  |
| delay_2mv | ff -40 C | 0.9811 | 0.9176 | us | +6.9 % |  |
| delay_5mv | ff -40 C | 0.5195 | 0.5315 | us | -2.3 % |  |
| delay_10mv | ff -40 C | 0.3005 | 0.3335 | us | -9.9 % |  |
| delay_20mv | ff -40 C | 0.1693 | 0.2079 | us | -18.6 % | within 40 % |
| delay_50mv | ff -40 C | 0.08129 | 0.119 | us | -31.7 % |  |
| delay_100mv | ff -40 C | 0.05345 | 0.08903 | us | -40.0 % |  |
| delay_200mv | ff -40 C | 0.04473 | 0.07581 | us | -41.0 % |  |
| ramp_lag | ff -40 C | 1.086 | 0.7365 | us | +47.5 % |  |
| delay_2mv | ff 27 C | 1.016 | 1.015 | us | +0.1 % |  |
| delay_5mv | ff 27 C | 0.5486 | 0.5992 | us | -8.4 % |  |
| delay_10mv | ff 27 C | 0.3225 | 0.382 | us | -15.6 % |  |
| delay_20mv | ff 27 C | 0.1829 | 0.2401 | us | -23.8 % | within 40 % |
| delay_50mv | ff 27 C | 0.08712 | 0.134 | us | -35.0 % |  |
| delay_100mv | ff 27 C | 0.0544 | 0.09539 | us | -43.0 % |  |
| delay_200mv | ff 27 C | 0.04214 | 0.07789 | us | -45.9 % |  |
| ramp_lag | ff 27 C | 1.105 | 0.7282 | us | +51.7 % |  |
| offset | ff 27 C | 0.316 | 0.387 | mV | -18.4 % |  |
| offset_sigma | ff 27 C | 7.617 | 6.251 | mV | +21.9 % |  |
| delay_2mv | ff 85 C | 0.9998 | 1.047 | us | -4.5 % |  |
| delay_5mv | ff 85 C | 0.5497 | 0.6322 | us | -13.0 % |  |
| delay_10mv | ff 85 C | 0.3286 | 0.4098 | us | -19.8 % |  |
| delay_20mv | ff 85 C | 0.1891 | 0.2612 | us | -27.6 % | within 40 % |
| delay_50mv | ff 85 C | 0.09048 | 0.1462 | us | -38.1 % |  |
| delay_100mv | ff 85 C | 0.05521 | 0.1029 | us | -46.3 % |  |
| delay_200mv | ff 85 C | 0.04058 | 0.08062 | us | -49.7 % |  |
| ramp_lag | ff 85 C | 1.06 | 0.618 | us | +71.5 % |  |
| reset_kick | tt 27 C | -0.5079 | -0.3875 | mV | -31.1 % |  |
| current_dark | tt 27 C | 135 | 135.4 | nA | -0.3 % |  |
| current_fired | tt 27 C | 60 | 86.64 | nA | -30.7 % |  |
| current_fired_peak | tt 27 C | 127.3 | 127.4 | nA | -0.0 % |  |
| reset_kick | ss 27 C | -0.5886 | -0.4298 | mV | -36.9 % |  |
| current_dark | ss 27 C | 134 | 134.3 | nA | -0.3 % |  |
| current_fired | ss 27 C | 48.95 | 72.87 | nA | -32.8 % |  |
| current_fired_peak | ss 27 C | 125.6 | 126.1 | nA | -0.4 % |  |
| reset_kick | ff 27 C | -0.424 | -0.344 | mV | -23.3 % |  |
| current_dark | ff 27 C | 136 | 136.5 | nA | -0.4 % |  |
| current_fired | ff 27 C | 72.11 | 98.29 | nA | -26.6 % |  |
| current_fired_peak | ff 27 C | 129 | 128.7 | nA | +0.3 % |  |

## Worst-point claims

The sizer's figure at the point that it picked as worst must bound the simulation at every point within 40 %.

| Row | Picked point | Predicted | Simulated point | Simulated | Unit | Result |
|---|---|---|---|---|---|---|
| retention_low_supply | ff 27 C 3 V | 218.4 | tt 27 C 3 V | 529.8 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ss 27 C 3 V | 1473 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ff 27 C 3 V | 183.1 | ms | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | tt -40 C | 0.2219 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | tt 27 C | 0.254 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | tt 85 C | 0.2769 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | ss -40 C | 0.2323 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | ss 27 C | 0.2656 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | ss 85 C | 0.289 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | ff -40 C | 0.2079 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | ff 27 C | 0.2401 | us | bounded |
| delay | ss 85 C 3.3 V | 0.3398 | ff 85 C | 0.2612 | us | bounded |

## Targets

Simulated figures against the sizer's targets (delay) or the limits (retention of a write device 4.32 sigma leaky at 3 V, code with the simulated kick and ramp lag).

| Figure | Point | Simulated | Bound | Unit | Result |
|---|---|---|---|---|---|
| retention, write gate raised 39.4 mV | tt 27 C 3 V | 166.1 | >= 5 | ms | met |
| retention, write gate raised 39.4 mV | ss 27 C 3 V | 461.9 | >= 5 | ms | met |
| retention, write gate raised 39.4 mV | ff 27 C 3 V | 59.29 | >= 5 | ms | met |
| delay at 20 mV, schematic | tt -40 C | 0.2219 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 27 C | 0.254 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 85 C | 0.2769 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss -40 C | 0.2323 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 27 C | 0.2656 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 85 C | 0.289 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff -40 C | 0.2079 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 27 C | 0.2401 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 85 C | 0.2612 | <= 0.8 | us | met |
| offset sigma, 30 samples | tt 27 C | 6.241 | <= 10 | mV | met |
| offset sigma, 30 samples | ss 27 C | 6.232 | <= 10 | mV | met |
| offset sigma, 30 samples | ff 27 C | 6.251 | <= 10 | mV | met |
| code at step 2 with its crossing anywhere in its step, simulated kick -0.39 mV and lag 0.85 us | tt 27 C | 1 | <= 2 | LSB | met |
| code at step 2 with its crossing anywhere in its step, simulated kick -0.43 mV and lag 0.97 us | ss 27 C | 1 | <= 2 | LSB | met |
| code at step 2 with its crossing anywhere in its step, simulated kick -0.34 mV and lag 0.73 us | ff 27 C | 1 | <= 2 | LSB | met |

