# Code error: model and bench

Written by `python3 -m rhips.measure.code_report` on commit 7e573f5 from the code bench's runs in `build/signoff/pwm_pixel/spec/code`. The model sets its photocurrents as the bench does and predicts the decoded step with its own kick, offset, ramp lag, dark current and bus charge. The bench's reset kick is printed beside it.

| Corner | Target step | Bench decoded | Bench error | Model error | Difference | Bench kick (mV) |
|---|---|---|---|---|---|---|
| tt 27 C | 2 | 2 | +0 | +0 | +0 | -0.383 |
| tt 27 C | 6 | 6 | +0 | +0 | +0 | -0.383 |
| tt 27 C | 18 | 19 | +1 | +0 | -1 | -0.383 |
| tt 27 C | 52 | 53 | +1 | +1 | +0 | -0.383 |
| tt 27 C | 154 | 155 | +1 | +1 | +0 | -0.383 |
| tt 27 C | 456 | 457 | +1 | +1 | +0 | -0.383 |
| tt 27 C | 1350 | 1351 | +1 | +2 | +1 | -0.383 |
| tt 27 C | 3999 | 3998 | -1 | +2 | +3 | -0.383 |
| tt 27 C | 4085 | 4085 | +0 | +2 | +2 | -0.383 |
| ss 27 C | 2 | 2 | +0 | +0 | +0 | -0.426 |
| ss 27 C | 6 | 6 | +0 | +0 | +0 | -0.426 |
| ss 27 C | 18 | 19 | +1 | +0 | -1 | -0.426 |
| ss 27 C | 52 | 53 | +1 | +1 | +0 | -0.426 |
| ss 27 C | 154 | 155 | +1 | +1 | +0 | -0.426 |
| ss 27 C | 456 | 457 | +1 | +1 | +0 | -0.426 |
| ss 27 C | 1350 | 1351 | +1 | +2 | +1 | -0.426 |
| ss 27 C | 3999 | 3998 | -1 | +2 | +3 | -0.426 |
| ss 27 C | 4085 | 4085 | +0 | +1 | +1 | -0.426 |
| ff 27 C | 2 | 2 | +0 | +0 | +0 | -0.337 |
| ff 27 C | 6 | 6 | +0 | +0 | +0 | -0.337 |
| ff 27 C | 18 | 19 | +1 | +0 | -1 | -0.337 |
| ff 27 C | 52 | 53 | +1 | +1 | +0 | -0.337 |
| ff 27 C | 154 | 155 | +1 | +1 | +0 | -0.337 |
| ff 27 C | 456 | 457 | +1 | +1 | +0 | -0.337 |
| ff 27 C | 1350 | 1351 | +1 | +2 | +1 | -0.337 |
| ff 27 C | 3999 | 3998 | -1 | +2 | +3 | -0.337 |
| ff 27 C | 4085 | 4085 | +0 | +2 | +2 | -0.337 |

5 of 27 targets differ by more than 1 LSB:

- tt step 3999: model +2 against bench -1 LSB
- tt step 4085: model +2 against bench +0 LSB
- ss step 3999: model +2 against bench -1 LSB
- ff step 3999: model +2 against bench -1 LSB
- ff step 4085: model +2 against bench +0 LSB
