# Model check

Written by `rhips models --check` from `tables` and `sizing/pwm_pixel.toml` on commit 3646eca, in 351 s on 2 jobs. Each model is compared with a fresh ngspice run of the schematic pixel. Retention and the 20 mV delay must land within 40 % of simulation. The rows delay_20mv_extracted compare the comparator model, given the wiring that the extraction puts on the first-stage output and on COMP (2.00 and 7.08 fF), with the delay bench on `build/extracted/pwm_pixel.spice`.

| Figure | Corner | Model | Simulation | Unit | Error | Result |
|---|---|---|---|---|---|---|
| read_threshold | tt 27 C | 0.7538 | 0.7608 | V | -0.9 % |  |
| written | tt 27 C | 2.029 | 1.943 | V | +4.4 % |  |
| hold | tt 27 C | 752.5 | 659.7 | ms | +14.1 % | within 40 % |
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
| hold | ff 27 C | 263.1 | 223.8 | ms | +17.6 % | within 40 % |
| hold0 | ff 27 C | never | never | ms |  |  |
| sn0_at_1ms | ff 27 C | 2.048 | 1.965 | V | +4.2 % |  |
| sn0_at_5ms | ff 27 C | 2.027 | 1.942 | V | +4.3 % |  |
| sn0_at_20ms | ff 27 C | 1.949 | 1.857 | V | +5.0 % |  |
| read_threshold | ff 85 C | 0.6082 | 0.6147 | V | -1.1 % |  |
| written | ff 85 C | 2.133 | 2.073 | V | +2.9 % |  |
| hold | ff 85 C | 5.498 | 4.878 | ms | +12.7 % | within 40 % |
| hold0 | ff 85 C | never | never | ms |  |  |
| sn0_at_1ms | ff 85 C | 1.856 | 1.774 | V | +4.7 % |  |
| delay_2mv | tt -40 C | 1.762 | 1.577 | us | +11.8 % |  |
| delay_5mv | tt -40 C | 0.8991 | 0.8802 | us | +2.2 % |  |
| delay_10mv | tt -40 C | 0.512 | 0.5406 | us | -5.3 % |  |
| delay_20mv | tt -40 C | 0.2849 | 0.3306 | us | -13.8 % | within 40 % |
| delay_50mv | tt -40 C | 0.135 | 0.1858 | us | -27.4 % |  |
| delay_100mv | tt -40 C | 0.08868 | 0.1388 | us | -36.1 % |  |
| delay_200mv | tt -40 C | 0.07465 | 0.1195 | us | -37.5 % |  |
| ramp_lag | tt -40 C | 2.202 | 1.563 | us | +40.9 % |  |
| delay_2mv | tt 27 C | 1.862 | 1.751 | us | +6.3 % |  |
| delay_5mv | tt 27 C | 0.9636 | 0.9953 | us | -3.2 % |  |
| delay_10mv | tt 27 C | 0.5531 | 0.6192 | us | -10.7 % |  |
| delay_20mv | tt 27 C | 0.3091 | 0.3818 | us | -19.0 % | within 40 % |
| delay_50mv | tt 27 C | 0.1447 | 0.2109 | us | -31.4 % |  |
| delay_100mv | tt 27 C | 0.08973 | 0.15 | us | -40.2 % |  |
| delay_200mv | tt 27 C | 0.06955 | 0.1222 | us | -43.1 % |  |
| ramp_lag | tt 27 C | 2.302 | 1.686 | us | +36.5 % |  |
| offset | tt 27 C | 0.2047 | 0.2975 | mV | -31.2 % |  |
| offset_sigma | tt 27 C | 7.193 | 5.914 | mV | +21.6 % |  |
| delay_2mv | tt 85 C | 1.841 | 1.813 | us | +1.5 % |  |
| delay_5mv | tt 85 C | 0.9704 | 1.052 | us | -7.8 % |  |
| delay_10mv | tt 85 C | 0.5658 | 0.6652 | us | -14.9 % |  |
| delay_20mv | tt 85 C | 0.32 | 0.4153 | us | -22.9 % | within 40 % |
| delay_50mv | tt 85 C | 0.1503 | 0.2302 | us | -34.7 % |  |
| delay_100mv | tt 85 C | 0.09077 | 0.1593 | us | -43.0 % |  |
| delay_200mv | tt 85 C | 0.06649 | 0.1244 | us | -46.6 % |  |
| ramp_lag | tt 85 C | 2.269 | 1.65 | us | +37.5 % |  |
| delay_2mv | ss -40 C | 1.88 | 1.674 | us | +12.3 % |  |
| delay_5mv | ss -40 C | 0.963 | 0.9334 | us | +3.2 % |  |
| delay_10mv | ss -40 C | 0.5476 | 0.5721 | us | -4.3 % |  |
| delay_20mv | ss -40 C | 0.3033 | 0.3486 | us | -13.0 % | within 40 % |
| delay_50mv | ss -40 C | 0.1442 | 0.1953 | us | -26.2 % |  |
| delay_100mv | ss -40 C | 0.09524 | 0.1456 | us | -34.6 % |  |
| delay_200mv | ss -40 C | 0.08051 | 0.1254 | us | -35.8 % |  |
| ramp_lag | ss -40 C | 2.308 | 1.655 | us | +39.4 % |  |
| delay_2mv | ss 27 C | 1.989 | 1.864 | us | +6.7 % |  |
| delay_5mv | ss 27 C | 1.034 | 1.057 | us | -2.2 % |  |
| delay_10mv | ss 27 C | 0.596 | 0.656 | us | -9.1 % |  |
| delay_20mv | ss 27 C | 0.3335 | 0.4026 | us | -17.2 % | within 40 % |
| delay_50mv | ss 27 C | 0.1558 | 0.2212 | us | -29.6 % |  |
| delay_100mv | ss 27 C | 0.09695 | 0.1573 | us | -38.4 % |  |
| delay_200mv | ss 27 C | 0.07529 | 0.1278 | us | -41.1 % |  |
| ramp_lag | ss 27 C | 2.411 | 1.784 | us | +35.2 % |  |
| offset | ss 27 C | 0.196 | 0.2845 | mV | -31.1 % |  |
| offset_sigma | ss 27 C | 7.034 | 5.9 | mV | +19.2 % |  |
| delay_2mv | ss 85 C | 1.986 | 1.936 | us | +2.6 % |  |
| delay_5mv | ss 85 C | 1.047 | 1.119 | us | -6.5 % |  |
| delay_10mv | ss 85 C | 0.6117 | 0.7045 | us | -13.2 % |  |
| delay_20mv | ss 85 C | 0.3465 | 0.4373 | us | -20.8 % | within 40 % |
| delay_50mv | ss 85 C | 0.1621 | 0.241 | us | -32.7 % |  |
| delay_100mv | ss 85 C | 0.09817 | 0.1666 | us | -41.1 % |  |
| delay_200mv | ss 85 C | 0.07198 | 0.1307 | us | -44.9 % |  |
| ramp_lag | ss 85 C | 2.402 | 1.772 | us | +35.6 % |  |
| delay_2mv | ff -40 C | 1.633 | 1.481 | us | +10.2 % |  |
| delay_5mv | ff -40 C | 0.8292 | 0.8284 | us | +0.1 % |  |
| delay_10mv | ff -40 C | 0.4698 | 0.5097 | us | -7.8 % |  |
| delay_20mv | ff -40 C | 0.2597 | 0.3127 | us | -16.9 % | within 40 % |
| delay_50mv | ff -40 C | 0.1234 | 0.1775 | us | -30.5 % |  |
| delay_100mv | ff -40 C | 0.08136 | 0.1327 | us | -38.7 % |  |
| delay_200mv | ff -40 C | 0.06861 | 0.1139 | us | -39.8 % |  |
| ramp_lag | ff -40 C | 2.104 | 1.468 | us | +43.3 % |  |
| delay_2mv | ff 27 C | 1.699 | 1.637 | us | +3.8 % |  |
| delay_5mv | ff 27 C | 0.8786 | 0.933 | us | -5.8 % |  |
| delay_10mv | ff 27 C | 0.5054 | 0.5826 | us | -13.2 % |  |
| delay_20mv | ff 27 C | 0.2826 | 0.3606 | us | -21.6 % | within 40 % |
| delay_50mv | ff 27 C | 0.1321 | 0.2007 | us | -34.2 % |  |
| delay_100mv | ff 27 C | 0.08237 | 0.1428 | us | -42.3 % |  |
| delay_200mv | ff 27 C | 0.06403 | 0.1155 | us | -44.6 % |  |
| ramp_lag | ff 27 C | 2.167 | 1.572 | us | +37.8 % |  |
| offset | ff 27 C | 0.2167 | 0.3145 | mV | -31.1 % |  |
| offset_sigma | ff 27 C | 7.112 | 5.928 | mV | +20.0 % |  |
| delay_2mv | ff 85 C | 1.678 | 1.686 | us | -0.4 % |  |
| delay_5mv | ff 85 C | 0.8827 | 0.9827 | us | -10.2 % |  |
| delay_10mv | ff 85 C | 0.5162 | 0.624 | us | -17.3 % |  |
| delay_20mv | ff 85 C | 0.2928 | 0.3916 | us | -25.2 % | within 40 % |
| delay_50mv | ff 85 C | 0.1373 | 0.218 | us | -37.0 % |  |
| delay_100mv | ff 85 C | 0.08329 | 0.1518 | us | -45.1 % |  |
| delay_200mv | ff 85 C | 0.06103 | 0.1181 | us | -48.3 % |  |
| ramp_lag | ff 85 C | 2.13 | 1.55 | us | +37.4 % |  |
| reset_kick | tt 27 C | -0.4778 | -0.3704 | mV | -29.0 % |  |
| current_dark | tt 27 C | 97.88 | 98.28 | nA | -0.4 % |  |
| current_fired | tt 27 C | 117.4 | 135.1 | nA | -13.1 % |  |
| current_fired_peak | tt 27 C | 156.3 | 155.7 | nA | +0.4 % |  |
| reset_kick | ss 27 C | -0.5581 | -0.4127 | mV | -35.2 % |  |
| current_dark | ss 27 C | 97.55 | 97.91 | nA | -0.4 % |  |
| current_fired | ss 27 C | 106.7 | 125.3 | nA | -14.8 % |  |
| current_fired_peak | ss 27 C | 153.5 | 153.1 | nA | +0.3 % |  |
| reset_kick | ff 27 C | -0.3939 | -0.3265 | mV | -20.7 % |  |
| current_dark | ff 27 C | 98.17 | 98.66 | nA | -0.5 % |  |
| current_fired | ff 27 C | 128.9 | 143 | nA | -9.9 % |  |
| current_fired_peak | ff 27 C | 158.7 | 158.3 | nA | +0.3 % |  |
| delay_20mv_extracted | tt -40 C | 0.4029 | 0.4508 | us | -10.6 % | within 40 % |
| delay_20mv_extracted | tt 27 C | 0.4384 | 0.5165 | us | -15.1 % | within 40 % |
| delay_20mv_extracted | tt 85 C | 0.4547 | 0.5551 | us | -18.1 % | within 40 % |
| delay_20mv_extracted | ss -40 C | 0.4258 | 0.4738 | us | -10.1 % | within 40 % |
| delay_20mv_extracted | ss 27 C | 0.4671 | 0.5434 | us | -14.0 % | within 40 % |
| delay_20mv_extracted | ss 85 C | 0.4863 | 0.5851 | us | -16.9 % | within 40 % |
| delay_20mv_extracted | ff -40 C | 0.372 | 0.4276 | us | -13.0 % | within 40 % |
| delay_20mv_extracted | ff 27 C | 0.4037 | 0.4899 | us | -17.6 % | within 40 % |
| delay_20mv_extracted | ff 85 C | 0.4192 | 0.5256 | us | -20.2 % | within 40 % |

## Code error of the model

Decoded step minus target step, in LSB, as the code bench will set its photocurrents. No simulation stands beside these yet.

| Corner | step 2 | step 6 | step 18 | step 52 | step 154 | step 456 | step 1350 | step 3999 | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | +0 | +0 | +0 | +1 | +1 | +1 | +1 | +1 | 1 LSB at step 52 |
| ss 27 C | +0 | +0 | +0 | +1 | +1 | +1 | +1 | +1 | 1 LSB at step 52 |
| ff 27 C | +0 | +0 | +0 | +0 | +1 | +1 | +1 | +1 | 1 LSB at step 154 |

