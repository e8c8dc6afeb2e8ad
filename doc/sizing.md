# Sizing derivation

Written by `rhips size` from `tables` and `signoff/pwm_pixel.limits.toml` on commit 9606a4b, in 234 s. Each row gives the model's figure at the point that the worst-case pick chose, the target that the sizer held and the margin to the limit.

| Device | W (um) | L (um) |
|---|---|---|
| reset | 2.10 | 0.50 |
| cancel | 0.42 | 0.50 |
| pair | 3.99 | 4.72 |
| load | 1.96 | 3.82 |
| tail | 7.94 | 2.00 |
| stage2_p | 0.86 | 1.02 |
| stage2_n | 5.84 | 2.00 |
| latch | 0.42 | 0.50 |
| write | 0.42 | 2.73 |
| read | 1.56 | 0.50 |
| select | 0.42 | 0.50 |
| photodiode | 11.81 | 11.81 |

| Row | Equation | Values used at the worst point | Worst point | Predicted | Target | Limit | Margin |
|---|---|---|---|---|---|---|---|
| retention | t = integral of C_SN(V) / I_leak(V) dV, weakest 1 to the read threshold; 3 V, write device 4.32 sigma leaky, 121 fF read line | written 1.820 V, reads 1 down to 0.699 V, C_SN 2.94 fF, I_leak 48.44 fA | ff 27 C 3 V | 68.05 ms | >= 5 ms | >= 5 ms | +1261 % |
| retention0 | same integral for a stored 0 under a bus at VDD; 3 V, write device 4.32 sigma leaky, 121 fF read line | written 1.796 V, reads 1 down to 0.765 V, C_SN 2.91 fF, I_leak 16.22 fA | tt 27 C 3 V | never ms | >= 5 ms | >= 5 ms | unbounded |
| delay | two-node comparator model, 20 mV step, wiring estimated from the floorplan | tail 93.7 nA, C_stage1 7.41 fF incl. 2.42 wiring, C_COMP 13.14 fF incl. 7.73 wiring | ss 85 C 3.3 V | 0.5023 us | <= 0.8 us | <= 1 us | +50 % |
| current | frame average of the worse of a dark pixel and one fired at 2 us, the fired one at its worst PD below VREF | dark 98.2 nA, fired 170.5 nA static at PD 1.29 V | ff 27 C 3.3 V | 170.5 nA | <= 180 nA | <= 200 nA | +15 % |
| offset | sigma = sqrt(2) * hypot(A_n / sqrt(WL_pair), gm_load / gm_pair * A_p / sqrt(WL_load)) | pair 18.83 um2, load 7.49 um2 | tt 27 C 3.3 V | 7.18 mV | <= 8 mV | <= 10 mV | +28 % |
| code | (crossing + ramp lag) / 1 us - middle of step 3999, with kick, offset, dark current and 48 aC of bus charge | step 3999: kick -0.02 mV, offset +0.20 mV, ramp lag 2.08 us | ff 27 C 3.3 V | 1.636 LSB | <= 2 LSB | <= 2 LSB | +18 % |
| area | outline of the floorplan | 28.13 x 30.50 um | tt 27 C 3.3 V | 858 um2 | <= 900 um2 | <= 900 um2 | +5 % |
| fill_factor | drawn photodiode over the outline, held as the photodiode's lower bound | photodiode 139.5 um2 | tt 27 C 3.3 V | 16.26 % | >= 15 % | >= 15 % | +8 % |
| retention_hot (stretch) | retention integral at 85 C and 3.3 V, nominal write device |  | ff 85 C 3.3 V | 5.498 ms | >= 5 ms | >= 5 ms | +10 % |
| retention_low_supply (stretch) | retention integral at 3 V and 27 C, nominal write device |  | ff 27 C 3 V | 218.4 ms | >= 5 ms | >= 5 ms | +4269 % |
| dark_hot (stretch) | integral of C_PD(V) / I_dark(V) dV from VDD to VREF |  | ff 85 C 3.3 V | 3.636 ms | >= 4.13 ms | >= 4.13 ms | -12 % |
| current_low (stretch) | as current |  | ff 27 C 3.3 V | 170.5 nA | <= 50 nA | <= 50 nA | -241 % |
