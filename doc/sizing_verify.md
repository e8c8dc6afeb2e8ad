# Sizer verification

Written by `rhips size --verify` from `sizing/pwm_pixel.toml` on commit f7bfc8c with uncommitted changes, in 192 s on 3 jobs, scope all. Each prediction is compared with a fresh ngspice run of the sized schematic at every corner. Retention and the 20 mV delay must land within 40 %.

| Figure | Corner | Model | Simulation | Unit | Error | Result |
|---|---|---|---|---|---|---|
| read_threshold | tt 27 C 3 V | 0.7527 | 0.7608 | V | -1.1 % |  |
| written | tt 27 C 3 V | 1.796 | 1.709 | V | +5.1 % |  |
| hold | tt 27 C 3 V | 615.6 | 529.8 | ms | +16.2 % | within 40 % |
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
| hold | tt 85 C | 10.81 | 9.976 | ms | +8.3 % | within 40 % |
| hold0 | tt 85 C | never | never | ms |  |  |
| sn0_at_1ms | tt 85 C | 1.977 | 1.907 | V | +3.7 % |  |
| sn0_at_5ms | tt 85 C | 1.449 | 1.363 | V | +6.3 % |  |
| read_threshold | ss 27 C | 0.8184 | 0.8265 | V | -1.0 % |  |
| written | ss 27 C | 2.005 | 1.916 | V | +4.7 % |  |
| hold | ss 27 C | 2079 | 1876 | ms | +10.8 % | within 40 % |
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
| sn0_at_1ms | ff 27 C | 2.048 | 1.966 | V | +4.2 % |  |
| sn0_at_5ms | ff 27 C | 2.027 | 1.943 | V | +4.3 % |  |
| sn0_at_20ms | ff 27 C | 1.949 | 1.857 | V | +5.0 % |  |
| read_threshold | ff 85 C | 0.6082 | 0.6147 | V | -1.1 % |  |
| written | ff 85 C | 2.133 | 2.073 | V | +2.9 % |  |
| hold | ff 85 C | 5.498 | 4.878 | ms | +12.7 % | within 40 % |
| hold0 | ff 85 C | never | never | ms |  |  |
| sn0_at_1ms | ff 85 C | 1.856 | 1.774 | V | +4.7 % |  |
| delay_2mv | tt -40 C | 1.851 | 1.611 | us | +14.9 % |  |
| delay_5mv | tt -40 C | 0.944 | 0.9226 | us | +2.3 % |  |
| delay_10mv | tt -40 C | 0.5384 | 0.5723 | us | -5.9 % |  |
| delay_20mv | tt -40 C | 0.3 | 0.3513 | us | -14.6 % | within 40 % |
| delay_50mv | tt -40 C | 0.1431 | 0.1966 | us | -27.2 % |  |
| delay_100mv | tt -40 C | 0.09529 | 0.1464 | us | -34.9 % |  |
| delay_200mv | tt -40 C | 0.08115 | 0.1282 | us | -36.7 % |  |
| ramp_lag | tt -40 C | 2.319 | 1.313 | us | +76.6 % |  |
| delay_2mv | tt 27 C | 1.996 | 1.77 | us | +12.8 % |  |
| delay_5mv | tt 27 C | 1.035 | 1.035 | us | -0.0 % |  |
| delay_10mv | tt 27 C | 0.5949 | 0.6519 | us | -8.7 % |  |
| delay_20mv | tt 27 C | 0.3338 | 0.4031 | us | -17.2 % | within 40 % |
| delay_50mv | tt 27 C | 0.1569 | 0.2229 | us | -29.6 % |  |
| delay_100mv | tt 27 C | 0.0979 | 0.1583 | us | -38.2 % |  |
| delay_200mv | tt 27 C | 0.07635 | 0.1314 | us | -41.9 % |  |
| ramp_lag | tt 27 C | 2.449 | 1.343 | us | +82.3 % |  |
| offset | tt 27 C | 0.1871 | 0.306 | mV | -38.9 % |  |
| offset_sigma | tt 27 C | 7.173 | 4.774 | mV | +50.2 % |  |
| delay_2mv | tt 85 C | 1.985 | 1.822 | us | +8.9 % |  |
| delay_5mv | tt 85 C | 1.049 | 1.089 | us | -3.6 % |  |
| delay_10mv | tt 85 C | 0.6131 | 0.6965 | us | -12.0 % |  |
| delay_20mv | tt 85 C | 0.3483 | 0.4364 | us | -20.2 % | within 40 % |
| delay_50mv | tt 85 C | 0.1642 | 0.2414 | us | -32.0 % |  |
| delay_100mv | tt 85 C | 0.09949 | 0.1678 | us | -40.7 % |  |
| delay_200mv | tt 85 C | 0.07299 | 0.1335 | us | -45.3 % |  |
| ramp_lag | tt 85 C | 2.418 | 1.258 | us | +92.3 % |  |
| delay_2mv | ss -40 C | 2.037 | 1.7 | us | +19.8 % |  |
| delay_5mv | ss -40 C | 1.043 | 0.9746 | us | +7.0 % |  |
| delay_10mv | ss -40 C | 0.5932 | 0.6041 | us | -1.8 % |  |
| delay_20mv | ss -40 C | 0.3291 | 0.37 | us | -11.1 % | within 40 % |
| delay_50mv | ss -40 C | 0.1571 | 0.2076 | us | -24.3 % |  |
| delay_100mv | ss -40 C | 0.1041 | 0.1544 | us | -32.6 % |  |
| delay_200mv | ss -40 C | 0.08829 | 0.1352 | us | -34.7 % |  |
| ramp_lag | ss -40 C | 2.479 | 1.389 | us | +78.4 % |  |
| delay_2mv | ss 27 C | 2.165 | 1.872 | us | +15.6 % |  |
| delay_5mv | ss 27 C | 1.129 | 1.095 | us | +3.1 % |  |
| delay_10mv | ss 27 C | 0.6511 | 0.6884 | us | -5.4 % |  |
| delay_20mv | ss 27 C | 0.3646 | 0.4253 | us | -14.3 % | within 40 % |
| delay_50mv | ss 27 C | 0.1711 | 0.2339 | us | -26.9 % |  |
| delay_100mv | ss 27 C | 0.1067 | 0.1671 | us | -36.1 % |  |
| delay_200mv | ss 27 C | 0.08305 | 0.1376 | us | -39.7 % |  |
| ramp_lag | ss 27 C | 2.593 | 1.478 | us | +75.4 % |  |
| offset | ss 27 C | 0.178 | 0.288 | mV | -38.2 % |  |
| offset_sigma | ss 27 C | 7.086 | 4.77 | mV | +48.6 % |  |
| delay_2mv | ss 85 C | 2.179 | 1.933 | us | +12.8 % |  |
| delay_5mv | ss 85 C | 1.153 | 1.151 | us | +0.2 % |  |
| delay_10mv | ss 85 C | 0.6751 | 0.7348 | us | -8.1 % |  |
| delay_20mv | ss 85 C | 0.3829 | 0.4595 | us | -16.7 % | within 40 % |
| delay_50mv | ss 85 C | 0.1798 | 0.2535 | us | -29.1 % |  |
| delay_100mv | ss 85 C | 0.109 | 0.1757 | us | -38.0 % |  |
| delay_200mv | ss 85 C | 0.07973 | 0.14 | us | -43.0 % |  |
| ramp_lag | ss 85 C | 2.593 | 1.522 | us | +70.4 % |  |
| delay_2mv | ff -40 C | 1.702 | 1.493 | us | +14.0 % |  |
| delay_5mv | ff -40 C | 0.866 | 0.858 | us | +0.9 % |  |
| delay_10mv | ff -40 C | 0.4909 | 0.5338 | us | -8.0 % |  |
| delay_20mv | ff -40 C | 0.272 | 0.3283 | us | -17.1 % | within 40 % |
| delay_50mv | ff -40 C | 0.1301 | 0.1851 | us | -29.7 % |  |
| delay_100mv | ff -40 C | 0.08658 | 0.139 | us | -37.7 % |  |
| delay_200mv | ff -40 C | 0.07366 | 0.122 | us | -39.6 % |  |
| ramp_lag | ff -40 C | 2.185 | 1.174 | us | +86.1 % |  |
| delay_2mv | ff 27 C | 1.806 | 1.633 | us | +10.5 % |  |
| delay_5mv | ff 27 C | 0.9392 | 0.9608 | us | -2.3 % |  |
| delay_10mv | ff 27 C | 0.5415 | 0.6078 | us | -10.9 % |  |
| delay_20mv | ff 27 C | 0.3034 | 0.3776 | us | -19.6 % | within 40 % |
| delay_50mv | ff 27 C | 0.1426 | 0.2108 | us | -32.3 % |  |
| delay_100mv | ff 27 C | 0.08914 | 0.15 | us | -40.6 % |  |
| delay_200mv | ff 27 C | 0.06942 | 0.1238 | us | -43.9 % |  |
| ramp_lag | ff 27 C | 2.263 | 1.178 | us | +92.1 % |  |
| offset | ff 27 C | 0.2079 | 0.3405 | mV | -38.9 % |  |
| offset_sigma | ff 27 C | 7.178 | 4.787 | mV | +50.0 % |  |
| delay_2mv | ff 85 C | 1.779 | 1.669 | us | +6.6 % |  |
| delay_5mv | ff 85 C | 0.9432 | 1.005 | us | -6.1 % |  |
| delay_10mv | ff 85 C | 0.5534 | 0.6466 | us | -14.4 % |  |
| delay_20mv | ff 85 C | 0.3147 | 0.4079 | us | -22.9 % | within 40 % |
| delay_50mv | ff 85 C | 0.1483 | 0.2279 | us | -34.9 % |  |
| delay_100mv | ff 85 C | 0.09014 | 0.1582 | us | -43.0 % |  |
| delay_200mv | ff 85 C | 0.06608 | 0.1252 | us | -47.2 % |  |
| ramp_lag | ff 85 C | 2.217 | 1.059 | us | +109.3 % |  |
| reset_kick | tt 27 C | -0.511 | -0.3784 | mV | -35.0 % |  |
| current_dark | tt 27 C | 103.4 | 103 | nA | +0.5 % |  |
| current_fired | tt 27 C | 173.1 | 174.1 | nA | -0.6 % |  |
| reset_kick | ss 27 C | -0.5918 | -0.4215 | mV | -40.4 % |  |
| current_dark | ss 27 C | 103.3 | 102.9 | nA | +0.5 % |  |
| current_fired | ss 27 C | 158.8 | 169.3 | nA | -6.2 % |  |
| reset_kick | ff 27 C | -0.4271 | -0.3341 | mV | -27.8 % |  |
| current_dark | ff 27 C | 103.5 | 103.1 | nA | +0.4 % |  |
| current_fired | ff 27 C | 176.8 | 177.7 | nA | -0.5 % |  |

## Worst-point claims

The sizer's figure at the point that it picked as worst must bound the simulation at every point within 40 %.

| Row | Picked point | Predicted | Simulated point | Simulated | Unit | Result |
|---|---|---|---|---|---|---|
| retention_low_supply | ff 27 C 3 V | 218.4 | tt 27 C 3 V | 529.8 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ss 27 C 3 V | 1473 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ff 27 C 3 V | 183.1 | ms | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | tt -40 C | 0.3513 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | tt 27 C | 0.4031 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | tt 85 C | 0.4364 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | ss -40 C | 0.37 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | ss 27 C | 0.4253 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | ss 85 C | 0.4595 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | ff -40 C | 0.3283 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | ff 27 C | 0.3776 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5435 | ff 85 C | 0.4079 | us | bounded |

## Targets

Simulated figures against the sizer's targets (delay) or the limits (retention of a write device 3.3 sigma leaky at 3 V, code with the simulated kick and ramp lag).

| Figure | Point | Simulated | Bound | Unit | Result |
|---|---|---|---|---|---|
| retention, write gate raised 30.1 mV | tt 27 C 3 V | 217.9 | >= 5 | ms | met |
| retention, write gate raised 30.1 mV | ss 27 C 3 V | 607.9 | >= 5 | ms | met |
| retention, write gate raised 30.1 mV | ff 27 C 3 V | 76.97 | >= 5 | ms | met |
| delay at 20 mV, schematic | tt -40 C | 0.3513 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 27 C | 0.4031 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 85 C | 0.4364 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss -40 C | 0.37 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 27 C | 0.4253 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 85 C | 0.4595 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff -40 C | 0.3283 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 27 C | 0.3776 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 85 C | 0.4079 | <= 0.8 | us | met |
| offset sigma, 30 samples | tt 27 C | 4.774 | <= 10 | mV | met |
| offset sigma, 30 samples | ss 27 C | 4.77 | <= 10 | mV | met |
| offset sigma, 30 samples | ff 27 C | 4.787 | <= 10 | mV | met |
| code at step 3999, simulated kick -0.38 mV and lag 1.34 us | tt 27 C | 1 | <= 2 | LSB | met |
| code at step 3999, simulated kick -0.42 mV and lag 1.48 us | ss 27 C | 1 | <= 2 | LSB | met |
| code at step 3999, simulated kick -0.33 mV and lag 1.18 us | ff 27 C | 1 | <= 2 | LSB | met |

