# Review cases against the sizer's rules

The sizer's rules were given to a fresh reviewer with only the plan and the locked specification (`change.md` here). The reviewer checked them with short ngspice decks on the sky130 models, at the sizes of the sizer's first run (write 0.42/2.09, read 0.42/0.5, tail 2.9/0.72, reset 1.73/0.5, photodiode 10.9 um) and first-pass sizes elsewhere. Each folder under `decks/` holds the decks of one case. The reviewer's report is `report.md`, and its IDs SR1 to SR6 are the rows of the design review.

| Folder | What the decks show |
|---|---|
| `decks/gc` | the gain cell's hold at 3.0 and 3.3 V and at 85 C, the written level, and a write device with its gate raised by 3.3 sigma |
| `decks/mm` | 60 mismatch samples of the write device's off current at ff and tt |
| `decks/tail` | the tail at L of 0.5, 0.72 and 1 um against the bench's 4.2/2 reference, and stage 1's current in a dark pixel |
| `decks/kick` | the reset kick at the reduced reset width |
| `decks/comp` | the ramp lag of the comparator at the first run's sizes |
| `decks/sense` | the lowest storage level that still reads 1 through a 122 fF read line |

The decks were run by the reviewer; their logs are not kept. Leakage and hold decks set `gmin` and `abstol` to 1e-18.
