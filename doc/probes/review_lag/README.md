# Review of the faster comparator

These are the records of the review of the comparator change for late crossings (a three-finger tail and a stage-2 sink switched off by WWL), made before the change was built. The reviewer got the plan, the locked specification and `change.md`, and reported in `report.md`. The design review (`doc/design_review.rst`) holds its findings as LC1 to LC3.

The decks include two netlists that are not committed, because they are extraction output: `pwm_pixel_present.spice`, written by `signoff extract signoff/pwm_pixel.toml pwm_pixel` on commit 251ceda, and `pwm_pixel_proposed.spice`, the same netlist with the edits that `change.md` lists. The decks name them under `/work/review_lag/`, where the review ran. To rerun a deck, write the two netlists there, put a `.spiceinit` with `set num_threads=1` beside the deck and run `ngspice -b` on it. The generators in `tools/` write and run every deck of the review, and `decks/` keeps the decks that the report cites.
