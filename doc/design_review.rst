Design review
=============

Three reviewers hunted faults in the plan before any layout existed, and worked each case with a short ngspice deck on the kit's models and the first-pass sizes. Each finding below names its failing case, the fix that the plan took, and the test or run that covers it in this repository. Where that test is not written yet, the row says so, and the item stands in ``signoff/pending``.

First review
------------

Figures quoted below from ``rhips models --check`` are those of its report, Model check (``doc/model_check.md``), written on commit e036759.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A target at step 3999 (tt, 27 C). The 200 ns RST_B edge leaves PD 1.6 to 1.8 mV above VDD, so PD reaches VREF about 3 us late, 3 LSB before any other error.
     - A charge-cancel PMOS with both diffusions on PD, driven by RST with matched edges (2.1/0.5 reset with 0.42/0.5 cancel left 0.2 to 0.3 mV). The code-error model gets a reset-kick term.
     - The cancel device is in the drawn pixel and passes LVS. ``rhips models --check`` compares the reset-kick model with a simulation of the schematic pixel with 200 ns edges, ``reltol`` 1e-4 and a 5 ns step (tt 27 C: -0.54 mV modelled, -0.37 mV simulated), and the code-error model carries the kick. The code bench is not written yet.
   * - DR2
     - high
     - On the 0.5 mV/us ramp of a 4 ms crossing the two-stage comparator fires 1.6 to 3.5 us after PD crosses VREF, while its 20 mV step delay is 0.4 to 0.9 us. Step 3999 decodes as 4003 or 4004.
     - The delay bench prints ``ramp_lag_us``. The code-error model and the sizer include the lag, trading stage currents against the current row. A third stage is allowed.
     - ``rhips models --check`` simulates the ramp lag at 0.5 mV/us at every corner and temperature (1.13 to 1.72 us) beside the comparator model, which overstates it by 34 to 78 % (``rhips:case:ramp_lag_model``). The code-error model adds the lag at each target's own ramp rate. Not written yet: delay bench, code bench, sizer prediction check.
   * - DR3
     - medium
     - The same dim frame decodes one step apart with default tolerances and with ``reltol`` of 1e-4, because the reset edge is integrated differently (0.5 mV on PD).
     - A breakpoint and a 5 ns maximum step across the RST_B edge, ``reltol`` 1e-4 and a tightened ``chgtol`` in the code bench, compared once with a run at half the step.
     - Not written yet: code bench and its half-step comparison.
   * - DR4
     - high
     - The retention bench held the bus at 1111 from DC, so SN started at 2.47 V. A bit that rose 1 us before WWL fell reaches only 2.01 V, so a cell that passes at 5 ms holds a real 1 for 2 to 3 ms.
     - The bench writes the weakest 1 that a stable bit can get, rising exactly one step before WWL falls. Retention is sized at 3.0 V and printed as the stretch row ``retention_low_supply``.
     - The retention model and the simulation in ``rhips models --check`` both write the bit with a 1 us window through the pixel's own path (tt 27 C: 2.125 V modelled, 2.103 V simulated after WWL falls). Not written yet: retention bench and the 3.0 V stretch row.
   * - DR5
     - medium
     - A long write device leaks 0.2 to 2 fA at 27 C while ``gmin`` of 1e-15 adds about 2 fA at SN. The hold comes out 3 to 8 times short and the least-leaky-corner fault can escape the 40 % check.
     - ``gmin`` of 1e-18 or lower for leakage tables and hold benches, with a test that halving it moves the hold by under 5 %.
     - ``tests/test_gmin.py`` halves ``gmin`` from 1e-18 with ``abstol`` at 1e-18 and requires the simulated ff 27 C hold to move by under 5 % (37.2077 against 37.2079 ms, printed by ``pytest -s tests/test_gmin.py`` on commit a3deef0). The leakage tables and the hold simulations set both to 1e-18.
   * - DR6
     - medium
     - At 27 C the first-pass cell holds about 70, 170 and 32 ms (tt, ss, ff), beyond the last read at 20 ms, so ``hold_ms`` reads 20 everywhere and a 32 ms prediction looks 60 % off.
     - ``rhips size --verify`` compares the predicted hold with the simulated time at which SN reaches the lowest level that still reads 1, run long enough to reach it.
     - ``rhips models --check`` compares the retention model's hold with the simulated time at which SN0 droops to the simulated read threshold, run for up to 0.5 s (tt, ss, ff at 27 C: 80.7, 176 and 37.5 ms modelled against 79.7, 175 and 37.2 ms simulated). The sizer's own check is not written yet.
   * - DR7
     - high
     - The tail fault on a 1/4 tail gives L = 40 um, outside the model bins, so ngspice stops and the fault is caught only by a crash. Where W/10 applied, the VBN diode shrank with the tail and the delay stayed at 0.45 to 0.97 us.
     - The VBN reference device is a fixed bench constant (4.2/2). The fault divides W/L by ten within the bins. The first-pass tail is 8.4/2.
     - The smoke and recovery tests use the fixed 4.2/2 reference. The sizing loader refuses a length beyond 20 um. The fault entries for ``spec:delay`` and ``spec:code`` are not written yet.
   * - DR8
     - high
     - A full-frame pixel run costs about 90 s of one core. Eight targets at three corners is 35 core-minutes, and the tail fault repeats them.
     - Code runs stop 20 us after the cycle of their target. Delay points and offset samples of a corner share one process. Every bench records its run time.
     - ``.ci/run`` prints its run time. The code bench is not written yet.
   * - DR9
     - medium
     - At ss and 85 C the pre-layout delay is 0.88 us and each fF on the first-stage output adds about 0.1 us, so 1 to 2 fF of extracted wiring breaks the 1 us row.
     - The sizer holds the delay to 0.8 us before layout, with wiring capacitance estimated from the area model.
     - Not written yet: delay bench on the extracted pixel, sizer.
   * - DR10
     - high for function
     - At 85 C the 144 um2 photodiode leaks about 80 pA, so a dark pixel crosses VREF at 2.5 to 3.3 ms and reports a code.
     - Stretch row ``dark_hot``. The sizer may add leak-free capacitance on PD. The datasheet states the dark-limited integration time.
     - Not written yet: dark bench.
   * - DR11
     - medium, stretch
     - At 85 C a stored 1 with the bus low loses 0.37 V/ms at tt and 0.74 V/ms at ff, so it reads 0 after 3.5 and 1.8 ms.
     - The sizer reports the 85 C hold, and the stretch row ``retention_hot`` prints it.
     - Not written yet: retention bench at 85 C.
   * - DR12
     - medium
     - Steps 15 and 16 share the nibble 1000, so 16 pixels cannot cover all nibbles and both sides of the boundary. The 30 ns tolerance never applied at a cycle boundary.
     - The tile covers all 16 nibbles over two cycles, and the array bench takes the boundary. The tolerance applies at any change of the counter word, including the fall of CCLK.
     - Not written yet: pattern and array benches. The smoke test's nibble check already accepts either neighbour within 30 ns of a bus edge.

Second review
-------------

A second review of the plan, made by reading it, gave four cases. Each was run as the shortest probe that would show it, with the first-pass sizes (decks in ``doc/probes/review2``). Two cases held, and they are entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - high
     - Light on the memory. A storage node's n+ diffusion collects photocurrent of its own. In ``case1/hold_light`` at tt, a stored 1 written to 2.10 V reads 0 after 94 us with 90 pA on SN, and holds 5 ms only below about 1.55 pA (SN capacitance 7.06 fF).
     - A metal-4 plate tied to VSS covers the whole pixel except the photodiode, and the project row ``pd_cover`` keeps metal off the junction. The retention bench gets a lit variant with 0.5 pA on every storage node, project row ``retention_lit``.
     - The shield is in the drawn pixel (DRC and LVS clean). ``pd_cover`` is measured by the fill bench. The lit retention bench is not written yet. An n-well ring between photodiode and memory was not drawn.
   * - SR2
     - high
     - Data-bus coupling into PD. Step 3999 has the nibble 0000, so the longest code target sees no coupling, while at step 4010 (nibble 1111) 4.4 aF per line costs 1 LSB (``case2/pd_coupling``: PD is 140 fF at 1.31 V and ramps 0.41 mV/us there).
     - The read lines, which the column holds at VDD during integration, run between the PD route and the memory, and the data bus and PRDY run on the far side of the memory. Project row ``bus_charge`` limits the charge that moving nets can couple into PD (see LR2 and RR3). The code bench must add a target on a 1111 step, and the code-error model a coupling term.
     - ``bus_charge`` is measured on the extracted pixel by the coupling bench and reads 0 aC, which bounds only the coupling that the extraction models (RR1). The code-error model takes that charge in the direction that delays the fire. The code bench is not written yet.

The other two cases did not hold for the first-pass pixel. A fired pixel recovers within the 2 us reset: COMP falls 1.93 us before RST_B rises at tt, ss and ff, and FIRED stays below 0.1 mV afterwards (``tests/test_recovery.py``). This must be run again if the comparator is later gated off by FIRED. Retention with mismatch holds at 27 C: a write device 3.3 sigma leakier than nominal still holds 21.4 ms at ff (``case4/hold_ff``), more than four times the 5 ms row. Mismatch still costs 43 % of the hold, so the sizer must size retention with that shift (pending row ``rhips:case:retention_mismatch``).

Review of the layout rules
--------------------------

The light shield, the column order and the rows ``bus_coupling``, ``pd_cover`` and ``retention_lit`` were given to a fresh reviewer with only the plan and the locked specification. The decks are in ``doc/probes/review_layout``, whose own IDs R1-1 to R1-4 are LR1 to LR4 here.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR1
     - high
     - The read lines float through the frame at the level of the last readout row, and off select devices leak about 4 pA each. With 16 cells holding a 1 on a line, the line sinks to 1.55 V at tt and 0.01 V at ff by 4 ms, and its 0.08 to 0.37 fF to PD moves a step-4010 crossing by 2.3 to 19.5 LSB (``decks/pd_rbl.sp``).
     - The column holds each read line at VDD through its precharge device from before RST_B rises until the memory readout, and releases it only around each row's read (RR5, RR6).
     - The smoke tests hold RBL0 to RBL3 this way and read back the right word on the schematic and the extracted pixel. ``tests/test_spice.py`` checks the held precharge waveform. The array stimulus writer is not built yet.
   * - LR2
     - medium
     - ``bus_coupling`` bounds the largest single capacitance, while the code error follows the sum of C times the swing over every net that moves. Four data lines at 4.4 aF give 1.14 LSB at ff, and PRDY and SN0 to SN3 add to it.
     - Row ``bus_coupling`` became ``bus_charge``: the extracted capacitance to PD from D0 to D3, SN0 to SN3, SNR, CCLK, RRRE and PRDY, summed and multiplied by VDD, at most 48 aC (RR3). A net missing from the netlist fails the bench.
     - ``tests/test_coupling.py`` checks the sum on either side of 48 aC and compares one extracted coupling (RBL3 to PD, 374 aF) with an ngspice measurement on the extracted pixel (373 aF).
   * - LR3
     - medium
     - A pixel that fires at step 2 carries about 112 nA, and its PD settles at -0.43 V for the rest of the frame (``decks/pd_forward.sp``). The forward-biased junction injects that current into the p-well of the gain cells. A collection fraction of 1e-5 at a storage node uses the whole 1.5 pA budget of a stored 1. The fraction is argued, since SPICE has no carrier transport.
     - Clamp PD once the pixel has fired and size ``retention_lit`` from the brightest photocurrent and a stated collection ratio. A clamp from VDD would add the photocurrent to the pixel's supply current, so the fix needs a design of its own.
     - Open, pending row ``rhips:case:forward_bias``.
   * - LR4
     - low
     - A solid metal-4 plate puts 82 % of a 900 um2 pixel under metal 4, above the kit's 60 % density limit, which an array of 24 pixels or more breaks at chip level.
     - The shield is drawn as metal-5 stripes with metal-4 stripes over their gaps, overlapping by 0.3 um. Each layer covers 45 % of the pixel.
     - ``tests/test_shield.py`` checks both densities and that only two 0.4 um bands at the pixel's own edges are left open outside the photodiode window.

The reviewer found no fault in the RST and RST_B wiring (0.09 mV more reset kick, 0.2 LSB), the static VBN coupling, the COMP and FIRED coupling (the COMP crossing moves 16 ns), or the shield's width, spacing and latch-up. The shield adds about 1.4 fF per pixel to each read line, so the 100 fF line load of the pixel benches should grow by about 23 fF for a 16-row column. Note that the extraction already writes every coupling capacitance (its threshold is 0), so a net missing from the list has none within Magic's coupling halo.

Review of the read-line hold and the charge row
-----------------------------------------------

The held read-line precharge and the ``bus_charge`` row were given to a fresh reviewer with only the plan and the locked specification. The decks are in ``doc/probes/review_readlines``, whose own IDs R2-1 to R2-6 are RR1 to RR6 here.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR1
     - high
     - Magic gives no capacitance to a net that sits behind a nearer wire on the same layer. A test layout with PD, RBL and D at minimum pitch on metal 1 extracts 2.26 fF from PD to RBL and nothing from D, while a 2-D field solve gives 15.2 aF/um from D to PD (5.2 aF/um under a ground plane). So 0 aC bounds only nearest-neighbour coupling.
     - A field-solved bound, or a code target that sees the worst bus state on a netlist that models far coupling.
     - Open, pending row ``rhips:case:bus_coupling`` with a reason that starts with ``tool:``. In the drawn pixel the data bus runs more than 5 um from every PD shape, behind the held RBL, VSS and VDD lines and under the shield.
   * - RR2
     - medium
     - The row is taken on a lone pixel, while in an array the neighbour's PD, COMP, FIRED, WWL and storage nodes, the next column's PRDY and the next row's RRRE can move 3.3 V during integration.
     - Take the row on the centre pixel of the extracted ``pwm_tile4``.
     - Project row ``bus_charge_tile`` (``python3 -m rhips.measure.coupling --tile``). The far coupling of RR1 stays open in ``rhips:case:bus_coupling``.
   * - RR3
     - medium
     - The charge from VDD to VREF is 233.4 fC at tt, 265.2 fC at ss and 198.5 fC at ff (``decks/pd_charge.cir``), so 1 LSB at ff is 49.5 aC at step 4010 and 48.6 aC at step 4085, the last step with nibble 1111. A 51 aC bound is more than 1 LSB there.
     - The bound is 48 aC.
     - Row ``bus_charge``.
   * - RR4
     - medium
     - The code bench's last target, step 3999, has nibble 0000, so the bus is never seen at its worst, and a pixel with 2 us of timing error at step 3999 can be 3 LSB off at step 4085.
     - The code bench adds a target at step 4085 with the bus at 1111 and PRDY pulled low by another row just before the crossing.
     - The step-4085 target of the code bench (row ``code``).
   * - RR5
     - low
     - A precharge that turns on as RMRE falls pulls a line that a stored 1 is discharging back to VDD by the end of the fall, so a sense there reads 0 (``decks/read_edge.cir``).
     - The precharge turns on 30 ns after RMRE is fully low, and the line is sensed before RMRE falls.
     - ``held_precharge_source`` in the stimulus writer and ``tests/test_spice.py``.
   * - RR6
     - low
     - A line left at 0 V by the last readout row and held only after PD is released injects 0.37 fF times 3.3 V, about 25 LSB at ff.
     - The hold starts inside the reset, at least 1 us before RST_B rises, and resumes after the last readout row.
     - ``held_precharge_source`` is on from the start of every simulation, which lies inside the reset.

The reviewer found no fault in the hold itself. With RMRE low, a stored 1 under a held line ends at 1.9695 V after 5 ms at ff, the same as under a floating line, and the held line supplies about 13 fA per stored 1 from the column, not from the pixel's VDD.

Review of the sizer
-------------------

The sizer's rules were given to a fresh reviewer with only the plan, the locked specification and a note of the rules (``doc/probes/review_sizer/change.md``). The reviewer worked with the sizes of the sizer's first run, which shrank every device that the outline did not need, and ran the decks in ``doc/probes/review_sizer``. Each finding changed the sizer or its check before the sizing was committed.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - high
     - The prediction check compared models with simulation only within 40 %, so a simulated 20 mV delay of up to 1.12 us (1.4 times the 0.8 us target) and a hold of down to 3.6 ms at 3.0 V (about 4.7 ms at 3.3 V) would have passed.
     - ``rhips size --verify`` also holds the simulated figures to the sizer's targets and the limits: schematic delay at most 0.8 us at nine points, the hold of a write device 3.3 sigma leaky at least 5 ms at 3.0 V, offset sigma at most 10 mV, and the step-3999 target within 2 LSB with the simulated kick and ramp lag.
     - ``rhips size --verify`` in CI (``make size-verify``), its Targets table, and ``tests/test_sizer.py`` for the bounds just inside and just past.
   * - SR2
     - medium
     - The worst-point guard also ran on the 85 C hold, where the model runs 12 to 16 % long and a shrunken cell holds only 0.38 to 0.54 ms, so a correct sizing could fail the check, and the least-leaky-corner fault could be caught for the wrong reason.
     - The guard runs only on the binding rows' own points: the hold at 3.0 V and 27 C, and the delay. The 85 C hold is compared point by point.
     - ``rhips/verify.py`` guards and ``tests/test_sizer.py``.
   * - SR3
     - medium
     - The 3.3 sigma derating (leakage times about 1.8 at ff) divides the nominal hold, so the derated claim can sit within 40 % of a nominal simulation while the nominal model is 51 % long.
     - The nominal model is compared with the nominal simulation, and a copy of the netlist whose bit-0 write gate is raised by 3.3 sigma is held and must reach 5 ms at 3.0 V. Raising the gate by the shift checks the rule against a gate-shift simulation within 1 % (``tests/test_sizer.py``).
     - ``rhips size --verify`` (retention rows at 3.0 V and the derated hold).
   * - SR4
     - medium
     - A 2.9/0.72 tail does not track the bench's 4.2/2 reference: at ff -40 C it carries 161 nA, and interpolation between the table's lengths 0.5, 0.75 and 1 um is off by 17 to 66 %. A dark pixel drew 170 to 184 nA.
     - The tail and the stage-2 sink keep the reference's 2 um length, and the sizer sets their widths only.
     - ``rhips/sizer.py`` variables, and the static currents printed by ``rhips size --verify``.
   * - SR5
     - medium
     - The code row rested on the reset kick and the ramp lag cancelling. A reset shrunk to 1.73 um for a gate-area tie-break left -1.7 to -1.8 mV of kick, which alone is 3.4 LSB at step 3999, and neither term was verified.
     - The reset and cancel devices keep the plan's balanced 2.1/0.5 and 0.42/0.5, the tie-break no longer shrinks devices, and the check decodes step 3999 with the simulated kick and lag.
     - ``rhips size --verify`` (code target). The code bench is not written yet.
   * - SR6
     - low
     - The gate-area tie-break shrank the read device to 0.42/0.5 for 0.1 um2 of objective, which left about 1 fF on the storage node, raised the WWL feedthrough to 0.6 V and cut the ff 85 C hold to 0.38 ms.
     - Where the outline does not move, the sizer raises the rows' smallest margin instead of shrinking gate area.
     - ``doc/sizing.md`` (the memory cell fills its slot).

The reviewer found no fault in the read disturb (a read lifts a stored 1 by 0.24 V and a stored 0 by 0.40 to 0.44 V only while it lasts), the WWL edge, the stored 0, the planted tail fault on the first run's tail, the guard's catch of the least-leaky-corner fault (the ss to ff hold ratio at 27 C is 3.2 to 3.9), or holding only the step-3999 target (the other targets stay within about 0.75 LSB). It suspected without showing them that bus coupling onto a small storage node, the yield of 1280 cells at 3.3 sigma (about 46 % of 16 x 16 arrays hold one cell beyond it) and a fill factor sized exactly at 15 % could matter. The bus coupling onto the storage node stands as a pending row. The yield was closed by derating the write device by 4.32 sigma, at which 99.0 % of 16 x 16 arrays hold every cell inside the derating, and the sizing did not move. The committed sizing's fill factor is above 16 %.

Review of the faster comparator
-------------------------------

A crossing late in its step exposed a first-stage lag of 2.0 to 2.3 us on the slow ramps. The fix (a three-finger tail and a stage-2 sink switched off by WWL) was given to a fresh reviewer with only the plan, the locked specification and the change (``doc/probes/review_lag``), who worked on the pixel extracted before the change with the new devices edited in. The first row records the fault that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LC0
     - high
     - A crossing late in its step decoded late, because the first stage lagged 2.0 to 2.3 us.
     - Three-finger tail, sink gated by WWL, sizer holding one step.
     - Rows ``code_late`` and ``code_late_lag``.
   * - LC1
     - high
     - In a 16 x 16 array on one 50 nA VBN reference, the reset of a bright scene's fired pixels kicks the shared VBN, whose charge reaches every dim pixel's PD. A dim pixel at 1350.5 us decoded +16 LSB at tt (+15 at ss, +17 at ff) and +44 at 3999.5 us, against +3 and +6 for the pixel before the change. VBN stood 60.3 mV high at the RST_B edge, against 7.5 mV before. A fired pixel's tail node rises from 0 to 1.84 V at its reset, the wider tail couples more of it, and the sink behind the switch no longer cancels it as COMP falls.
     - Not made. The periphery must drive VBN stiffly enough that the kick of a fully fired array settles before RST_B rises (a 1 nF decoupling capacitor in the review's deck gave +0.2 mV and +2 LSB), and a bright-scene bench must judge it. Moving the switch to the sink's source gave +24.8 mV and +6 LSB.
     - Not covered. Listed in ``signoff/pending`` as ``rhips:case:vbn_bright_scene``.
   * - LC2
     - medium
     - On a VBN shared with a dark 16 x 16 array, the fire of a step-3999 target lay 2.01 to 2.19 us after its ideal crossing at tt and ss, past the 2 us that a crossing anywhere in its step allows. A lone bench pixel speeds its own fire through its private VBN, which the array's 32 pF of gates does not allow.
     - Not made. The code bench and the sizer's check still bias the pixel with its own reference, as the plan's benches do.
     - Not covered. Listed in ``signoff/pending`` as ``rhips:case:vbn_array_lag``.
   * - LC3
     - low
     - A dark pixel draws 146.8 to 151.9 nA, against 97.7 to 99.2 nA before, and sets the current row everywhere. The ``current_low`` stretch row (50 nA) is missed by three times.
     - Accepted. The tail alone now sets the current.
     - The ``current`` row and the stretch row ``current_low`` in ``signoff/pending``.

The reviewer found no fault in the reset recovery of a fired pixel (COMP falls below 0.5 V 1.44 to 1.56 us before RST_B rises at tt, ss and ff and -40, 27 and 85 C), the 20 mV delay (0.294 to 0.397 us), the race between a bus edge and the WWL fall (no wrong word in 21 runs), or COMP after the fire. At the fire itself a pixel kicks VBN by +24 mV, against +60 mV before. The offset and retention benches, the supply and passive crossings and the extracted arrays were not run in the review. The figures above come from the review's own netlist, whose tail (12/2) and sink (4.2/2) differ from the sizing that was built (10.92/2 and 3.89/2).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DC1
     - low
     - Readers took the ideal crossing as Q / I, and read the frame table as two scans of the last cycle.
     - Documents state the dark current and one scan per cycle.
     - README and datasheet.
   * - DC2
     - low
     - The datasheet gave the code row's 1 LSB without its conditions, a VBN reference of the pixel's own and crossings in mid-step.
     - Notes under the specification table state both, with the array cases.
     - Datasheet.
