# Sizing derivation

Written by `rhips size` from `tables` and `signoff/pwm_pixel.limits.toml` on commit b6fa577, in 402 s. Each row gives the model's figure at the point that the worst-case pick chose, the target that the sizer held and the margin to the limit.

| Device | W (um) | L (um) |
|---|---|---|
| reset | 2.10 | 0.50 |
| cancel | 0.42 | 0.50 |
| pair | 2.95 | 4.37 |
| load | 2.22 | 3.29 |
| tail | 10.92 | 2.00 |
| stage2_p | 0.84 | 1.04 |
| stage2_n | 3.89 | 2.00 |
| latch | 0.42 | 0.50 |
| write | 0.42 | 2.73 |
| read | 1.56 | 0.50 |
| select | 0.42 | 0.50 |
| stage2_switch | 0.42 | 0.50 |
| photodiode | 11.57 | 11.57 |

| Row | Equation | Values used at the worst point | Worst point | Predicted | Target | Limit | Margin |
|---|---|---|---|---|---|---|---|
| retention | t = integral of C_SN(V) / I_leak(V) dV, weakest 1 to the read threshold; 3 V, write device 4.32 sigma leaky, 121 fF read line | written 1.820 V, reads 1 down to 0.699 V, C_SN 2.94 fF, I_leak 48.44 fA | ff 27 C 3 V | 68.05 ms | >= 5 ms | >= 5 ms | +1261 % |
| retention0 | same integral for a stored 0 under a bus at VDD; 3 V, write device 4.32 sigma leaky, 121 fF read line | written 1.796 V, reads 1 down to 0.765 V, C_SN 2.91 fF, I_leak 16.22 fA | tt 27 C 3 V | never ms | >= 5 ms | >= 5 ms | unbounded |
| delay | two-node comparator model, 20 mV step, wiring estimated from the floorplan | tail 127.7 nA, C_stage1 6.62 fF incl. 2.13 wiring, C_COMP 12.83 fF incl. 7.65 wiring | ss 85 C 3.3 V | 0.3398 us | <= 0.8 us | <= 1 us | +66 % |
| current | frame average of the worse of a dark pixel and one fired at 2 us, the fired one at its worst PD below VREF | dark 136.4 nA, fired 126.2 nA static at PD 1.29 V | ff -40 C 3.3 V | 136.4 nA | <= 180 nA | <= 200 nA | +32 % |
| offset | sigma = sqrt(2) * hypot(A_n / sqrt(WL_pair), gm_load / gm_pair * A_p / sqrt(WL_load)) | pair 12.89 um2, load 7.30 um2 | ff 27 C 3.3 V | 7.617 mV | <= 8 mV | <= 10 mV | +24 % |
| code | (crossing + ramp lag) / 1 us - ideal crossing, the largest of the eight targets, with kick, offset, dark current and 48 aC of bus charge | step 1350: kick -0.30 mV, offset +0.28 mV, ramp lag 1.23 us | ss 27 C 3.3 V | 0.8381 LSB | <= 1 LSB | <= 2 LSB | +58 % |
| area | outline of the floorplan | 27.89 x 30.50 um | tt 27 C 3.3 V | 850.6 um2 | <= 900 um2 | <= 900 um2 | +5 % |
| fill_factor | drawn photodiode over the outline, held as the photodiode's lower bound | photodiode 133.9 um2 | tt 27 C 3.3 V | 15.74 % | >= 15 % | >= 15 % | +5 % |
| retention_hot (stretch) | retention integral at 85 C and 3.3 V, nominal write device |  | ff 85 C 3.3 V | 5.498 ms | >= 5 ms | >= 5 ms | +10 % |
| retention_low_supply (stretch) | retention integral at 3 V and 27 C, nominal write device |  | ff 27 C 3 V | 218.4 ms | >= 5 ms | >= 5 ms | +4269 % |
| dark_hot (stretch) | integral of C_PD(V) / I_dark(V) dV from VDD to VREF |  | ff 85 C 3.3 V | 3.253 ms | >= 4.13 ms | >= 4.13 ms | -21 % |
| current_low (stretch) | as current |  | ff -40 C 3.3 V | 136.4 nA | <= 50 nA | <= 50 nA | -173 % |
