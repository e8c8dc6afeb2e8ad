# Review of the faster-comparator change

The change widens the comparator tail of `pwm_pixel` to 12/2 (about 150 nA), cuts stage 2's sink to one 4.2/2 finger and gates that sink with an NMOS switch on WWL, so that a fired pixel draws no stage-2 current. It was reviewed on the two netlists in this folder (`pwm_pixel_present.spice`, `pwm_pixel_proposed.spice`) with ngspice 45 and the kit's combined library at tt, ss and ff. Every deck biases the pixel as the benches do (50 nA into a diode-connected 4.2/2 `nfet_g5v0d10v5`, VREF 1.3 V, VDD 3.3 V) and drives every input through 1 kOhm.

For a single pixel the change does what it claims. It passes the current, delay and code rows, and the reset of a fired pixel recovers at every corner and temperature. The faults appear when the pixel sits in an array and shares VBN with the other pixels. The worst is LC1. There, a bright scene leaves VBN tens of millivolts high when RST_B rises, and every dim pixel then decodes 10 to 44 steps late.

## Findings

In the scene decks, one instance stands for each group of identical pixels on the VBN of a 16x16 array with its dummy ring (324 pixels and one reference, as the array bench biases them). The dummy ring is counted as dark pixels. Each instance's VBN pin is driven by a copy of VBN, and the shared node supplies that pin current once for every other pixel of the group. The bright pixels fire at step 2 in the previous frame and again in the measured frame. "VBN at release" is VBN at the RST_B edge, measured from its value before the first frame. Errors are decoded from the stored nibble at the moment WWL fell.

| ID | Severity | Failing case and figures | Deck | Proposed fix |
|---|---|---|---|---|
| LC1 | High | A dim pixel with its ideal crossing at 1350.5 us, in a 16x16 array whose other pixels are bright, decodes +16 LSB at tt (+15 at ss, +17 at ff) against the code row's 2 LSB. With half of the array bright it decodes +10. The same scene with a dark array decodes +1. At step 3999.5 with a bright array it decodes +44 (dark array +2). VBN is +60.3 mV at release (+38.4 mV with half of the array bright), against +7.5 mV (+3.8 mV) for the present pixel, which decodes +3 in both 1350 scenes and +6 at step 3999.5. The dim pixel's PD crosses VREF 14.5 us late (1364.947 us). For a pixel aimed at 52.5 us, PD is already 46.96 mV higher three microseconds into the frame than in a dark array. The charge comes from the fired pixels' reset. A fired pixel's tail node sits at 0 V, because stage 1 has no pull-up once PD is below VREF, and the reset returns it to 1.84 V. The wider tail couples more of that edge into VBN, and with the sink hidden behind the switch, COMP's fall no longer cancels it as the present sink's drain did. A single pixel kicks VBN by +119.8 mV at reset (present +80.1 mV). In the array, the present pixel is back to +13 mV within 0.2 us, while the proposed one holds +87 mV through the 2 us reset. The input device's channel then carries the VBN error onto every floating PD. | `decks/vbnscene_proposed_tt_step1350_bright323/` (with `_bright162`, `_bright0`, the `present` decks, `ss` and `ff`, and `decks/vbnscene_proposed_tt_step3999_bright323/`). The waveform evidence is in `decks/vbnarray_proposed_tt_victim52.5_bright323/` and `decks/vbnkick_proposed_tt_27/`. The generator is `tools/vbn_scene.py`. | Make VBN stiff at the array, so that the kick of a fully fired array settles before RST_B rises. A 1 nF decoupling capacitor on VBN brought the same case to +0.2 mV at release and +2 LSB (`decks/vbnscene_proposed_tt_ideal1350.50_bright323_decap1000p/`). Because 1 nF is large, a buffered VBN driver sized with this scene is the better choice. Moving the switch to the sink's source, so that the sink's drain stays on COMP, helps but is not enough (+24.8 mV, +6 LSB, `decks/vbnscene_sourceswitch_tt_ideal1350.50_bright323/`). Add a bright-scene bench with one dim pixel at steps 1350 and 3999 to sign-off, because the array bench fires only four fast corner pixels and cannot see this. |
| LC2 | Medium | The change says that the sizer holds every code target's fire to within 1 LSB of its ideal crossing, and that the row holds anywhere in the step only while d < 2 us. In the single-pixel code setup at 27 C, WWL falls 1.157 to 1.263 us after the ideal crossing at step 1350 (tt, ss, ff), and a crossing at 0.95 of its step decodes +2 at all three corners. With the array's VBN environment (dark 16x16 array, group decks), d at step 3999 is 2.188 us (tt, ideal 3999.50), 2.046 us (tt, 3999.95), 2.039 us (ss, 3999.85) and 2.013 us (ss, 3999.95). That is past the d < 2 bound, and the printed decodes sit at +2, the row's limit. Loading a single pixel's VBN with the array's gate capacitance alone (32 pF, from 98.5 fF per proposed pixel) raises d at step 3999.95 from 0.604 to 1.265 us, because the lone pixel no longer speeds its own fire through its VBN kick. The rest comes from the other pixels' coupling into the shared VBN. | `decks/code_1350_proposed_ss_phase0.95/`, `decks/vbnscene_proposed_tt_ideal3999.50_bright0/`, `decks/vbnscene_proposed_ss_ideal3999.95_bright0/`, `decks/code_3999_proposed_tt_phase0.95_vbnload32p/` | Size d against a pixel in the array environment, not the lone bench pixel. Put the 32 pF VBN load into the code bench and into `rhips size --verify`, and keep d at or below 1 us at step 3999 there, with more stage-1 current or less STAGE1 capacitance. Shield VBN from the column data lines in the layout. |
| LC3 | Low | A dark pixel now draws 146.8 to 151.9 nA over a frame (present 97.7 to 99.2 nA), and it is the worst case at every corner and temperature, because a pixel fired at 2 us draws only 0.2 to 1.0 nA. The binding row (200 nA) passes with 48 nA to spare. The `current_low` stretch row (50 nA), which the present pixel already missed by 2x, is now missed by 3x. | `decks/current_dark_proposed_ss_-40/` (worst, 151.9 nA) and the other `decks/current_*` decks | Record the trade in the stretch report. If the stretch row matters, the only lever is the tail, because after the change the dark pixel's current is the tail alone. |

## Directions without a fault

The reset of a fired pixel recovers in all 18 proposed runs (fired at step 2 and at step 40, tt ss ff at -40, 27 and 85 C). COMP falls below 0.5 V 1.44 to 1.56 us before RST_B rises, it is at most 4 uV at the end of the reset, FIRED is 0.00 V 0.3 us after the edge, and the next fire lands within 0.022 us of the previous one (`decks/recovery_*`). The 20 mV step delay is 0.294 to 0.397 us over the nine corner and temperature points (present 0.428 to 0.587 us, `decks/step20mv_*`). On a 0.5 mV/us ramp, COMP lags PD by 1.485 to 1.788 us and WWL by 1.420 to 1.740 us (present COMP 2.279 to 2.775 us, `decks/ramp0.5_quiet_*`). At 0.38 mV/us the tt and ss lags are 1.667 and 1.782 us, somewhat above the 1.4 and 1.5 us that the change quotes. The single-pixel code decode at 27 C, with crossings at 0.05, 0.35, 0.65 and 0.95 of steps 1350 and 3999, stays within +2 LSB at tt, ss and ff (`decks/code_*_phase*`). The race at the fire was probed by placing a D3 edge from 100 ns before to 100 ns after the WWL fall on a 0.5 mV/us ramp. It gave 0 wrong words in 21 runs, and only the changing bit was weak (1.04 V, `decks/edgerace_*`). After the fire, COMP stays at 3.299 V or above until the reset in all 18 recovery runs, so it does not float while PD is below VREF. Note that a DC operating point can land with FIRED set, and then COMP floats (0.953 V in `decks/probe_op/probe_op.cir` with PD at 3.3 V). The first reset clears this, and the delay setup (PD at 1.4 V) started with FIRED at 0 (`decks/delaynoreset_*`). At the fire, a single pixel kicks VBN by +23.7 to +25.5 mV, against +59.2 to +62.5 mV for the present pixel (`decks/vbnkick_*`), so the fire itself is not the problem. The reset is, as LC1 shows.

## What was not run

- The offset bench, including the change that holds RST at VDD, and the retention rows. The switch adds a gate on WWL, and its effect on the write feedthrough was not measured.
- The supply crossings at 3.0 and 3.6 V and the kit's passive corners.
- The new devices' wiring, which the hand-edited netlist lacks. Neither the area of the third tail finger nor the fill factor was checked.
- The extracted 8x8 and 16x16 arrays and the pattern bench. The array cases use the group decks instead. Against eight literal pixels, the group deck gave the victim's WWL fall within 0.026 us (101.271 against 101.297 us) and under-read VBN at release (1.751 against 4.151 mV), so it does not exaggerate the kick (`decks/vbncheck_*`).
- LC1 at -40 and 85 C, with half of the array bright at ss and ff, and at step 3999 at ss and ff.
- A buffered VBN driver. The group deck with a resistive driver stopped on a timestep too small, so only the decoupling capacitor was tried.
- Full frames with R0 scans and readout. Decodes use the stored nibble and the WWL time, which assumes that R0 resolves to either neighbouring cycle.
- The gmin-halving check. The long decks run with gmin and abstol at 1e-18.

## Running the decks

Each run has its own folder under `decks/` with the deck, a `.spiceinit` that sets `num_threads=1` and the ngspice log. You can rerun any deck with `ngspice -b <name>.cir` in its folder. The generators in `tools/` write and run the decks, at most four at a time. For example, `python3 tools/vbn_scene.py proposed tt 1350.5 0,162,323` reproduces LC1, and `tools/crossing.py`, `tools/current.py`, `tools/recovery.py`, `tools/comparator.py` and `tools/edge_race.py` cover the other directions. While three scene jobs started their charge runs, six ngspice runs overlapped for about half a minute. `decks/fix_variant/pwm_pixel_source_switch.spice` is the proposed netlist with the switch moved to the sink's source, used only for the fix check in LC1.
