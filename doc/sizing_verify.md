# Sizer verification

Written by `rhips size --verify` from `sizing/pwm_pixel.toml` on commit 9606a4b, in 245 s on 2 jobs, scope all. Each prediction is compared with a fresh ngspice run of the sized schematic at every corner. Retention and the 20 mV delay must land within 40 %.

| Figure | Corner | Model | Simulation | Unit | Error | Result |
|---|---|---|---|---|---|---|
| read_threshold | tt 27 C 3 V | 0.7527 | 0.7608 | V | -1.1 % |  |
| written | tt 27 C 3 V | 1.796 | 1.709 | V | +5.0 % |  |
| hold | tt 27 C 3 V | 615.6 | 529.8 | ms | +16.2 % | within 40 % |
| hold0 | tt 27 C 3 V | never | never | ms |  |  |
| sn0_at_1ms | tt 27 C 3 V | 1.794 | 1.708 | V | +5.1 % |  |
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
| sn0_at_5ms | ff 27 C 3 V | 1.794 | 1.709 | V | +4.9 % |  |
| sn0_at_20ms | ff 27 C 3 V | 1.716 | 1.624 | V | +5.7 % |  |
| read_threshold | tt 27 C | 0.7538 | 0.7608 | V | -0.9 % |  |
| written | tt 27 C | 2.029 | 1.943 | V | +4.4 % |  |
| hold | tt 27 C | 752.5 | 659.8 | ms | +14.0 % | within 40 % |
| hold0 | tt 27 C | never | never | ms |  |  |
| sn0_at_1ms | tt 27 C | 2.027 | 1.941 | V | +4.4 % |  |
| sn0_at_5ms | tt 27 C | 2.02 | 1.934 | V | +4.5 % |  |
| sn0_at_20ms | tt 27 C | 1.995 | 1.907 | V | +4.6 % |  |
| read_threshold | tt 85 C | 0.6744 | 0.6821 | V | -1.1 % |  |
| written | tt 85 C | 2.11 | 2.044 | V | +3.2 % |  |
| hold | tt 85 C | 10.81 | 9.975 | ms | +8.3 % | within 40 % |
| hold0 | tt 85 C | never | never | ms |  |  |
| sn0_at_1ms | tt 85 C | 1.977 | 1.907 | V | +3.7 % |  |
| sn0_at_5ms | tt 85 C | 1.449 | 1.362 | V | +6.3 % |  |
| read_threshold | ss 27 C | 0.8184 | 0.8265 | V | -1.0 % |  |
| written | ss 27 C | 2.005 | 1.915 | V | +4.7 % |  |
| hold | ss 27 C | 2079 | 1875 | ms | +10.9 % | within 40 % |
| hold0 | ss 27 C | never | never | ms |  |  |
| sn0_at_1ms | ss 27 C | 2.004 | 1.915 | V | +4.7 % |  |
| sn0_at_5ms | ss 27 C | 2.002 | 1.912 | V | +4.7 % |  |
| sn0_at_20ms | ss 27 C | 1.993 | 1.904 | V | +4.7 % |  |
| read_threshold | ss 85 C | 0.7405 | 0.7488 | V | -1.1 % |  |
| written | ss 85 C | 2.088 | 2.016 | V | +3.6 % |  |
| hold | ss 85 C | 18.37 | 17.75 | ms | +3.5 % | within 40 % |
| hold0 | ss 85 C | never | never | ms |  |  |
| sn0_at_1ms | ss 85 C | 2.015 | 1.944 | V | +3.6 % |  |
| sn0_at_5ms | ss 85 C | 1.723 | 1.66 | V | +3.8 % |  |
| read_threshold | ff 27 C | 0.6879 | 0.6942 | V | -0.9 % |  |
| written | ff 27 C | 2.053 | 1.971 | V | +4.1 % |  |
| hold | ff 27 C | 263.1 | 223.9 | ms | +17.6 % | within 40 % |
| hold0 | ff 27 C | never | never | ms |  |  |
| sn0_at_1ms | ff 27 C | 2.048 | 1.966 | V | +4.2 % |  |
| sn0_at_5ms | ff 27 C | 2.027 | 1.943 | V | +4.3 % |  |
| sn0_at_20ms | ff 27 C | 1.949 | 1.857 | V | +5.0 % |  |
| read_threshold | ff 85 C | 0.6082 | 0.6147 | V | -1.1 % |  |
| written | ff 85 C | 2.133 | 2.073 | V | +2.9 % |  |
| hold | ff 85 C | 5.498 | 4.879 | ms | +12.7 % | within 40 % |
| hold0 | ff 85 C | never | never | ms |  |  |
| sn0_at_1ms | ff 85 C | 1.856 | 1.774 | V | +4.6 % |  |
| delay_2mv | tt -40 C | 1.674 | 1.529 | us | +9.4 % |  |
| delay_5mv | tt -40 C | 0.8584 | 0.852 | us | +0.8 % |  |
| delay_10mv | tt -40 C | 0.4912 | 0.5237 | us | -6.2 % |  |
| delay_20mv | tt -40 C | 0.2739 | 0.3221 | us | -15.0 % | within 40 % |
| delay_50mv | tt -40 C | 0.1303 | 0.1832 | us | -28.9 % |  |
| delay_100mv | tt -40 C | 0.08595 | 0.1359 | us | -36.8 % |  |
| delay_200mv | tt -40 C | 0.07239 | 0.1143 | us | -36.7 % |  |
| ramp_lag | tt -40 C | 2.097 | 1.545 | us | +35.7 % |  |
| delay_2mv | tt 27 C | 1.775 | 1.7 | us | +4.4 % |  |
| delay_5mv | tt 27 C | 0.9209 | 0.9642 | us | -4.5 % |  |
| delay_10mv | tt 27 C | 0.5301 | 0.6004 | us | -11.7 % |  |
| delay_20mv | tt 27 C | 0.2978 | 0.3713 | us | -19.8 % | within 40 % |
| delay_50mv | tt 27 C | 0.1398 | 0.2067 | us | -32.4 % |  |
| delay_100mv | tt 27 C | 0.08713 | 0.1468 | us | -40.7 % |  |
| delay_200mv | tt 27 C | 0.06766 | 0.1164 | us | -41.9 % |  |
| ramp_lag | tt 27 C | 2.209 | 1.64 | us | +34.7 % |  |
| offset | tt 27 C | 0.1802 | 0.249 | mV | -27.6 % |  |
| offset_sigma | tt 27 C | 7.18 | 6.007 | mV | +19.5 % |  |
| delay_2mv | tt 85 C | 1.76 | 1.764 | us | -0.2 % |  |
| delay_5mv | tt 85 C | 0.929 | 1.021 | us | -9.0 % |  |
| delay_10mv | tt 85 C | 0.5425 | 0.6459 | us | -16.0 % |  |
| delay_20mv | tt 85 C | 0.3085 | 0.4042 | us | -23.7 % | within 40 % |
| delay_50mv | tt 85 C | 0.1454 | 0.2253 | us | -35.5 % |  |
| delay_100mv | tt 85 C | 0.08824 | 0.1567 | us | -43.7 % |  |
| delay_200mv | tt 85 C | 0.06481 | 0.1201 | us | -46.0 % |  |
| ramp_lag | tt 85 C | 2.191 | 1.6 | us | +36.9 % |  |
| delay_2mv | ss -40 C | 1.797 | 1.617 | us | +11.1 % |  |
| delay_5mv | ss -40 C | 0.9237 | 0.9005 | us | +2.6 % |  |
| delay_10mv | ss -40 C | 0.5265 | 0.553 | us | -4.8 % |  |
| delay_20mv | ss -40 C | 0.2927 | 0.3389 | us | -13.6 % | within 40 % |
| delay_50mv | ss -40 C | 0.1398 | 0.1927 | us | -27.4 % |  |
| delay_100mv | ss -40 C | 0.09247 | 0.1439 | us | -35.7 % |  |
| delay_200mv | ss -40 C | 0.07823 | 0.1205 | us | -35.1 % |  |
| ramp_lag | ss -40 C | 2.211 | 1.629 | us | +35.7 % |  |
| delay_2mv | ss 27 C | 1.9 | 1.803 | us | +5.4 % |  |
| delay_5mv | ss 27 C | 0.9927 | 1.021 | us | -2.7 % |  |
| delay_10mv | ss 27 C | 0.5737 | 0.634 | us | -9.5 % |  |
| delay_20mv | ss 27 C | 0.3216 | 0.3909 | us | -17.7 % | within 40 % |
| delay_50mv | ss 27 C | 0.1512 | 0.2172 | us | -30.4 % |  |
| delay_100mv | ss 27 C | 0.09433 | 0.1549 | us | -39.1 % |  |
| delay_200mv | ss 27 C | 0.07334 | 0.1231 | us | -40.4 % |  |
| ramp_lag | ss 27 C | 2.313 | 1.76 | us | +31.4 % |  |
| offset | ss 27 C | 0.1755 | 0.233 | mV | -24.7 % |  |
| offset_sigma | ss 27 C | 7.014 | 5.993 | mV | +17.0 % |  |
| delay_2mv | ss 85 C | 1.9 | 1.873 | us | +1.4 % |  |
| delay_5mv | ss 85 C | 1.006 | 1.08 | us | -6.8 % |  |
| delay_10mv | ss 85 C | 0.5894 | 0.6811 | us | -13.5 % |  |
| delay_20mv | ss 85 C | 0.3345 | 0.4246 | us | -21.2 % | within 40 % |
| delay_50mv | ss 85 C | 0.1575 | 0.2357 | us | -33.2 % |  |
| delay_100mv | ss 85 C | 0.09566 | 0.1637 | us | -41.6 % |  |
| delay_200mv | ss 85 C | 0.07032 | 0.1256 | us | -44.0 % |  |
| ramp_lag | ss 85 C | 2.317 | 1.759 | us | +31.7 % |  |
| delay_2mv | ff -40 C | 1.541 | 1.426 | us | +8.0 % |  |
| delay_5mv | ff -40 C | 0.7863 | 0.7968 | us | -1.3 % |  |
| delay_10mv | ff -40 C | 0.4467 | 0.4914 | us | -9.1 % |  |
| delay_20mv | ff -40 C | 0.248 | 0.304 | us | -18.4 % | within 40 % |
| delay_50mv | ff -40 C | 0.1185 | 0.1733 | us | -31.6 % |  |
| delay_100mv | ff -40 C | 0.07818 | 0.1294 | us | -39.6 % |  |
| delay_200mv | ff -40 C | 0.06599 | 0.1074 | us | -38.6 % |  |
| ramp_lag | ff -40 C | 1.986 | 1.426 | us | +39.3 % |  |
| delay_2mv | ff 27 C | 1.603 | 1.578 | us | +1.5 % |  |
| delay_5mv | ff 27 C | 0.8336 | 0.8993 | us | -7.3 % |  |
| delay_10mv | ff 27 C | 0.4808 | 0.5623 | us | -14.5 % |  |
| delay_20mv | ff 27 C | 0.2694 | 0.3494 | us | -22.9 % | within 40 % |
| delay_50mv | ff 27 C | 0.1269 | 0.1957 | us | -35.2 % |  |
| delay_100mv | ff 27 C | 0.07928 | 0.1394 | us | -43.1 % |  |
| delay_200mv | ff 27 C | 0.06169 | 0.1103 | us | -44.1 % |  |
| ramp_lag | ff 27 C | 2.046 | 1.496 | us | +36.8 % |  |
| offset | ff 27 C | 0.1994 | 0.269 | mV | -25.9 % |  |
| offset_sigma | ff 27 C | 7.101 | 6.026 | mV | +17.8 % |  |
| delay_2mv | ff 85 C | 1.583 | 1.629 | us | -2.8 % |  |
| delay_5mv | ff 85 C | 0.8387 | 0.9493 | us | -11.7 % |  |
| delay_10mv | ff 85 C | 0.4917 | 0.6039 | us | -18.6 % |  |
| delay_20mv | ff 85 C | 0.2795 | 0.3804 | us | -26.5 % | within 40 % |
| delay_50mv | ff 85 C | 0.132 | 0.2131 | us | -38.1 % |  |
| delay_100mv | ff 85 C | 0.08026 | 0.1483 | us | -45.9 % |  |
| delay_200mv | ff 85 C | 0.05895 | 0.1134 | us | -48.0 % |  |
| ramp_lag | ff 85 C | 2.024 | 1.438 | us | +40.8 % |  |
| reset_kick | tt 27 C | -0.4137 | -0.3257 | mV | -27.0 % |  |
| current_dark | tt 27 C | 97.88 | 98.28 | nA | -0.4 % |  |
| current_fired | tt 27 C | 130.2 | 148 | nA | -12.0 % |  |
| current_fired_peak | tt 27 C | 168.6 | 167.9 | nA | +0.4 % |  |
| reset_kick | ss 27 C | -0.4916 | -0.367 | mV | -34.0 % |  |
| current_dark | ss 27 C | 97.55 | 97.91 | nA | -0.4 % |  |
| current_fired | ss 27 C | 120.2 | 139.2 | nA | -13.6 % |  |
| current_fired_peak | ss 27 C | 166.3 | 165.9 | nA | +0.3 % |  |
| reset_kick | ff 27 C | -0.3321 | -0.2817 | mV | -17.9 % |  |
| current_dark | ff 27 C | 98.17 | 98.66 | nA | -0.5 % |  |
| current_fired | ff 27 C | 140.8 | 155.1 | nA | -9.2 % |  |
| current_fired_peak | ff 27 C | 170.5 | 170 | nA | +0.3 % |  |

## Worst-point claims

The sizer's figure at the point that it picked as worst must bound the simulation at every point within 40 %.

| Row | Picked point | Predicted | Simulated point | Simulated | Unit | Result |
|---|---|---|---|---|---|---|
| retention_low_supply | ff 27 C 3 V | 218.4 | tt 27 C 3 V | 529.8 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ss 27 C 3 V | 1473 | ms | bounded |
| retention_low_supply | ff 27 C 3 V | 218.4 | ff 27 C 3 V | 183.1 | ms | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | tt -40 C | 0.3221 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | tt 27 C | 0.3713 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | tt 85 C | 0.4042 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | ss -40 C | 0.3389 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | ss 27 C | 0.3909 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | ss 85 C | 0.4246 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | ff -40 C | 0.304 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | ff 27 C | 0.3494 | us | bounded |
| delay | ss 85 C 3.3 V | 0.5023 | ff 85 C | 0.3804 | us | bounded |

## Targets

Simulated figures against the sizer's targets (delay) or the limits (retention of a write device 4.32 sigma leaky at 3 V, code with the simulated kick and ramp lag).

| Figure | Point | Simulated | Bound | Unit | Result |
|---|---|---|---|---|---|
| retention, write gate raised 39.4 mV | tt 27 C 3 V | 166.1 | >= 5 | ms | met |
| retention, write gate raised 39.4 mV | ss 27 C 3 V | 462 | >= 5 | ms | met |
| retention, write gate raised 39.4 mV | ff 27 C 3 V | 59.29 | >= 5 | ms | met |
| delay at 20 mV, schematic | tt -40 C | 0.3221 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 27 C | 0.3713 | <= 0.8 | us | met |
| delay at 20 mV, schematic | tt 85 C | 0.4042 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss -40 C | 0.3389 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 27 C | 0.3909 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ss 85 C | 0.4246 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff -40 C | 0.304 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 27 C | 0.3494 | <= 0.8 | us | met |
| delay at 20 mV, schematic | ff 85 C | 0.3804 | <= 0.8 | us | met |
| offset sigma, 30 samples | tt 27 C | 6.007 | <= 10 | mV | met |
| offset sigma, 30 samples | ss 27 C | 5.993 | <= 10 | mV | met |
| offset sigma, 30 samples | ff 27 C | 6.026 | <= 10 | mV | met |
| code at step 3999, simulated kick -0.33 mV and lag 1.64 us | tt 27 C | 1 | <= 2 | LSB | met |
| code at step 3999, simulated kick -0.37 mV and lag 1.76 us | ss 27 C | 1 | <= 2 | LSB | met |
| code at step 3999, simulated kick -0.28 mV and lag 1.50 us | ff 27 C | 1 | <= 2 | LSB | met |

