# Code error: model and bench

Written by `python3 -m rhips.measure.code_report` on commit d77fb29 from the code bench's runs in `/tmp/ci_b6fa577/build/signoff/pwm_pixel/spec/code`. The model sets its photocurrents as the bench does and predicts the decoded step with its own kick, offset, ramp lag, dark current and bus charge. The bench's reset kick is printed beside it.

| Corner | Target step | Bench decoded | Bench error | Model error | Difference | Bench kick (mV) |
|---|---|---|---|---|---|---|
| tt 27 C | 2 | 2 | +0 | +0 | +0 | -0.399 |
| tt 27 C | 6 | 6 | +0 | +0 | +0 | -0.399 |
| tt 27 C | 18 | 18 | +0 | +0 | +0 | -0.399 |
| tt 27 C | 52 | 53 | +1 | +0 | -1 | -0.399 |
| tt 27 C | 154 | 155 | +1 | +1 | +0 | -0.399 |
| tt 27 C | 456 | 457 | +1 | +1 | +0 | -0.399 |
| tt 27 C | 1350 | 1351 | +1 | +1 | +0 | -0.399 |
| tt 27 C | 3999 | 3999 | +0 | +0 | +0 | -0.399 |
| tt 27 C | 4085 | 4086 | +1 | +0 | -1 | -0.399 |
| ss 27 C | 2 | 2 | +0 | +0 | +0 | -0.442 |
| ss 27 C | 6 | 6 | +0 | +0 | +0 | -0.442 |
| ss 27 C | 18 | 19 | +1 | +0 | -1 | -0.442 |
| ss 27 C | 52 | 53 | +1 | +0 | -1 | -0.442 |
| ss 27 C | 154 | 155 | +1 | +1 | +0 | -0.442 |
| ss 27 C | 456 | 457 | +1 | +1 | +0 | -0.442 |
| ss 27 C | 1350 | 1351 | +1 | +1 | +0 | -0.442 |
| ss 27 C | 3999 | 3999 | +0 | +0 | +0 | -0.442 |
| ss 27 C | 4085 | 4086 | +1 | +0 | -1 | -0.442 |
| ff 27 C | 2 | 2 | +0 | +0 | +0 | -0.354 |
| ff 27 C | 6 | 6 | +0 | +0 | +0 | -0.354 |
| ff 27 C | 18 | 18 | +0 | +0 | +0 | -0.354 |
| ff 27 C | 52 | 53 | +1 | +0 | -1 | -0.354 |
| ff 27 C | 154 | 155 | +1 | +1 | +0 | -0.354 |
| ff 27 C | 456 | 457 | +1 | +1 | +0 | -0.354 |
| ff 27 C | 1350 | 1351 | +1 | +1 | +0 | -0.354 |
| ff 27 C | 3999 | 3999 | +0 | +0 | +0 | -0.354 |
| ff 27 C | 4085 | 4086 | +1 | +0 | -1 | -0.354 |

0 of 27 targets differ by more than 1 LSB.

