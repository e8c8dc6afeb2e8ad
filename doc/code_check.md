# Code error: model and bench

Written by `python3 -m rhips.measure.code_report` on commit 38bd25e from the code bench's runs in `build/signoff/pwm_pixel/spec/code`. The model sets its photocurrents as the bench does and predicts the decoded step with its own kick, offset, ramp lag, dark current and bus charge. The bench's reset kick is printed beside it.

| Corner | Target step | Bench decoded | Bench error | Model error | Difference | Bench kick (mV) |
|---|---|---|---|---|---|---|
| tt 27 C | 2 | 2 | +0 | +0 | +0 | -0.338 |
| tt 27 C | 6 | 6 | +0 | +0 | +0 | -0.338 |
| tt 27 C | 18 | 19 | +1 | +0 | -1 | -0.338 |
| tt 27 C | 52 | 53 | +1 | +1 | +0 | -0.338 |
| tt 27 C | 154 | 155 | +1 | +1 | +0 | -0.338 |
| tt 27 C | 456 | 458 | +2 | +1 | -1 | -0.338 |
| tt 27 C | 1350 | 1352 | +2 | +2 | +0 | -0.338 |
| tt 27 C | 3999 | 4000 | +1 | +2 | +1 | -0.338 |
| tt 27 C | 4085 | 4086 | +1 | +2 | +1 | -0.338 |
| ss 27 C | 2 | 2 | +0 | +0 | +0 | -0.380 |
| ss 27 C | 6 | 6 | +0 | +0 | +0 | -0.380 |
| ss 27 C | 18 | 19 | +1 | +0 | -1 | -0.380 |
| ss 27 C | 52 | 53 | +1 | +1 | +0 | -0.380 |
| ss 27 C | 154 | 155 | +1 | +1 | +0 | -0.380 |
| ss 27 C | 456 | 458 | +2 | +1 | -1 | -0.380 |
| ss 27 C | 1350 | 1352 | +2 | +2 | +0 | -0.380 |
| ss 27 C | 3999 | 4000 | +1 | +2 | +1 | -0.380 |
| ss 27 C | 4085 | 4086 | +1 | +2 | +1 | -0.380 |
| ff 27 C | 2 | 2 | +0 | +0 | +0 | -0.293 |
| ff 27 C | 6 | 6 | +0 | +0 | +0 | -0.293 |
| ff 27 C | 18 | 19 | +1 | +0 | -1 | -0.293 |
| ff 27 C | 52 | 53 | +1 | +0 | -1 | -0.293 |
| ff 27 C | 154 | 155 | +1 | +1 | +0 | -0.293 |
| ff 27 C | 456 | 458 | +2 | +1 | -1 | -0.293 |
| ff 27 C | 1350 | 1352 | +2 | +1 | -1 | -0.293 |
| ff 27 C | 3999 | 4000 | +1 | +2 | +1 | -0.293 |
| ff 27 C | 4085 | 4086 | +1 | +2 | +1 | -0.293 |

0 of 27 targets differ by more than 1 LSB.

