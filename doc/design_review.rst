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
       ``step_peak_mv`` (largest excursion up to the read) for each trial
       at every corner. Since the step moved to the held gate (finding 19)
       they agree within 1.6 mV at every corner on the extracted slicer
       (nominal mismatch, slow_cold worst).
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
       On the extracted slicer at tt they read 47.7 and 37.4 mV. The drawn
       comparator is slower than its schematic (design notes, section 17),
       so the gap grew from 3.0 to 10.3 mV. It misses the 1 mV bound and is
       listed.
   * - 8
     - Keeping a bit while comp stays high ends one code below the code at
       which the comparator just trips.
     - minor
     - A finish step adds one, saturating at 31.
     - In ``rtl/ravask_cal.sv``. The ``logic`` bench puts the true
       threshold half an LSB on each side of every code boundary and
       checks the code found (row logic_bench); the planted fault
       finish_wraps fails it.
   * - 9
     - Hysteresis set by device ratios rises with temperature, to 46 to
       48 mV at 85 C.
     - minor
     - Designed for about 37 mV at 27 C.
     - ``trim`` prints ``hysteresis_mv`` at every corner, and at nominal
       mismatch repeats the ramp with codes 0 and 31 forced
       (``hysteresis_code0_mv``, ``hysteresis_code31_mv``). On the extracted
       slicer at fast_hot they read 36.0 and 41.7 mV, against 41.3 mV at
       the calibrated code.
   * - 10
     - The CI estimate left out the fault reruns and the sub-ns steps of the
       detector.
     - minor
     - Budget restated. The hysteresis fault reruns only the short ``trim``
       bench. The model bench runs its own transistor prbs in parallel with
       its block benches, and its fault reruns it at three corners.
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

The plan given to the first review of section 4 contained the hold and clamp
pins of items 11 and 12, and that review reported no fault in them.

3. Review of the built design
=============================

A reading of the first landing's netlists and waveforms found the cases below.
Figures in the last column come from ``signoff sim`` runs of the named bench
on this landing's sources, with the comparator and trim DAC extracted from
their layouts, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The rising-edge delay had memory: 65 ns after a 325 ns low and
       139 ns after an 860 ns low (slow_cold), so short low chips lost
       delay.
     - serious
     - The delay capacitor is precharged while decision is low and ramped
       by a mirrored current after it rises, so every rise starts from the
       same level.
     - ``delay`` prints the delay after a 300 ns and a 900 ns low. They
       agree within 0.01 ns at every corner, held by the project row
       ``delay_memory`` (+-5 ns). ``prbs`` prints the chip classes.
   * - 15
     - A longer delay alone pushes the early payload low chips past
       +125 ns.
     - serious
     - The delay was re-centred only with the memory removed and the
       baseline bounded.
     - ``prbs`` at every corner prints ``chip_error_first8_ns`` apart from
       the four chip classes: +41.4, +47.1 and +42.1 ns at tt, slow_cold
       and fast_hot.
   * - 16
     - A fast-settle gear shift of the high-pass leaves a residue that
       depends on the clock phase.
     - serious
     - Rejected.
     - None.
   * - 17
     - A 10 us high-pass leaves the disturbance stored at the clamp's
       release, or puts valid near 31 us.
     - serious
     - The high-pass stays near 5 us.
     - ``disturb`` and ``disturb_opposite`` at every corner.
   * - 18
     - Faster envelope edges do not close the gap between chip classes,
       and a doubled sink doubles the ripple.
     - serious
     - Rejected. Droop is not traded for ripple.
     - ``droop`` prints ``inp_ripple_mv`` beside the fall rate. The ripple
       target of half the hysteresis is missed (design notes, section 18)
       and listed.
   * - 19
     - The trimmed threshold mean moved with the corner, -99.8 to
       -93.9 mV, because the step on inm raised the pair's common mode.
     - serious
     - The step moved to the held gate, a 4 pF node that settle ties to
       vm and that floats during the trial.
     - ``trim`` with 30 samples at every corner (row ``threshold``). At
       nominal mismatch -99.2, -99.9 and -97.3 mV at tt, slow_cold and
       fast_hot.
   * - 20
     - The held gate saw V_m unfiltered, so 50 mV p-p of 1 MHz supply
       ripple moved the code by 2 LSB.
     - minor
     - held and inm are released by settle at the same instant, and held
       then floats.
     - ``trim`` prints ``trim_code_rippled`` beside ``trim_code``: 21, 18
       and 26 against 21, 18 and 27.
   * - 21
     - The disturbance bench tries two clamp-release phases only.
     - minor
     - No change.
     - ``disturb`` and ``disturb_opposite`` at every corner.
   * - 22
     - When every trial trips, code 0 is never tried and the finish step
       writes 1.
     - minor
     - A sixth trial tries code 0 when the search ends there. Other codes
       go up by one at once.
     - The ``logic`` bench, with the boundaries 0/1 and 30/31 and the
       tables where every code or no code trips (row logic_bench).

4. Reviews of the changes of this landing
==========================================

Two reviews independent of the design each worked from the specification and
the changed plan only, the first before the delay, floor clamp, held gate and
finish step were built, the second after the first fixes. They worked cases by
hand, with behavioural models and with small ngspice decks of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - A floor of V_m - 1 uA x R_F moves from -264 to -337 mV with the
       resistor corner, and at -337 mV the clamp lifts the first dip by
       only 41 mV.
     - serious
     - The floor is 0.7 V_m from a divider off vm.
     - Whole-chain runs: floor at -255 to -285 mV, first dip stopped at
       -288 to -322 mV (design notes, section 14).
   * - 24
     - The RC delay moves by 1.27 times between corners while the delay
       that centres the chips barely moves.
     - serious
     - Current ramp from the bias current (design notes, section 13).
     - ``delay`` and ``prbs`` at every corner: chip widths -37.3 to
       +41.4 ns (tt), -42.3 to +47.1 ns (slow_cold), -50.8 to +58.5 ns
       (fast_hot).
   * - 25
     - An NMOS floor pair near 0.51 V has its tail at 51 mV at slow_cold.
     - minor
     - PMOS pair. Its bodies were moved from vdd to the tail after the
       second review showed the tail at up to 1.58 V (design notes,
       section 14).
     - Whole-chain run at slow_cold, tail voltage read from the waveform.
   * - 26
     - A held node copied from the inm network decays with 4.1 to 5.8 us,
       24 mV/us at fast_hot, which biases the read.
     - minor
     - held has no resistor and floats during the trial.
     - ``trim`` prints the step and its peak up to the read.
   * - 27
     - Re-testing the final code lets noise keep a code that only just
       trips, so quantisation becomes two-sided.
     - minor
     - The extra trial runs only when the search ends on code 0.
     - Icarus run of design notes, section 16.
   * - 28
     - The budget sums were wrong (chip width 95 ns, not 75), and the
       calibration time was 21 to 22 us, not 19 us.
     - minor
     - Budgets taken from the runs.
     - ``prbs`` prints ``valid_us``: 20.1 us at every corner.
   * - 29
     - With en low the floor comparator has no bias and its injector may
       be on.
     - minor
     - A switch on clamp, which is high while en is low, is in series
       with the injector.
     - ``prbs`` and ``disturb`` start from en low.
   * - 30
     - A third low-pass section centres the chips badly and loses chips
       at 2 Mb/s.
     - minor
     - The third section was not kept (design notes, section 18).
     - ``prbs`` at every corner with three sections gave -133.5 to
       +124.3 ns at slow_cold on the schematic.
   * - 31
     - The ramp delay follows vdd (-14% at ff, 85 C, 1.62 V against
       1.98 V).
     - minor
     - None. The drawn wiring on the ramp node makes the spread smaller
       than in the review's model.
     - Corner crossings in the design notes.
   * - 32
     - A disturbance that starts during idle carrier after the baseline
       has settled reaches -108 to -126 mV at its first dips.
     - minor
     - None in the circuit. The disturbance row applies it from power-up,
       and the datasheet will state the limit.
     - ``disturb_onset`` at every corner switches the disturbance on
       4 us after valid, with a dip first (project row
       disturbance_onset). No transition, lowest inp -71.4, -65.6 and
       -78.7 mV at tt, slow_cold and fast_hot (``signoff sim``, one run
       each).
   * - 33
     - The trim code saturates at 0 or 31 with no flag.
     - minor
     - None yet. A flag needs a logic pin.
     - Listed in ``signoff/pending``.
   * - 34
     - vm_buffer held a 0 V probe source, and divider and bandpass held
       wire-load MIMs, which no layout can match.
     - serious
     - Probe and MIMs removed. ``vmloop`` cuts the loop in its own copy
       of the extracted netlist.
     - ``signoff/frontend.toml``: lvs on all five cells and
       frontend_vm_stability on the extracted vm_buffer.
   * - 35
     - Ripple at inp of 51.7 mV p-p at fast_hot against 41.3 mV of
       hysteresis, kept from chattering only by the comparator's
       undesigned lag.
     - serious
     - A 160 kOhm, 0.19 pF pole inside the comparator ahead of the hold
       switch, an itrim clamp and a compact redraw (design note 30).
     - ``prbs`` prints ripple_decision_mv (row ripple_decision),
       ``decision`` prints the decision time with the pole shorted (row
       decision_time), ``trim`` prints rate_margin_mv (row
       hysteresis_rate, in ``signoff/pending``).
   * - 36
     - itrim and the other inter-cell nets carry no wiring.
     - serious
     - Drawn top cell; the chain benches of ``signoff/ravask.toml`` carry
       the wiring that its extraction adds to the leaves' own (design
       note 36).
     - ``prbs`` on the whole extracted block in ``signoff/block.toml``
       (row block_chip_width) and every chain bench with
       ``spice/wiring.inc``, at every corner.
   * - 37
     - 2.07 to 2.52 uA flowed while en was low.
     - serious
     - Series switch on ibias, logic pfets at L 0.35, stage2 held high by
       a new en pin of the comparator, the floor comparator's output held
       low while clamp is high (design note 29).
     - ``off`` at every corner (rows off_current and off_data).
   * - 40
     - A designed pole cannot pass a 2 mV rate test.
     - serious
     - The row counts the pole's share; its chip-width cost was budgeted
       first (design note 30).
     - ``trim`` (row hysteresis_rate) and ``prbs`` at every corner.
   * - 42
     - Configurations run one after another push CI past its aim.
     - serious
     - ``.ci/run`` starts every configuration at once, each with its own
       log.
     - CI wall time of the clean-clone run in the README.

5. Review of the changed plan (power-down, input pole, product cells)
=====================================================================

One fresh reader, given the specification, the plan and the changed plan
alone, worked cases through the change before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 46
     - The rate target leaves 2 mV for the comparator's own lag, but a
       comparator that needs 70 to 95 ns at 5 mV overdrive lags a
       50 mV/us ramp by several mV: 8 to 14 mV read against 5.6 mV
       allowed in the reader's model.
     - serious
     - No change of the target. The comparator was made faster and three
       attempts are recorded (design note 30); the row is pending with
       its best figure, -0.56 mV of margin at tt.
     - ``trim`` prints hysteresis_fast_mv, pole_delay_ns and
       rate_margin_mv at every corner.
   * - 47
     - The pole's swing cost was stated as under 1%; C_f also divides
       against C_HP and the 500 ns dips lose 8 to 14 mV.
     - minor
     - Budget corrected in design note 30.
     - ``prbs`` at every corner, chip classes printed apart.
   * - 48
     - The follower's gate-drain overlap couples about 0.4 uA peak of
       carrier current into vdd, so a sampled supply reading while
       disabled can exceed 0.1 uA.
     - minor
     - ``off`` prints the mean over 10 to 50 us at the block's own supply
       sense, bench bias included.
     - ``off`` at every corner.
   * - 49
     - A starved input switch would hide behind the compliant bench
       source.
     - minor
     - ``prbs`` prints the bias pin level.
     - ``prbs`` prints ibias_pin_v (0.748 V at tt, ``signoff sim``, one run).

6. Review of the built design (decision repair and drawn front end)
===================================================================

One reader reviewed the built receiver with every cell extracted and ran
the crossings, the model bench and a 15% depth case. The table lists each
finding with the change made and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 50
     - At ff, 1.98 V, 85 C with res and cap high the chip-width error was
       -134.6 to +144.4 ns, worst in the first eight payload bits, because
       the high-pass still settled from the idle level.
     - serious
     - Floor clamp moved from 0.7 to 0.75 V_m, near the steady trough,
       so the first dips set the baseline (design note 33); a floor at
       0.77 V_m met +-75 ns at both crossings but lost it at ff/1.62 V and
       was not kept.
     - ``prbs`` in ``signoff/crossing.toml`` at ff/1.98 V/85 C/rc high and
       ss/1.62 V/0 C/rc low (rows crossing_decode, crossing_chip_width and
       crossing_chip_width_margin, the last pending at 87.4 ns) and in
       ``signoff/ravask.toml`` at every corner (row chip_width_margin,
       +-75 ns); crossing table of design note 20 rerun.
   * - 51
     - The model had no input pole; the same pulses differed by up to
       86 ns while the judged gap compared only the two lists' extremes.
     - serious
     - The input pole, the decision's integrating first stage and its
       turn delay, the output ramp, the floor comparator's integrating
       turn-on and the detector's levels at the carrier are equations in
       the model with parameters from block benches (design note 35).
     - ``model`` at every corner (row model_pulse_agreement) and the 15%
       transistor run at tt (row model_depth15_agreement).
   * - 52
     - 15% depth gave 3 bit errors at tt on transistors.
     - serious
     - Input pole shortened from 160 to 120 kOhm within the ripple row
       (design note 33).
     - ``model`` at tt prints transistor_bit_errors_15pct: 2 bit errors in
       the CI run named in the README, so the target is pending with its
       attempts (design note 33).
   * - 53
     - CI took 177 CPU-min, about 90 minutes on 2 cores.
     - serious
     - Trim ramps slow only across the threshold windows; model_droop has
       a bench of its own, so its planted fault reruns no whole chain.
     - ``.ci/run`` prints its wall and CPU time; README records both.
   * - 54
     - Whole-chain rows read "on the schematic" because the fixture's kit
       inverters were simulated from their SPICE.
     - minor
     - Each kit inverter was a ``[[cell]]`` with the kit's layout. With the
       block configuration the fixture drives the pins through inverters of
       kit devices instead (design note 36).
     - signoff's status column of the whole-chain rows.
   * - 55
     - bandpass MFS was a pfet_01v8 of L 0.15, off while en is low, and
       leaked about 20 nA at fast_hot.
     - minor
     - L 0.35.
     - ``off`` at every corner.
   * - 56
     - ripple_decision's limit rested on an older hysteresis.
     - minor
     - Limit set to 17.7 mV, half the smallest hysteresis measured.
     - ``prbs`` at every corner.
   * - 57
     - The bias layout claimed outputs symmetric about the reference while
       ib_bp stood four pitches away.
     - minor
     - Output row redrawn symmetric about the master pair, ib_bp on its
       centroid.
     - ``bias_out`` in ``signoff/frontend.toml`` at every corner.
   * - 58
     - At ff/85 C the nominal code was 26 of 31 and a 0.7 step ended at 31.
     - minor
     - None here; the range is re-centred with the drop-in block.
     - ``trim`` at the crossings (design note 20); trim_range_flag stays in
       ``signoff/pending``.

7. Review of the changed plan (hard block)
==========================================

One fresh reader, given the specification and the changed plan of the hard
block alone (top cell, block configuration, wiring in the chain benches, trim
offset, noise estimate), worked cases by hand before it was built. Rows 36 and
45 come from the review of the third landing. The runs named are those of the
clean-clone CI run in the README unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - Noise integrated over the wrong band; 7 sigma must meet the margin.
     - minor
     - ``noise`` bench: .noise at the comparator's first-stage node with the
       feedback steering held at its state on the falling threshold, the
       trip found by bisection, referred to the input by the gain at
       100 Hz and integrated from 100 Hz to 1 GHz; device shares printed,
       the poly resistors' share checked non-zero.
     - Row noise_decision (0.28 mV rms at most, 7 sigma 1.95 mV) at every
       corner; datasheet section 4 compares 7 sigma with the disturbance
       margin.
   * - 59
     - The data or coil strap running near inp kicks it at every decision
       (about 30 mV for 5 fF against 300 fF), and coil ripple cuts the
       hysteresis.
     - serious
     - data leaves the comparator west to the edge, coil leaves the divider
       north to the edge, and inp runs alone with vm on the next track. The
       annotation covers every upper-level net, pins included.
     - ``spice/wiring.inc``: no capacitor of 0.05 fF or more between inp
       and data, coil or a logic line; inp to ib_bp 0.06 fF. Hysteresis and disturbance rows on
       the whole extracted block were not added, because of CI's CPU budget.
   * - 60
     - A vss strap that stops short still passes LVS through the substrate,
       so a planted slip on vss would be missed.
     - serious
     - Both planted assembly faults are signal straps (settle and hold
       exchanged, itrim stopped 1 um short of its pin).
     - ``signoff/block.toml`` faults assembly_settle_hold and
       assembly_itrim_short, both caught by lvs. No metal-only check of
       the supply straps was written.
   * - 61
     - Labels that are not ports give the LEF no pins, and metal 4 and 5
       left open over inp let an SoC net couple to it.
     - serious
     - Every pin is a port with class and use; the LEF is written with
       ``lef write -hide``, which obstructs the block on every layer.
     - lef check of ``signoff/block.toml`` (16 pins).
   * - 62
     - Hand-typed wiring goes stale when a leaf changes, capacitors in the
       upper level break the block's LVS, and a difference can come out
       negative.
     - minor
     - ``make wiring`` writes ``spice/wiring.inc`` from the extractions; the
       chain benches read ``build/netlist/ravask_wired.spice`` and LVS reads
       the plain upper level; negative differences are reported and left
       out.
     - rebuilt check of ``signoff/block.toml``; tests of
       ``scripts/wiring.tcl`` (known answer, both orders, shielded leaf,
       garbled and missing input).
   * - 63
     - A block bench that ties a fixed code would hide a calibration
       failure.
     - minor
     - The block's prbs bench runs ravask_cal in Icarus and prints
       trim_code and bit_errors beside the chip width.
     - ``prbs`` in ``signoff/block.toml`` at every corner.
   * - 64
     - A model that left the offset out would read codes six high.
     - minor
     - The model takes its thresholds at every code from the extracted
       comparator and DAC at each corner, so the offset is in them.
     - ``model`` at every corner prints the model's and the transistors'
       codes.
   * - 65
     - Codes 10 to 22 are shown at three corners only; the crossings and
       3 sigma of mismatch can reach the ends.
     - minor
     - ``make mismatch-runs`` records every code at 0 or 31 in 300 samples
       a corner; the crossings print their codes.
     - ``doc/mismatch_runs.md``; ``prbs`` in ``signoff/crossing.toml``.
   * - 66
     - The noise estimate leaves out the DAC, and the margin compared should
       be the hysteresis floor or the trim step.
     - minor
     - The DAC and the bias cell are in the noise deck with their own
       shares; 7 sigma is also set against the trim step.
     - ``noise`` at every corner (noise_trim_uv, noise_bias_uv).


8. Conditions of use
====================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 67
     - A search below 1.62 V, or a code held while the temperature moves,
       leaves the threshold window.
     - minor
     - The en rows and calibration section say when en may rise, and to
       cycle en after the temperature moves.
     - None (documents).
