Crossings of the operating range
================================

The pixel is signed off at the kit's tt, ss and ff corners at 3.3 V, and the delay row at -40, 27 and 85 C. The operating range is wider, 3.0 V to 3.6 V and -40 C to 85 C, so the comparator delay bench is also run once, outside CI, where the edges of that range cross and where the kit's passive corners meet the fast and slow devices. ``signoff/crossings.toml`` includes the main configuration, ``signoff/pwm_pixel.toml``, and adds these corners to it. It changes no row, limit or bench, and CI never reads it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_low``
     - ss
     - 3.0 V
     - -40 C
     - nominal
   * - ``ff_hot_low``
     - ff
     - 3.0 V
     - 85 C
     - nominal
   * - ``ff_cold_high``
     - ff
     - 3.6 V
     - -40 C
     - nominal
   * - ``ff_rc_high``
     - ff
     - 3.3 V
     - 27 C
     - high
   * - ``ff_rc_low``
     - ff
     - 3.3 V
     - 27 C
     - low
   * - ``ss_rc_high``
     - ss
     - 3.3 V
     - 27 C
     - high
   * - ``ss_rc_low``
     - ss
     - 3.3 V
     - 27 C
     - low

Running a crossing
------------------

You run one crossing on the extracted pixel with ``signoff sim``, giving the corner's own temperature with ``--at``:

.. code-block:: console

   $ taskset -c 2,3 signoff sim signoff/crossings.toml delay --corner ss_cold_low --at temp=-40

Without ``--at``, the delay row's list of temperatures replaces the corner's, and the run covers -40, 27 and 85 C at the corner's supply. The runs land in ``build/signoff/crossings.sim.delay``, which each run empties first, so the report folder of the main sign-off is never touched. Run ``make cells`` first if ``build/gds`` is missing. One crossing takes 13 to 20 s on two cores.

Results
-------

The figures below were made by the command above at each crossing, on commit b6fa577. The delay row allows at most 1 us at 20 mV of overdrive.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delay_us`` (20 mV)
     - ``delay_2mv_us``
     - ``delay_200mv_us``
     - ``ramp_lag_us``
     - Delay row
   * - ``ss_cold_low``
     - 0.328
     - 1.525
     - 0.122
     - 1.428
     - met
   * - ``ff_hot_low``
     - 0.362
     - 1.529
     - 0.112
     - 1.157
     - met
   * - ``ff_cold_high``
     - 0.296
     - 1.363
     - 0.112
     - 1.294
     - met
   * - ``ff_rc_high``
     - 0.337
     - 1.501
     - 0.112
     - 1.304
     - met
   * - ``ff_rc_low``
     - 0.337
     - 1.501
     - 0.112
     - 1.304
     - met
   * - ``ss_rc_high``
     - 0.372
     - 1.692
     - 0.122
     - 1.531
     - met
   * - ``ss_rc_low``
     - 0.372
     - 1.692
     - 0.122
     - 1.531
     - met

Every crossing meets the delay row with at least 62 % margin. The delay depends little on the process (10 % between ss and ff at 27 C), because the stage currents are mirrored from the bench's fixed 50 nA reference, and it grows with temperature. The 0.5 mV/us ramp lag is not a row of its own and enters the code row through the code bench.

The passive crossings repeat ff and ss at 27 C to every printed digit. The kit's resistor and capacitor corners change only the parameters of its resistor and capacitor devices, and the pixel holds none. The extracted wiring capacitors are plain capacitors at their extracted values, so these four crossings do not vary the wiring. To bound that spread by hand, every wiring capacitor of the extracted netlist was scaled by 0.8 and by 1.2, and the deck was run on each copy with ``rhips.bench.run_deck``, on the working tree of commit d53789a, whose sizing came before commit 7bd8c4a:

.. list-table::
   :header-rows: 1

   * - Corner, 27 C
     - Wiring scale
     - ``delay_us``
     - ``delay_200mv_us``
     - ``ramp_lag_us``
   * - ss
     - 0.8
     - 0.481
     - 0.157
     - 1.774
   * - ss
     - 1.2
     - 0.540
     - 0.175
     - 2.074
   * - ff
     - 0.8
     - 0.444
     - 0.146
     - 1.555
   * - ff
     - 1.2
     - 0.497
     - 0.164
     - 1.846

A 20 % change of every wiring capacitor moves ``delay_us`` by about 6 % and the ramp lag by about 8 %, far inside the row.

Hand check of the step delay
----------------------------

``tests/test_delay_bench.py`` estimates the 200 mV step at tt and 27 C from the stage currents and node capacitances, and runs the same deck on the extracted pixel. The first stage is taken as fully steered, so the tail current alone pulls its output down by one PMOS threshold before stage 2 turns on. Stage 2 then charges COMP to VDD/2, with the sink's own current taken as the net charge current. Each node's capacitance is its extracted wiring plus the gate area of the devices on it times Cox (2.98 fF/um2 for the 11.6 nm oxide).

The table below was made on the sizing before commit 7bd8c4a. At the committed sizing the bench gives 116.9 ns against 354.3 ns by hand (0.33, with 30.8 ns for stage 1 and 323.5 ns for COMP on the one-finger sink's 46.3 nA), outside the test's band, so the test is a listed miss (``rhips:case:delay_hand_split``).

.. list-table::
   :header-rows: 1

   * - Part
     - Values
     - Time
   * - Stage 1
     - 2.14 fF wiring and 2.35 fF of stage-2 PMOS gate, 0.889 V threshold, 100.0 nA tail
     - 40.0 ns
   * - COMP
     - 7.02 fF wiring and 1.25 fF of latch gates, 1.65 V, 79.3 nA sink
     - 172.2 ns
   * - Hand total
     -
     - 212.1 ns
   * - Bench, ``delay_200mv_us``
     -
     - 161.7 ns

The bench's figure is 0.76 times the hand figure. The test passes between 0.6 and 1.4, so a bench delay that halves or doubles from today's fails. Note that the two parts err in opposite directions. In a probe of the same circuit at tt and 27 C with a 1 ns maximum time step, the stage-1 output fell by the threshold 127 ns after the PD step and COMP crossed VDD/2 36 ns later, at 163 ns. Stage 1 is slower than its own node suggests, probably because the mirror output keeps sourcing current while the mirror's gate node (about 50 fF of gate) recovers, and stage 2 is faster because its PMOS soon drives far more than the sink.
