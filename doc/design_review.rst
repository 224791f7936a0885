.. ---------------------------------------------------------------------------
.. design_review.rst    plan review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=====================
ravask design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below names the failing case they
worked through, the change made to the plan, and the bench or run that covers
it. Bench names are those of ``signoff/ravask.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The injected step decayed in the 5 us high-pass while inject was held,
       and its release left a residue that accumulated over the five trials.
       The search ended near -79 mV instead of -100 mV.
     - serious
     - Injection moved to inm, and settle shorts inm to V_m between trials.
     - ``trim`` prints ``residue_mv`` before each trial at every corner, and
       at nominal mismatch repeats the search with the step scaled by 0.7 and
       1.3 (``small_step_residue_mv``, ``large_step_residue_mv``), which moves
       the end code away from mid-scale. In the whole sign-off run the searches
       ended on codes 6, 20 and 28 at tt, 2, 17 and 25 at slow_cold, and 13, 26
       and 31 at fast_hot, and no residue exceeded 0.99 mV.
   * - 2
     - With injection on inp, the step divided against the high-pass
       capacitor in series with the second low-pass capacitor and overshot
       to -340 mV, so every code tripped.
     - serious
     - The step is injected on inm, which carries no signal.
     - ``trim`` prints ``step_mv`` (30 ns after the edge) beside
       ``step_peak_mv`` (largest excursion) for each trial at every corner.
       They agree within 1.5 mV at fast_hot. At slow_cold they differ by up
       to 3.9 mV in the trials that trip, where the comparator's own switching
       kicks inm after the step. This misses the 2 mV bound and is listed.
   * - 3
     - A 1 MOhm divider acts as a distributed RC line at 13.56 MHz: ratio
       0.52 at -42 degrees and low chips 196 ns short.
     - serious
     - Divider of 100 kOhm in 50 equal units.
     - ``divider_ac`` prints the ratio and phase at 13.56 MHz with every
       unit's edge capacitance. The project row ``divider_ratio`` holds it
       within 2% of 0.8 at every corner (res high and low).
   * - 4
     - The detector sink was sized for the hold capacitor alone, so env fell
       at under 2 mV/ns against an envelope falling at 5.3 mV/ns. The chip
       width budget was also summed wrongly.
     - serious
     - Sink of 6 uA for the whole capacitance on env. Rising-edge delay of
       res_high_po and MIM. Budget restated term by term.
     - ``droop`` prints ``fall_rate_mv_per_ns`` with the band-pass attached,
       held at 3 mV/ns or more by the project row ``droop_rate``. ``prbs``
       at slow_cold gave the widest chip-width errors (see the design
       notes).
   * - 5
     - The disturbance was taken as 24% of the data swing instead of 30%,
       which left no margin to the trimmed threshold.
     - serious
     - Swing held at +-200 mV, margin of 10 mV to a threshold no higher than
       -94 mV.
     - ``disturb`` prints ``lowest_inp_mv`` beside ``transitions`` at every
       corner.
   * - 6
     - Without a preamble the first chips after idle carrier came out up to
       209 ns wrong while the high-pass recovered.
     - serious
     - Frames start with an 8-bit alternating preamble, no earlier than
       25 us after en. Rows are judged on the payload.
     - ``prbs`` and ``prbs2m`` frames carry the preamble; ``prbs`` runs at
       every corner.
   * - 7
     - At a 50 mV/us ramp the 100 ns rising-edge delay adds about 5 mV to the
       measured hysteresis.
     - minor
     - inp is ramped at 5 mV/us near the thresholds.
     - ``trim`` prints ``hysteresis_fast_mv`` (50 mV/us) beside
       ``hysteresis_mv`` (5 mV/us) at every corner, both read at the
       undelayed decision, and the data-edge value ``hysteresis_data_mv``.
       At tt they read 38.4, 35.4 and 37.1 mV. The 3.0 mV gap between the
       two rates comes from the comparator's own delay and misses the 1 mV
       bound, so it is listed.
   * - 8
     - Keeping a bit while comp stays high ends one code below the code at
       which the comparator just trips.
     - minor
     - A finish step adds one, saturating at 31.
     - In ``rtl/ravask_cal.sv``. The logic's self-checking bench with the
       threshold half an LSB on each side of a code boundary is not built
       yet and is listed in ``signoff/pending``.
   * - 9
     - Hysteresis set by device ratios rises with temperature, to 46 to
       48 mV at 85 C.
     - minor
     - Designed for about 37 mV at 27 C.
     - ``trim`` prints ``hysteresis_mv`` at every corner. The run at
       fast_hot with codes 0 and 31 forced is not built yet and is listed.
   * - 10
     - The CI estimate left out the fault reruns and the sub-ns steps of the
       detector.
     - minor
     - Budget restated. The hysteresis fault reruns only the short ``trim``
       bench.
     - CI wall time is recorded in the README with the run.

2. Second review of the plan
============================

A second reading of the plan found the three cases below. Each was worked
through against this design, and the first two changed the block's pins.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Each trial released settle, so the carrier ripple on inp (about 20 to
       30 mV p-p) reached the comparator during the step. The search then
       found the code that trips at the ripple trough, and the static
       threshold landed up to 12 mV low, while the quiet ``trim`` bench
       passed.
     - serious
     - New pin hold: while calibration runs, the comparator's input gate is
       disconnected from inp and held at V_m, so no carrier reaches it.
     - ``prbs`` prints the code that calibration found in the whole chain
       (``trim_code``). In the whole sign-off run it was 20, 17 and 26 at tt,
       slow_cold and fast_hot, the same codes that the quiet ``trim`` bench
       found at nominal mismatch.
   * - 12
     - Clamping the band-pass between trials stored whatever the 500 kHz
       disturbance held at the last release, up to 45 mV, and the next
       trough crossed the trimmed threshold after valid.
     - serious
     - New pin clamp: the band-pass is clamped in the first settle step only
       and then runs free through the trials and a further 10 cycles
       (3 us) before valid, about 12 us in all, so a stored offset decays
       below 4 mV.
     - ``disturb`` starts the disturbance at power-up, with its phase set so
       that a crest reaches inp when the clamp opens, and the project row
       ``disturbance_opposite`` repeats it with a trough there. Both gave no
       transition at every corner, with the lowest inp at -82.0 mV
       (fast_hot).
   * - 13
     - The chip-width error was the width less the nearest multiple of
       500 ns, so a runt that split a 1000 ns chip into 445, 110 and 445 ns
       printed within limits, as did a chip stretched to 900 ns.
     - serious
     - Output edges are paired in order with the sent transitions and each
       pulse is compared with the sent one. A missing or extra edge falls
       back to nearest matching, where a runt or a lost edge gives an error
       of hundreds of ns.
     - ``tests/run_tests.tcl`` cases "runt glitch", "stretched chip" and
       "cut chip".

The pin changes of items 11 and 12 have not yet had a review of their own by
readers outside the design.
