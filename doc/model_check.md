# Model check

Written by `rhips models --check` from `tables` and `sizing/pwm_pixel.toml` on commit e036759, in 243 s on 6 jobs. Each model is compared with a fresh ngspice run of the schematic pixel. Retention and the 20 mV delay must land within 40 % of simulation.

| Figure | Corner | Model | Simulation | Unit | Error | Result |
|---|---|---|---|---|---|---|
| read_threshold | tt 27 C | 0.9047 | 0.9025 | V | +0.2 % |  |
| written | tt 27 C | 2.125 | 2.103 | V | +1.1 % |  |
| hold | tt 27 C | 80.66 | 79.68 | ms | +1.2 % | within 40 % |
| hold0 | tt 27 C | never | never | ms |  |  |
| sn0_at_1ms | tt 27 C | 2.11 | 2.088 | V | +1.1 % |  |
| sn0_at_5ms | tt 27 C | 2.049 | 2.027 | V | +1.1 % |  |
| sn0_at_20ms | tt 27 C | 1.821 | 1.799 | V | +1.2 % |  |
| read_threshold | tt 85 C | 0.849 | 0.843 | V | +0.7 % |  |
| written | tt 85 C | 2.208 | 2.191 | V | +0.8 % |  |
| hold | tt 85 C | 3.669 | 3.652 | ms | +0.5 % | within 40 % |
| hold0 | tt 85 C | never | never | ms |  |  |
| sn0_at_1ms | tt 85 C | 1.837 | 1.82 | V | +0.9 % |  |
| read_threshold | ss 27 C | 0.945 | 0.9389 | V | +0.6 % |  |
| written | ss 27 C | 2.092 | 2.069 | V | +1.1 % |  |
| hold | ss 27 C | 176.4 | 174.7 | ms | +1.0 % | within 40 % |
| hold0 | ss 27 C | never | never | ms |  |  |
| sn0_at_1ms | ss 27 C | 2.085 | 2.063 | V | +1.1 % |  |
| sn0_at_5ms | ss 27 C | 2.059 | 2.037 | V | +1.1 % |  |
| sn0_at_20ms | ss 27 C | 1.961 | 1.939 | V | +1.2 % |  |
| read_threshold | ss 85 C | 0.8839 | 0.8802 | V | +0.4 % |  |
| written | ss 85 C | 2.176 | 2.156 | V | +0.9 % |  |
| hold | ss 85 C | 6.884 | 6.83 | ms | +0.8 % | within 40 % |
| hold0 | ss 85 C | never | never | ms |  |  |
| sn0_at_1ms | ss 85 C | 1.987 | 1.968 | V | +1.0 % |  |
| sn0_at_5ms | ss 85 C | 1.238 | 1.221 | V | +1.4 % |  |
| read_threshold | ff 27 C | 0.872 | 0.8661 | V | +0.7 % |  |
| written | ff 27 C | 2.158 | 2.138 | V | +1.0 % |  |
| hold | ff 27 C | 37.5 | 37.21 | ms | +0.8 % | within 40 % |
| hold0 | ff 27 C | never | never | ms |  |  |
| sn0_at_1ms | ff 27 C | 2.124 | 2.103 | V | +1.0 % |  |
| sn0_at_5ms | ff 27 C | 1.986 | 1.965 | V | +1.0 % |  |
| sn0_at_20ms | ff 27 C | 1.47 | 1.451 | V | +1.3 % |  |
| read_threshold | ff 85 C | 0.8096 | 0.806 | V | +0.4 % |  |
| written | ff 85 C | 2.242 | 2.227 | V | +0.7 % |  |
| hold | ff 85 C | 1.953 | 1.942 | ms | +0.5 % | within 40 % |
| hold0 | ff 85 C | never | never | ms |  |  |
| sn0_at_1ms | ff 85 C | 1.507 | 1.493 | V | +1.0 % |  |
| delay_2mv | tt -40 C | 1.547 | 1.397 | us | +10.7 % |  |
| delay_5mv | tt -40 C | 0.7859 | 0.7857 | us | +0.0 % |  |
| delay_10mv | tt -40 C | 0.4474 | 0.4842 | us | -7.6 % |  |
| delay_20mv | tt -40 C | 0.2489 | 0.2957 | us | -15.8 % | within 40 % |
| delay_50mv | tt -40 C | 0.1191 | 0.1674 | us | -28.9 % |  |
| delay_100mv | tt -40 C | 0.07961 | 0.1254 | us | -36.5 % |  |
| delay_200mv | tt -40 C | 0.06799 | 0.1112 | us | -38.8 % |  |
| ramp_lag | tt -40 C | 2.06 | 1.283 | us | +60.5 % |  |
| delay_2mv | tt 27 C | 1.669 | 1.55 | us | +7.7 % |  |
| delay_5mv | tt 27 C | 0.8582 | 0.8908 | us | -3.7 % |  |
| delay_10mv | tt 27 C | 0.4932 | 0.5569 | us | -11.4 % |  |
| delay_20mv | tt 27 C | 0.2768 | 0.3439 | us | -19.5 % | within 40 % |
| delay_50mv | tt 27 C | 0.1302 | 0.1901 | us | -31.5 % |  |
| delay_100mv | tt 27 C | 0.08177 | 0.1365 | us | -40.1 % |  |
| delay_200mv | tt 27 C | 0.06411 | 0.1139 | us | -43.7 % |  |
| ramp_lag | tt 27 C | 2.186 | 1.336 | us | +63.6 % |  |
| offset | tt 27 C | 0.1638 | 0.246 | mV | -33.4 % |  |
| offset_sigma | tt 27 C | 7.715 | 6.226 | mV | +23.9 % |  |
| delay_2mv | tt 85 C | 1.673 | 1.604 | us | +4.3 % |  |
| delay_5mv | tt 85 C | 0.8765 | 0.9424 | us | -7.0 % |  |
| delay_10mv | tt 85 C | 0.5111 | 0.5994 | us | -14.7 % |  |
| delay_20mv | tt 85 C | 0.2906 | 0.375 | us | -22.5 % | within 40 % |
| delay_50mv | tt 85 C | 0.137 | 0.2075 | us | -34.0 % |  |
| delay_100mv | tt 85 C | 0.08352 | 0.1442 | us | -42.1 % |  |
| delay_200mv | tt 85 C | 0.0616 | 0.1153 | us | -46.6 % |  |
| ramp_lag | tt 85 C | 2.177 | 1.268 | us | +71.7 % |  |
| delay_2mv | ss -40 C | 1.697 | 1.443 | us | +17.6 % |  |
| delay_5mv | ss -40 C | 0.8631 | 0.8165 | us | +5.7 % |  |
| delay_10mv | ss -40 C | 0.4895 | 0.5037 | us | -2.8 % |  |
| delay_20mv | ss -40 C | 0.2719 | 0.3079 | us | -11.7 % | within 40 % |
| delay_50mv | ss -40 C | 0.1301 | 0.1728 | us | -24.7 % |  |
| delay_100mv | ss -40 C | 0.08645 | 0.1304 | us | -33.7 % |  |
| delay_200mv | ss -40 C | 0.07354 | 0.1152 | us | -36.2 % |  |
| ramp_lag | ss -40 C | 2.19 | 1.276 | us | +71.6 % |  |
| delay_2mv | ss 27 C | 1.805 | 1.598 | us | +12.9 % |  |
| delay_5mv | ss 27 C | 0.9349 | 0.9226 | us | +1.3 % |  |
| delay_10mv | ss 27 C | 0.538 | 0.5781 | us | -6.9 % |  |
| delay_20mv | ss 27 C | 0.3009 | 0.3579 | us | -15.9 % | within 40 % |
| delay_50mv | ss 27 C | 0.1418 | 0.1972 | us | -28.1 % |  |
| delay_100mv | ss 27 C | 0.0887 | 0.1412 | us | -37.2 % |  |
| delay_200mv | ss 27 C | 0.06933 | 0.1173 | us | -40.9 % |  |
| ramp_lag | ss 27 C | 2.292 | 1.715 | us | +33.6 % |  |
| offset | ss 27 C | 0.1607 | 0.245 | mV | -34.4 % |  |
| offset_sigma | ss 27 C | 7.663 | 6.207 | mV | +23.4 % |  |
| delay_2mv | ss 85 C | 1.822 | 1.656 | us | +10.0 % |  |
| delay_5mv | ss 85 C | 0.9591 | 0.975 | us | -1.6 % |  |
| delay_10mv | ss 85 C | 0.5599 | 0.6213 | us | -9.9 % |  |
| delay_20mv | ss 85 C | 0.3171 | 0.389 | us | -18.5 % | within 40 % |
| delay_50mv | ss 85 C | 0.1495 | 0.2151 | us | -30.5 % |  |
| delay_100mv | ss 85 C | 0.09083 | 0.1499 | us | -39.4 % |  |
| delay_200mv | ss 85 C | 0.06688 | 0.1202 | us | -44.4 % |  |
| ramp_lag | ss 85 C | 2.304 | 1.667 | us | +38.2 % |  |
| delay_2mv | ff -40 C | 1.433 | 1.31 | us | +9.4 % |  |
| delay_5mv | ff -40 C | 0.7224 | 0.7383 | us | -2.2 % |  |
| delay_10mv | ff -40 C | 0.4079 | 0.4561 | us | -10.6 % |  |
| delay_20mv | ff -40 C | 0.2265 | 0.2796 | us | -19.0 % | within 40 % |
| delay_50mv | ff -40 C | 0.1086 | 0.1588 | us | -31.6 % |  |
| delay_100mv | ff -40 C | 0.07255 | 0.1193 | us | -39.2 % |  |
| delay_200mv | ff -40 C | 0.06207 | 0.1053 | us | -41.0 % |  |
| ramp_lag | ff -40 C | 1.962 | 1.192 | us | +64.6 % |  |
| delay_2mv | ff 27 C | 1.526 | 1.448 | us | +5.4 % |  |
| delay_5mv | ff 27 C | 0.7866 | 0.8349 | us | -5.8 % |  |
| delay_10mv | ff 27 C | 0.4517 | 0.5243 | us | -13.8 % |  |
| delay_20mv | ff 27 C | 0.2525 | 0.3249 | us | -22.3 % | within 40 % |
| delay_50mv | ff 27 C | 0.1192 | 0.1805 | us | -34.0 % |  |
| delay_100mv | ff 27 C | 0.07476 | 0.129 | us | -42.1 % |  |
| delay_200mv | ff 27 C | 0.0586 | 0.107 | us | -45.2 % |  |
| ramp_lag | ff 27 C | 2.04 | 1.223 | us | +66.7 % |  |
| offset | ff 27 C | 0.1831 | 0.266 | mV | -31.1 % |  |
| offset_sigma | ff 27 C | 7.73 | 6.237 | mV | +23.9 % |  |
| delay_2mv | ff 85 C | 1.515 | 1.49 | us | +1.7 % |  |
| delay_5mv | ff 85 C | 0.7966 | 0.8803 | us | -9.5 % |  |
| delay_10mv | ff 85 C | 0.4653 | 0.5625 | us | -17.3 % |  |
| delay_20mv | ff 85 C | 0.2638 | 0.3539 | us | -25.4 % | within 40 % |
| delay_50mv | ff 85 C | 0.1248 | 0.1967 | us | -36.6 % |  |
| delay_100mv | ff 85 C | 0.07601 | 0.1368 | us | -44.4 % |  |
| delay_200mv | ff 85 C | 0.05611 | 0.1097 | us | -48.8 % |  |
| ramp_lag | ff 85 C | 2.014 | 1.133 | us | +77.7 % |  |
| reset_kick | tt 27 C | -0.5412 | -0.3669 | mV | -47.5 % |  |
| current_dark | tt 27 C | 103.4 | 102.9 | nA | +0.5 % |  |
| current_fired | tt 27 C | 164.8 | 173.1 | nA | -4.8 % |  |
| reset_kick | ss 27 C | -0.6147 | -0.4064 | mV | -51.2 % |  |
| current_dark | ss 27 C | 103.3 | 102.8 | nA | +0.5 % |  |
| current_fired | ss 27 C | 151.4 | 166.9 | nA | -9.3 % |  |
| reset_kick | ff 27 C | -0.4658 | -0.3277 | mV | -42.2 % |  |
| current_dark | ff 27 C | 103.5 | 103.1 | nA | +0.4 % |  |
| current_fired | ff 27 C | 177.9 | 177.5 | nA | +0.3 % |  |

## Code error of the model

Decoded step minus target step, in LSB, as the code bench will set its photocurrents. No simulation stands beside these yet.

| Corner | step 2 | step 6 | step 18 | step 52 | step 154 | step 456 | step 1350 | step 3999 | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | +0 | +0 | +0 | +0 | +1 | +1 | +1 | +1 | 1 LSB at step 154 |
| ss 27 C | +0 | +0 | +0 | +1 | +1 | +1 | +1 | +1 | 1 LSB at step 52 |
| ff 27 C | +0 | +0 | +0 | +0 | +1 | +1 | +1 | +1 | 1 LSB at step 154 |

