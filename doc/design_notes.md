# ravask design notes

Each entry is a design failure met on the way, with its cause and the fix. Figures name the run that produced them.

## 1. Envelope too low with a 0.75 divider

The first divider ratio of 0.75 gave a detected envelope of only 1.07 V peak at full carrier with the native follower (droop bench, tt). The follower drops about 0.4 V at its charging current. The ratio was raised to 0.8 (10 units over 40 of 2 kOhm each), which gives 1.16 V peak at A and 0.63 V at B, and the dip envelope stays above 0.26 V so the sink stays saturated.

## 2. Thick-oxide follower threshold

An nfet_g5v0d10v5 follower has about 1 V of threshold with body effect at a 1.2 V source, which pushed the dip envelope down to about 0.2 V. The follower is the native nfet_05v0_nvt (W 10, L 1, two fingers), which drops about 0.4 V and still takes the -1.6 V tap swing on its 5 V gate oxide.

## 3. Detector droop below 3 mV/ns

With a 1 pF hold capacitor and the band-pass attached, env fell at only 3.15 mV/ns (droop bench, tt). The hold capacitor was cut to 0.8 pF, which gives 3.69 mV/ns at tt, 3.49 at slow_cold and 3.66 at fast_hot (droop bench in the final CI run of the first landing). The sink is 6 uA (six unit copies of a 1 uA diode).

## 4. Ripple above the plan

The detector recharges once per carrier period, so with 6 uA into 0.8 pF plus the low-pass load the ripple on env is about 415 mV p-p, against 220 mV in the plan. After the two low-pass sections the ripple at lp2 is 31 mV p-p at tt, 20 mV at slow_cold and 48 mV at fast_hot (droop bench in the final CI run of the first landing), against 16 to 19 mV planned. This eats into the disturbance margin and widens chip-width spread. It is left open: a third low-pass section or a larger hold capacitor with a larger sink are the candidate fixes.

## 5. V_m buffer headroom

A plain pfet_01v8 follower needs about 0.92 V of gate-source voltage at the FVF currents, which leaves no headroom at 1.62 V. The follower and its replica diodes are pfet_01v8_lvt with the bulk tied to the source. Devices with nf above 1 and an nfet at L = 1 hit fatal model-bin errors in ngspice ("Pclm negative"), so every device is nf = 1 and the shunt device has L = 1.2.

## 6. Comparator headroom and gain

Regular-threshold pair and mirror devices left the tail too close to vss at slow_cold, so both are lvt devices. The first stage has a gain of only about 30 because the inm-side units sit in triode at low trim current, and on the first cut its thresholds moved by 1.5 to 2.5 mV with the simulator tolerance (block bench, tt). That sensitivity has not been measured again on the steered design of note 11 and is still open.

## 7. Double clock edges into the calibration logic

The first whole-chain and trim runs calibrated in half the expected time. The adc_bridge reads an input between in_low and in_high as unknown, and Icarus takes 0 to X and X to 1 as two rising edges, so every clock period gave two clock edges to ravask_cal. The bridges now use one threshold (in_low = in_high = 0.9 V). Bridge thresholds given as expressions ({0.3 * vdd}) hid the fault because some step sizes happened to skip the unknown band.

## 8. Icarus does not restart on an ngspice reset

In the trim bench a second transient after alterparam and reset kept the logic in the state where the first run left it. Each trim run is therefore its own ngspice process from the same deck text, with only parameter values changed.

## 9. Forced-code run started before inm settled

The pre-trim threshold was first read 3 us after en, while inm was still following V_m through the 4.8 us R_ref C_ref. It read -99.6 mV at code 16 against -104.0 mV once inm had settled. The forced run now starts its ramp at 24 us, like the calibrated run.

## 10. Deck parameters overriding corners

Block benches carried `.param vdd=1.8`, which would override the corner's supply under sign-off. Supply values now come from the corner alone.

## 11. Kickback read as hysteresis, and its fix

The trim bench first read the thresholds at the edges of data. At fast_hot this gave 39.2 mV of hysteresis, but the undelayed decision released at -29.7 mV, not -55.5 mV. When decision rose, the feedback units' drains, which floated near the tail while their series switch was off, swung by about 1.2 V and kicked inp down by about 33 mV through the hold switch and the 10 kOhm source, and data rose about 80 ns later on the kicked input. The true hysteresis at fast_hot was 65.1 mV, above the 55 mV limit (trim bench, fast_hot, nominal).

The bench now reads every trip point at the decision net and prints the data-edge hysteresis beside it (hysteresis_data_mv). In the comparator, the series switch became a steering pair: while decision is low the feedback units run into a dump diode held near the mirror level, and a mirror takes the same current from the tail again, so the inp side keeps its share of the tail current and the drains no longer swing. The kick on inp fell to 1.3 to 6 mV on a block bench, and the hysteresis became 35.4 mV at tt, 33.8 mV at slow_cold and 38.8 mV at fast_hot (trim bench, nominal). This was the first attempt on the row.

## 12. Chip widths at slow_cold

The chip-width row is the tightest, so prbs was run at slow_cold. In the whole sign-off run of the first landing (SIGNOFF OPEN) the chip-width errors were -110.4 to +99.5 ns at slow_cold, against -93.1 to +72.2 ns at tt and -75.4 to +53.4 ns at fast_hot, with an output latency of 330, 300 and 265 ns. Low chips come out short at every corner, which is the expected sign with both thresholds below V_m. The slow_cold margin to the 125 ns limit is 15 ns, and the ripple of note 4 is one of its terms.

## 13. Rising-edge delay with memory

The delay RC charged and discharged through one res_high_po, so a short low left the capacitor partly charged. The block bench `delay` (comparator and trim DAC, code 16, 300 ns and 900 ns lows of +-200 mV) gave 39.2 ns and 139.7 ns at slow_cold on the first landing's comparator. A switch that empties the capacitor while decision is low made both 149.6 ns (same bench, slow_cold). The RC itself still moved by 1.27 times between corners (117.6 ns at tt, 149.6 ns at slow_cold), while the delay that centres the chip widths barely moves, because the tank sets the edge asymmetry. The RC was replaced by a current ramp: the capacitor is precharged to vdd while decision is low and discharged by a copy of the bias current after it rises, and an inverter reads it. The delay is then C (vdd - V_inv) / I and spreads by about +-10% over the corners. The delay after a 300 ns and a 900 ns low agrees within 0.01 ns at every corner (`delay`, project row `delay_memory`).

## 14. Baseline after idle carrier

After idle carrier inp sits at V_m, so the first preamble dips reached V_m - 408 mV and the high-pass baseline started 200 mV low (prbs at slow_cold on the first landing). The first 500 ns low chips of the payload came out up to +123 ns long once the delay had no memory. A floor clamp now holds inp above 0.7 V_m (V_m - 255 to -285 mV over the corners). A first version with the floor set by 1 uA through 300 kOhm and an NMOS pair was rejected before it was built, because the floor moved with the absolute resistor (+-12%) and the NMOS pair had no headroom at slow_cold. The built one takes the floor from a 3 MOhm divider off vm and compares it with inp in a PMOS pair whose tail is the bias block's fifth output (ib_bp). Two inverters switch a long PMOS that sources about 1 uA into inp, and a switch on clamp keeps it off while en is low. The first dip now stops at -288 to -322 mV, the injector is on only during the first preamble dips, and the mean of inp - V_m over the first 4 us of payload is -2 to -7 mV (whole-chain runs on the schematic at the three corners). The chip-width error of the first eight payload bits fell from +123 ns to within +-47 ns on the schematic slicer, and it is +41.4, +47.1 and +42.1 ns at tt, slow_cold and fast_hot with the drawn slicer (clean-clone CI run of this landing).

The PMOS pair's bodies were first tied to vdd. At slow_cold its tail then sat at up to 1.586 V, so the cascoded ib_bp output had 34 mV left and its current collapsed during idle carrier. The bodies now sit on the tail.

## 15. Trimmed threshold against corner

The trimmed threshold mean moved from -99.8 mV at slow_cold to -93.9 mV at fast_hot on the first landing. The step was injected on inm, so the pair sat 100 mV higher in common mode during the trial than in operation, and the held gate saw V_m unfiltered. The step now goes on the held gate instead. hold connects the input gate to a node held (4 pF MIM with the 0.36 pF injection capacitor), settle ties held and inm to vm, and inject pulls held down by about 100 mV. A copy of the inm network (R_ref and C_ref) was planned for held, but its 4.1 to 5.8 us decay would have biased the read, so held floats during the trial and its step is flat within 0.5 mV until the read. Trim bench at nominal mismatch on the schematic: -98.8, -99.3 and -98.0 mV at tt, slow_cold and fast_hot, and the code with 50 mV p-p supply ripple at 1 MHz equal to the quiet code at every corner (it moved by 2 LSB before). With the drawn slicer the 30 mismatch samples lie within -100.36 to -98.37, -101.65 to -99.68 and -100.70 to -96.37 mV (clean-clone CI run of this landing).

## 16. Finish step at code 0

The finish step added one to the last code that held, which is wrong when every trial trips, because code 0 is never tried. When the search ends on code 0, a sixth trial now tries it and keeps it if it trips; otherwise the code goes up by one, saturating at 31. An Icarus run of the logic against a comparator model that trips at every code from a given one found the lowest tripping code for each of 0 to 31, and 31 when no code trips.

## 17. Drawn comparator slower than its schematic

With the drawn comparator extracted, the output delay rose from 121.7 ns to 201 ns at tt, held and inm carried about 240 fF of wiring each, and at fast_hot the calibration ended 7 mV high (-91.3 mV, trim bench at nominal mismatch). The ramp node carries 70 fF of wiring, the second stage's output 48 fF, and that node fell with only the 1 uA of its load, so the rising decision came 40 to 53 ns later than on the schematic and the comparator took up to 0.8 us to trip on a small overdrive. The search read comp 0.59 us after the step and missed such trips. The fixes were a second 1 uA unit on the second stage and on the ramp, a ramp capacitor resized for the drawn wiring, and a read four clock cycles into the step, which is safe because held does not decay. valid now rises 20.1 us after en.

## 18. Ripple at inp against the hysteresis

The half-wave detector's ripple is its droop times the 73.7 ns carrier period, and the droop must stay at 3 mV/ns or more. With two low-pass sections the ripple at inp at full carrier is 32.9, 21.1 and 51.7 mV p-p at tt, slow_cold and fast_hot (`droop`, schematic), against half the hysteresis of 18.7, 18.1 and 20.6 mV (`trim`, extracted slicer, nominal mismatch). Three attempts were run with the droop unchanged.

| Attempt | Ripple at inp (tt, slow_cold, fast_hot) | Chip-width error, whole chain | Result |
|---|---|---|---|
| third 59 kOhm, 0.51 pF section (30 ns) | 10.4, 5.8, 18.6 mV | -114.8 to +118.1 ns (tt), -133.5 to +124.3 ns (slow_cold), schematic slicer | ripple met, chip widths near the +-125 ns row |
| third section of 0.26 pF (15 ns) | 15.7, 9.0, 27.2 mV | -76.9 to +79.3 ns (tt), -87.6 to +78.3 ns (slow_cold), schematic slicer | both missed |
| third section of 0.37 pF (22 ns), delay re-centred | 12.8, 7.2, 22.6 mV | at best +-64.9, +-82.4 and +-52.8 ns with the delay moved by +35, +31 and +24 ns, extracted slicer | both missed at slow_cold and fast_hot |

The third pole slows both envelope edges, and because both thresholds sit below V_m the 500 ns chips spread by 70 to 94 ns within their class. A shorter section does not remove enough of the 13.56 MHz ripple at fast_hot. The design keeps two sections. The ripple has produced no extra output edge in any run, and the lowest idle inp under the disturbance stays 18.5 mV or more above the trimmed threshold. The target stays open in `signoff/pending` with the two-section figures. A full-wave detector would halve the ripple, but the single-ended coil pin gives no opposite phase to drive it.

## 19. Benches changed with the design

- The forced code 0 trips below -160 mV at fast_hot, so its ramp in `trim` goes down to -260 mV.
- The step's peak in `trim` is taken up to the synchroniser's read, because settle's edge at the end of inject kicks held by up to 17 mV after the read.
- `trim` and `comparator_thresholds` load inp with 0.45 pF, C_HP in series with the last low-pass capacitor. With the 10 kOhm source alone, the drawn comparator's output kicked inp by 5 mV and data chattered at a 5 mV/us crossing at fast_hot.
- valid now rises at 21.1 us, so the burst that follows the 30 us idle window of `disturb` starts at 52 us, and the run lasts 70 us.

## 20. Corner crossings

Each block's shortest bench was run once outside CI at four crossings of the specification's ranges, with `signoff sim benches/crossings.toml BENCH --corner NAME` and the slicer extracted from its layout. The whole-chain prbs was run there too. The divider and V_m buffer runs were made before the floor clamp and the held node were added, which changed neither cell.

| Block, bench, figure | ss, 1.62 V, 0 C, res and cap high | ff, 1.62 V, 85 C | ss, 1.62 V, 0 C, res and cap low | ff, 1.98 V, 85 C, res and cap high |
|---|---|---|---|---|
| divider, divider_ac, ratio | 0.8024 | 0.8032 | 0.8017 | 0.8037 |
| vm_buffer, vmloop, phase margin | 73.7 deg | 66.0 deg | 63.0 deg | 68.3 deg |
| peak_detector and bandpass, droop, fall rate | 3.49 mV/ns | 3.65 mV/ns | 3.71 mV/ns | 3.49 mV/ns |
| same, ripple at inp | 21.2 mV | 32.6 mV | 53.1 mV | 21.6 mV |
| comparator, delay, rising delay | 127.2 ns | 100.4 ns | 108.2 ns | 123.8 ns |
| comparator and trim_dac, comparator_thresholds, hysteresis at code 16 | 34.7 mV | 37.2 mV | 34.6 mV | 40.0 mV |
| bias to trim_dac, trim, threshold after trim | -99.9 mV | -98.8 mV | -97.9 mV | -99.3 mV |
| same, hysteresis | 36.2 mV | 41.4 mV | 36.3 mV | 41.0 mV |
| whole chain, prbs, bit errors | 0 | 0 | 0 | 0 |
| same, chip-width error | -42.3 to +47.1 ns | -45.7 to +49.6 ns | -34.4 to +41.3 ns | -88.5 to +97.7 ns |

No block stopped working and no row of the specification was missed. At ff, 1.98 V, 85 C with res and cap high, the high-pass is slowest and the first eight payload bits carry the +97.7 ns. This meets the +-125 ns row but not the +-75 ns target that applies at the three corners. With res and cap low the low-pass sections are fastest and pass the most ripple (53.1 mV).

The table was run again with every cell drawn and extracted, the kit inverters from the kit's layout, the floor at 0.75 V_m and R_f at 120 kOhm (`signoff sim benches/crossings.toml BENCH --corner NAME`, one run each). The prbs figures of the last two columns come from `signoff/crossing.toml` in the CI run named in the README.

| Block, bench, figure | ss, 1.62 V, 0 C, res and cap high | ff, 1.62 V, 85 C | ss, 1.62 V, 0 C, res and cap low | ff, 1.98 V, 85 C, res and cap high |
|---|---|---|---|---|
| divider, divider_ac, ratio | 0.8028 | 0.8035 | 0.8019 | 0.8042 |
| vm_buffer, vmloop, phase margin | 73.0 deg | 65.5 deg | 63.0 deg | 67.6 deg |
| peak_detector and bandpass, droop, fall rate | 3.34 mV/ns | 3.63 mV/ns | 3.70 mV/ns | 3.34 mV/ns |
| same, ripple at inp | 18.4 mV | 28.2 mV | 44.8 mV | 19.2 mV |
| comparator, delay, rising delay | 194.0 ns | 155.2 ns | 155.7 ns | 201.3 ns |
| comparator and trim_dac, comparator_thresholds, hysteresis at code 16 | 34.6 mV | 37.5 mV | 34.5 mV | 39.8 mV |
| bias to trim_dac, trim, threshold after trim | -99.3 mV (code 18) | -99.3 mV (code 26) | -97.3 mV (code 19) | -99.2 mV (code 26) |
| same, hysteresis | 35.3 mV | 43.3 mV | 35.4 mV | 43.0 mV |
| same, rate margin | -0.98 mV | -1.69 mV | -1.22 mV | -1.86 mV |
| whole chain, prbs, bit errors | 0 | 0 | 0 | 0 |
| same, chip-width error | -35.0 to +35.1 ns | -69.5 to +65.3 ns | -48.1 to +38.6 ns | -80.4 to +87.4 ns |
| same, ripple at the decision | 4.2 mV | 6.1 mV | 14.4 mV | 3.4 mV |

No block stopped working, and every row of the specification holds at the four crossings. The chip width keeps the +-75 ns target at three of them and misses it at ff/1.98 V/85 C/rc high (+87.4 ns in the first eight payload bits), where V_m is highest and the floor at 0.75 V_m lies farthest below the steady trough (-244 mV). The rate margin misses as it does at the three corners (design note 30). At ss/rc low the ripple at the decision is the largest of all runs, and the nominal code reaches 26 of 31 at both ff crossings, which the trim range's re-centring with the hard block must cover. A floor at 0.77 V_m was run at the four crossings as well (design note 33). It gave -38.0 to +38.2, -96.2 to +92.9, -37.4 to +32.9 and -47.4 to +46.5 ns in the column order above, 0 bit errors everywhere, and was not kept because of the second column.

## 21. Hysteresis at the ends of the trim range

Hysteresis set by device ratios rises with temperature, and the trim current shifts the mirror's balance, so `trim` repeats its ramp at nominal mismatch with codes 0 and 31 forced. The clean-clone CI run of this landing, with the drawn slicer, gave the figures below against the 25 to 55 mV limits.

| Corner | Code 0 | Calibrated code | Code 31 |
|---|---|---|---|
| tt | 34.1 mV | 37.4 mV (code 21) | 38.5 mV |
| slow_cold | 32.9 mV | 36.2 mV (code 18) | 37.7 mV |
| fast_hot | 36.0 mV | 41.3 mV (code 27) | 41.7 mV |

## 22. Comparator fault under the drawn layout

The planted fault feedback_always_on patched only the comparator's schematic. Once the comparator was simulated from its layout, the patched schematic no longer matched the layout, the extracted netlist lost its net names, and the trim bench failed on a missing node instead of on the hysteresis row. The patch now makes the same slip in the schematic and in `layout/comparator.tcl` (the steering gates tied to the supplies), its build remakes the netlists and the layout, and the hysteresis row fails at 1.0 mV (trim at tt, nominal mismatch, on a patched copy).

## 23. Threshold sweeps in DC lost their state

The model's first threshold bench swept inp in DC, down from above the release and back up from below the falling threshold, for every code. signoff runs ngspice in its HSPICE compatibility mode, and there every DC point of the extracted or schematic comparator restarted from gmin stepping and landed in either state, so the "falling" threshold came out above the "rising" one (-122.1 and -137.5 mV at code 0, tt). The thresholds are now read in transients, a wide ramp at 20 mV/us at codes 0, 16 and 31, then 14 mV windows at 5 mV/us about each code's estimate. The whole model bench took 3 min 19 s of wall time at tt (one run by hand with the signoff header and the extracted slicer), most of it the transistor prbs run.

## 24. Low-pass as two equal sections

With each band-pass section fitted as an equal first-order pole from the phase at 2 MHz (39 ns), the model's inp swung +-250 mV where the transistors swing about +-195 mV, and its falling edges crossed the threshold 60 ns early. Two effects were missing. R_HP against the low-pass resistors passes only 0.88 of each step above the high-pass corner, and the loaded ladder behaves as a slow and a fast pole (75 and 12 ns at tt), which is now fitted to inp over env at 1, 2 and 5 MHz with the loss taken out. Fed with the transistors' own env from a prbs run at tt, the fitted filter followed inp within 13 mV rms over 4 us of payload.

## 25. Detector droop right after a peak

The model's env first drooped at the mean rate of 3.4 mV/ns over 221 ns, while the transistors' env falls at about 5.7 mV/ns in the first nanoseconds after a peak and slower later, as the first low-pass capacitor starts to feed it through its resistor. The model's env therefore rode 100 to 200 mV above the transistors' between peaks. The detector now holds only env's own capacitance (from the first 5 ns of a droop) and draws the first low-pass resistor's current (its value from env's input resistance at 200 MHz), with the follower's conductance in the same exact first-order step. The chip-width gap to the transistors at tt went from 45.7 to 7.2 ns (model bench at tt, run by hand before and after, and 7.24 ns in the clean-clone CI run on 3524854).

## 26. Schematic comparator off centre in the chain

Since the comparator is drawn, its schematic carries no wire-load capacitors, and the whole chain on the schematic comparator gives chip-width errors of -101.5 to +110.6 ns at tt (latency 267 ns), against -37.3 to +41.4 ns on the extracted slicer (latency 342 ns). The rising-edge delay was centred on the extracted comparator, whose decision is 20 to 40 ns slower. Every row is held on the extracted slicer, so the schematic view of the comparator is not a chip-width reference.

## 27. A circuit fault seen through the model

A slip in a block reaches the model through the parameters that its block benches measure, and the transistor run of the same bench carries it too, so model_agreement cannot catch it. The project row model_droop holds the model's own droop (env's mean fall over the two carrier periods after the follower stops, by the model's equations) to the 3 mV/ns that the detector needs with the band-pass attached. The clean design gives 3.61, 3.29 and 3.93 mV/ns at tt, slow_cold and fast_hot. With one sink unit off its mirror (tests/faults/sink_unit_off_mirror.patch on a copy) the model bench gave 2.74 mV/ns at slow_cold, while model_agreement stayed at 16.1 ns.

## 28. Repeated time points in the threshold ramps

The first run of the model bench at fast_hot read the trip points of codes 16 and 31 as -20 mV, then failed on missing measures. Each ramp segment's last point and the next segment's first point had the same time, and ngspice warned of non-increasing PWL time points and did not ramp inp after the first segment. Points that meet are now 1 ns apart, and each trip point is looked for from the start of its own ramp, not from the code change at the segment's start.

## 29. Supply current while disabled

The bias block took the bench current into vss while en was low, so 2.07 to 2.52 uA flowed from vdd 10 to 50 us after en fell. ibias now reaches the input diode through a series switch (nfet W 2 L 0.5, gate en), and a pull-down holds the diode net at vss while en is low. Three more causes were found once the switch was in, with each cell on its own supply sense at fast_hot and the carrier running (`signoff sim`, a scratch deck):

- The bench bias was an ideal current source. Into an opened switch it drove the pin towards hundreds of volts. The benches now model a PMOS mirror output, i = ibias (1 - exp(-max(vdd - v(ibias), 0) / 50 mV)), which collapses near vdd. Without the max() the exponential ran away above vdd and one operating point settled with the pin at 790 V.
- A pfet_01v8 of L 0.15 leaks 52 nA per um of width at fast_hot while off, against 0.1 pA at L 0.35 and 66 pA for the hvt device (a one-device deck at fast_hot). The comparator's inverters and the band-pass clamp and floor inverters drew 312 nA and 75 nA this way. Every logic pfet of L 0.15 that is off while en is low is now L 0.35.
- With its bias off, the comparator's second-stage node floated into its inverter. The comparator gained an en pin, and a PMOS holds stage2 at vdd while en is low, so decision and data are 0. The band-pass floor comparator's output is held low by an NMOS while clamp is high, for the same reason. It was first pulled high, which drew 40 uA from vdd through the floor pair's PMOS (its drain then above its source) into the mirror diode; pulling it low leaves the injector off through MFS.

The `off` bench (en falling at 30 us, carrier and a burst running) then gave 0.060, 0.073 and 0.079 uA at tt, slow_cold and fast_hot with data below 25 uV (clean-clone CI run on b06a449). The remaining current at fast_hot is mostly the detector's six sink units, about 35 nA.

## 30. Decision immune to the carrier ripple

The ripple at inp at full carrier was 32.9, 21.1 and 51.7 mV p-p at tt, slow_cold and fast_hot, against half the hysteresis of 18.7, 18.1 and 20.6 mV, and only the drawn comparator's lag (146 ns falling and 186 ns rising at 5 mV overdrive on the old layout, up to 0.8 us at smaller overdrive) kept the decision from chattering.

The budget was set on paper first. A first-order pole of time constant tau between inp and the comparator's input gate passes 1/sqrt(1 + (2 pi 13.56 MHz tau)^2) of the fundamental, so 40 ns at tt (32 ns at fast_hot, 48 ns at slow_cold with the resistor and capacitor corners) leaves about 9, 5 and 18 mV p-p. A linear pole delays both edges of a smooth envelope edge by about tau, so its first-order chip-width cost is nil once the rising-edge delay is re-centred. Its second-order cost is the swing that it takes from 500 ns chips, and C_f also divides the chip-rate signal against C_HP (0.19 against 5.06 pF). The shallowest 500 ns dip moves from about -178 to -170 mV at tt, and at slow_cold with a 1.6 V coil from about -142 to -128 mV, which still leaves 26 mV above the worst trimmed threshold. Design note 18's third low-pass section failed for a different reason: it sat inside the band-pass ladder ahead of the high-pass and the slow comparator's overdrive-dependent lag stayed in series with it.

As built, R_f (res_high_po, 160 kOhm) and C_f (MIM, 0.19 pF) sit inside the comparator between inp and the hold switch, so the held node used by the calibration sees no pole. An NMOS with drain and gate on vdd keeps itrim from falling far below the second stage's trip point, so the rising decision no longer slews itrim by 0.9 V. The comparator was redrawn compactly (9,321 um2 against 28,123 um2), which took the wiring on itrim, stage2 and the decision nets from 44 to 58 fF down to 9 to 16 fF. The drawn comparator now decides at 5 mV overdrive, pole shorted, in 53.5, 52.4 and 55.8 ns at tt, slow_cold and fast_hot, and the pole delays a ramp by 50.0, 59.5 and 41.3 ns (`decision`). The ripple at the decision's input is 5.6, 3.3 and 10.0 mV p-p in the whole chain (`prbs`). Both are from the clean-clone CI run on b06a449.

The faster rising decision left the low chips 137 ns short at tt with the old ramp capacitor (7.6 um MIM). A 14.3 um capacitor overshot to +102 ns, because the delay grows faster than the capacitance once the inverter's own load is a smaller share. Interpolated, 11.9 um gave -70.3 to +71.1, -91.0 to +98.0 and -51.0 to +55.1 ns at tt, slow_cold and fast_hot (`signoff sim`, one run each, equal to the CI run). The +-75 ns target is missed at slow_cold by the first eight payload bits, and that item stays in `signoff/pending` after this one attempt.

The hysteresis read at 50 mV/us still exceeds the 5 mV/us reading by more than the pole's share, 2 x 45 mV/us x its delay, plus 2 mV. The comparator integrates its first-stage current on itrim, so its own lag under a ramp grows with the square root of the ramp's slowness and adds to the reading at both thresholds. Three attempts were made.

| Attempt | Difference of the hysteresis at 50 and 5 mV/us | Result |
|---|---|---|
| pole and itrim clamp, drawn comparator (`trim`, tt) | 6.96 mV against 6.40 mV allowed (pole 48.9 ns) | missed by 0.56 mV |
| all comparator and DAC currents doubled, schematic with the old layout's wire loads, read at the gate (comparator alone) | 5.64 mV, from 7.59 mV | the comparator's own share still above 2 mV |
| second stage at 4 uA with MS2 at half its gate area, same deck | 7.24 mV | no gain, the first stage dominates |

The row stays in `signoff/pending` with its figures from the clean-clone CI run on b06a449: margin -0.56 mV at tt and -1.99 mV at fast_hot. Closing it needs a first stage with far more gain-bandwidth or regeneration that starts before the second stage switches.

## 31. Loop probe out of the V_m buffer

vm_buffer held a 0 V source between x and the shunt device's gate for the Tian probe, which a layout cannot match. The schematic now wires x to the gate, and `vmloop` is a command bench that copies the netlist it is given (the extracted one where the cell is drawn), moves the gate of the only nfet whose gate is on x to a new node and inserts the source there. Phase margin on the extracted vm_buffer: 60.2 deg at the worst corner (`signoff run signoff/frontend.toml`).

## 32. Detector fault under the drawn layout

The planted fault that took one sink unit's gate off its mirror patched only the schematic. With the detector drawn, that patch could no longer match the layout, and the gate bus is one strip that a single slip cannot cut. The fault is now a sink unit whose drain is left off env, in the schematic and in `layout/peak_detector.tcl` alike.

## 33. First payload bits and 15% depth

With the input pole, the chip-width error at ff, 1.98 V, 85 C with res and cap high was -134.6 to +144.4 ns, and +97.95 ns at slow_cold, both in the first eight payload bits, and 15% depth gave 3 bit errors at tt (6 missing 500 ns low chips). The budget was set from the whole-chain runs of that design (`signoff sim` of prbs, every cell extracted, with inp and inpf saved).

Idle carrier leaves the full-carrier level of inp at V_m, while in data it sits near +200 mV, so the high-pass baseline must move by half the swing when the preamble starts. The floor clamp takes the first dips, and what is left is the gap between the floor and the steady trough of a 1000 ns dip (about -205 mV at every corner). It decays with the high-pass alone over the rest of the preamble. With the floor at 0.7 V_m (-257, -272 and -293 mV at slow_cold, tt and ff with 1.98 V) the gap was 50 to 90 mV, and the 500 ns dips at payload start still reached -184 mV at tt and -183 mV at the ff/rc-high crossing against -150 and -136 mV later in the payload. A baseline b low moves a falling crossing earlier and a rising crossing later by about b over the slope at the thresholds (about 2 mV/ns), so the low chips of the first bits came out 30 to 80 ns long. A high-pass time constant that holds over the res and cap corners would have removed only the corner term. A floor nearer the trough removes the term at its source.

At 15% depth the steady 1000 ns dips reach -136 mV, and a 500 ns dip after a 500 ns full chip reached only -96 to -113 mV at tt against a trimmed threshold near -99 mV. The 95 ns tank alone limits a 500 ns chip to about 0.88 of the 1000 ns swing (-120 mV at best), and the two 28 ns low-pass sections and the input pole take the rest. A shorter pole gives the 500 ns dips more swing but passes more ripple, so the pole was shortened only as far as the ripple row allows at fast_hot.

| Attempt | Chip-width error (tt, slow_cold, fast_hot, ff/rc high, ss/rc low) | 15% depth at tt | Ripple at the decision (fast_hot) |
|---|---|---|---|
| before (floor 0.7 V_m, R_f 160 kOhm) | +-71.1, +-98.0, +-55.1, -134.6 to +144.4, not run | 3 bit errors | 10.0 mV |
| floor 0.75 V_m (12 equal units tapped at 3) | -43.8 to +36.0, -40.0 to +34.6, -50.0 to +51.7, -64.7 to +67.0, -53.1 to +44.1 | 2 bit errors | 11.5 mV |
| floor 0.75 V_m and R_f 120 kOhm | -46.4 to +44.6, -47.7 to +39.3, -58.0 to +51.3, -67.1 to +72.5, -51.5 to +43.7 | 0 bit errors | 14.3 mV |
| floor 0.75 V_m and R_f 100 kOhm, every cell drawn | not run, not run, -46.4 to +47.8, not run, not run | 1 bit error | 13.9 mV |
| floor 0.77 V_m (13 units tapped at 3), R_f 120 kOhm | -40.9 to +37.3, -43.0 to +42.0, not run, -42.4 to +42.9, -40.2 to +32.6 | not run | not run |
| floor 0.77 V_m, every cell drawn | -39.2 to +29.5, -38.0 to +38.2, -42.5 to +46.1, -47.4 to +46.5, -37.4 to +32.9 | 2 bit errors | 12.3 mV |

The first three attempts ran as `signoff sim` of prbs, one run each, with the band-pass from its schematic and, in the third, R_f scaled in the comparator's extracted netlist. The floor at 0.75 V_m and R_f at 120 kOhm are built. With every cell drawn the 15% frame at tt then lost two 500 ns low chips (2 bit errors, `signoff sim` of the same frame on the drawn cells), where the schematic band-pass had lost none, because the drawn band-pass's wiring slows inp slightly. The fourth attempt scaled R_f to 100 kOhm in the drawn comparator's extraction and still lost one chip, so the 15% target stays pending with 1 bit error as its best figure, and R_f stays at 120 kOhm, which keeps 3 mV more ripple margin at fast_hot. In the clean-clone CI run of that design (commit 520e98e) the chip width was -39.9 to +30.7, -35.0 to +35.1 and -44.5 to +47.7 ns at tt, slow_cold and fast_hot, -48.1 to +38.6 ns at ss/rc low, and -80.4 to +87.4 ns at ff/1.98 V/rc high, where the drawn band-pass's wiring costs 15 ns against the schematic run. That crossing missed the +-75 ns target.

A floor referred to V_m by a fixed offset would sit equally near the trough at every V_m. Drawn as the bias current through a res_high_po unit, that offset grows with the resistor's corner, most at the rc-high crossing where it is needed least, and a divider from vdd would have to match the buffer's own supply gain. The ratio was raised instead, the smaller change to the drawn cell, as the third attempt. At 0.75 V_m the floor lay 39 mV below the steady trough at 1.98 V, where the rc-high high-pass then needs the longest to lift the baseline. A 13th unit below the tap put the floor at 0.77 V_m (-198, -209 and -225 mV at slow_cold, tt and fast_hot), and a run at 0.786 V_m (14 units, schematic band-pass) gave -70.5 to +64.1 ns at slow_cold, where the clamp then cuts into the 1000 ns dips. With 0.77 V_m and every cell drawn (the fifth row, `signoff sim` of prbs at each corner and crossing) the chip width was within +-48 ns at the three corners and both target crossings, and a clean-clone CI run of that design (commit 3c5f909) gave the same figures.

The same floor failed at the crossing that the table leaves out. At ff, 1.62 V, 85 C (`signoff sim benches/crossings.toml prbs`) the chip width went from -69.5 to +65.3 ns at 0.75 V_m to -96.2 to +92.9 ns at 0.77 V_m, in every 500 ns chip and not only the first bits. There V_m is lowest, the floor lies above the steady trough, and the clamp lifts the baseline in normal data, which shortens every low chip. A floor comparator four times slower (a MOS capacitor on its first-stage output, schematic band-pass) moved that figure by only 2 ns, because the clamp lifts the baseline whenever the floor lies above the trough, however late it turns on. A ratio of V_m cannot sit near the trough at both 1.62 and 1.98 V, so the worst case over every crossing was 87.4 ns at 0.75 V_m and 96.2 ns at 0.77 V_m. The floor stays at 0.75 V_m, the +-75 ns target stays pending at ff/1.98 V/rc high after three attempts, and the next candidate is a floor at a fixed offset below V_m by an active level shift from the bench reference. The +-125 ns rows hold everywhere with either floor. The row chip_width_margin holds +-75 ns at the three corners in CI, and crossing_chip_width_margin holds it at the two crossings, where it is pending. At the ss/rc-low crossing the shorter pole leaves 16.6 mV of ripple at the decision against a hysteresis of about 36 mV there, which the ripple row does not cover (its corners are the specification's three).

## 34. Trim bench time and a start-up leftover

Each trim mismatch sample ramped inp from -40 to -160 mV and back at 5 mV/us, so the 90 samples of CI took about 100 CPU-min. The ramp now moves at 50 mV/us outside windows about each threshold (falling after trim from -80 to -120 mV, release read on the way back up to -35 mV, pretrim from -75 to -145 mV, wider windows for codes 0 and 31) and at 5 mV/us across them. A trip that falls outside its window stops the bench with an error instead of being read at the fast rate. One sample at tt fell from about 50 to 21 CPU-s, and the nominal run from 177 to 106 CPU-s, with every figure within 0.1 mV (one `signoff sim` each, before and after, on the same cells).

The forced-code runs used to idle until the calibrated run's ramp started at 24 us. Started at 9 us they read 0.76 mV more pretrim at slow_cold, because inm was still settling from the supply's start-up through R_ref and C_ref (1.6 mV left at 24 us, about 5 us time constant) and the old runs had carried that leftover too. The bench now holds settle high until 8 us, so inm starts from V_m, and the forced runs read the comparator alone. The off bench drops en at 25 us instead of 30 us, which keeps 10 to 50 us of off time with the burst.

The first clean-clone CI run with the windows failed twice. The planted fault that ties the comparator's feedback steering off left code 31 with no hysteresis, so its release came on the fast turn at slow_cold and the bench stopped instead of printing a failing hysteresis. Codes 0 and 31 now turn at the foot of their threshold window and rise slowly, as the trimmed run does, so a release of any height is read (the fault then reads 0.15 to 2.11 mV at fast_hot and slow_cold, `signoff sim` on a patched copy). The logic bench's hand-set parameter file still named the model's old rise_delay, and with the model's integrating first stage a 0.1 LSB overdrive was not decided before the read. The file now carries the new parameters, with the first stage integrating 100 times faster than at tt, because that bench checks the search and not the comparator.

One hazard of the disturbance benches was found while timing them and is not mended. Their 30 us idle window after valid ends at 51.15 us, just ahead of the burst at 52 us. A search that takes its code-0 trial would raise valid near 23.2 us, and `disturb_post.tcl` would then stop with an error that the burst starts inside the idle window. No corner of the CI runs takes that trial today.

## 35. Model edges against the transistors

With the pole in the circuit and none in the model, the same payload pulse differed by up to 69, 68 and 86 ns between model and transistors. The model first gained the input pole (its time constant from inpf over inp in the band-pass AC deck with the comparator on inp), a first stage that integrates the overdrive past its static threshold and is clamped on both sides (the itrim clamp), the output ramp that restarts after every low, and a ladder node behind env's first resistor. The pulse difference then came to 37.1, 50.6 and 34.6 ns at tt, slow_cold and fast_hot, with the model's low chips about 20 ns short at slow_cold.

The cause was found by running the model's equations on waveforms saved from a transistor run (prbs at slow_cold with inp, inpf, inm, env and the decision node written out). Fed with the transistors' own inp, the comparator equations turned the decision up 12 ns early at every corner and down 1 to 4 ns early. The rates deck ramped inp only 50 mV past each threshold, so at 1.5 mV/ns inpf was already slowing down behind the pole when the decision turned, and the deck read the decision as too fast. The ramps now run from 250 mV above the release to 150 mV below the falling threshold. The trips then follow an integrator with a fixed turn delay (0.1 mV rms at slow_cold), so the decision turns that delay after its integral changes sign (fall_turn_delay and rise_turn_delay, about 12 and 24 ns at tt). The static thresholds are the 5 mV/us readings less the pole's lag, because an integrator fitted through that reading put the static threshold about 1 mV high, which moved the model's calibration at slow_cold to code 17 against the transistors' 18. The comparator equations on the transistors' inp then follow the transistor decision within 5 ns.

Two front-end terms came out of the same waveforms. With the floor at 0.77 V_m (design note 33) the floor comparator meets some data dips at slow_cold, and the model's floor, which injected as soon as inp fell under it, lifted the baseline about 10 mV more than the transistors (chip-width gap 61 ns at slow_cold against the 40 ns row). The floor comparator turns on about 330, 210 and 130 ns after inp steps 10, 20 and 40 mV under the floor (slow_cold, floor deck), close to an integrator of 3.5 mV us, and the model now carries that integral (floor_integral). The model's env also sat 20 mV high at the 2 V carrier and 7 mV low at 1.2 V, so its swing was 5% wide. The follower's threshold and body factor came from DC sweeps, but at the carrier it conducts only near the peaks. A carrier deck drives divider, detector and band-pass at 2 V and then 1.2 V peak and averages env over whole carrier periods, and the threshold and body factor are refitted so that the model's detector gives the same two levels.

The table below gives each attempt, with the model bench (`signoff sim signoff/ravask.toml model`, one run per corner) on every cell drawn.

| Attempt | Pulse difference, ns (tt, slow_cold, fast_hot) | Chip-width gap, ns | 15% at tt, model against transistors |
|---|---|---|---|
| pole, integrator, output ramp, ladder (floor 0.75 V_m) | 37.1, 50.6, 34.6 | 1.1 to 22.5 | 0 against 2 bit errors |
| turn delay from the wide ramps (floor 0.77 V_m) | 45.8, 65.9, 42.0 | 30.0, 61.0, 6.5 | 0 against 2 |
| and the floor comparator's integral | 15.7, 29.6, 12.4 | 9.0, 22.0, 11.4 | 0 against 2 |
| and the detector refitted at the carrier | 7.9, 15.0, 19.0 | 1.3, 7.3, 3.4 | 1 against 2 |
| and static thresholds from the slow readings | 7.9, 10.2, 9.0 | 1.3, 2.0, 8.4 | 2 against 2 |
| the same model, floor back at 0.75 V_m (built) | 13.7, 7.9, 8.9 | 0.85, 0.59, 8.3 | 1 against 2 |

The floor went back to 0.75 V_m (design note 33), and the last row is the design as built. The pulse-difference row is met at every corner. At 15% depth the model keeps one of the two chips that the transistors lose at tt, so model_depth15_agreement stays pending after four attempts. The 15% dips reach within a few mV of the threshold, so whether a chip is lost turns on fractions of a mV in either view. The calibrated code agrees at tt and slow_cold and is one higher in the model at fast_hot (27 against 26), where code 26's static threshold lies only 0.8 mV beyond the injected step (-98.9 against -98.1 mV), closer than the model resolves the held decision.

## 36. Top cell

The seven leaf cells are placed unturned except the trim DAC, which is turned by 180 degrees above the comparator so that itrim drops about 15 um from the DAC's pin to the comparator's. Every strap runs on second metal along x and third metal along y in channels between cells, so two nets never share a track, and the supply rings are fourth metal (vss outside, on the block's edge, vdd inside). inp runs alone in the channel under the comparator and the band-pass, with vm on the next track, and every bias and logic track lies below vm. The bias lines to the comparator and the DAC go round the band-pass's east side and over its top instead of crossing inp, because the itrim strap closes the way along the comparator's west edge.

Four slips were found while drawing it:

- The vdd pin's fifth-metal bridge had no via, and LVS found 79 nets against 78. Magic draws via4 with its fourth-metal enclosure (1.18 um square), and a 0.8 um square painted nothing.
- The divider's tap strap rose 0.4 um from the detector's MIM plate (capm.11, 1.34 um, and capm.2b). The strap now turns 1.4 um above the detector.
- Listed in signoff/block.toml, the fixture's kit inverters failed Magic's latch-up rules (LU.2, LU.3), because the standard cells are tapless. Left out, they are simulated from their SPICE and an analog configuration judges the row as not drawn. The chain fixture now drives the logic pins through inverters of kit devices sized as inv_2 and inv_1, which belong to the fixture and to no configuration.
- The pin straps ran 0.13 um past the ring, so the LEF was 216.12 by 210.35 um. They now end on the block's edge, and the block is 215.99 by 210.02 um (45,362 um2).

The leaves' own extractions stay in signoff/ravask.toml, and the upper level of its chain benches carries the wiring that the top's extraction adds to them (spice/wiring.inc, made by `make wiring`, 90 capacitors of at least 0.05 fF). inp gains 2.31 fF to ground and 2.82 fF to vm, itrim 1.51 fF and 0.12 fF to ib_cmp, and env 0.32 fF with under 1 fF to each bias line that passes the band-pass's top. signoff/block.toml rebuilds the file and fails when it differs from the committed one. The prbs bench at tt gave -39.91 to +30.26 ns with the wiring against -39.9 to +30.7 ns without it (`signoff sim`, one run each), and on the whole extracted block -39.91 to +30.26, -36.65 to +37.04 and -43.36 to +46.83 ns at tt, slow_cold and fast_hot (`signoff sim signoff/block.toml prbs`, before the pin straps were trimmed by 0.13 um).

## 37. Trim range

The nominal code was 21, 18 and 27 at tt, slow_cold and fast_hot, and code 31 reached only -89.3 mV at fast_hot. The DAC now sinks a fixed six units (1.5 uA) through an always-on switch beside its 31 switched units, all from the same four diode units, in a 9 by 5 array with the offset group and four more dummies placed point symmetric about the centre unit. At the nominal code the total trim current is what it was, so the thresholds and the hysteresis stay as they were. The trim bench gave codes 15, 12 and 20, thresholds of -98.58, -99.34 and -99.11 mV, and code 0 and code 31 thresholds of -130.4 and -67.5, -123.7 and -64.2, and -146.6 and -74.7 mV at tt, slow_cold and fast_hot (`signoff sim` on the extracted DAC, one run each). With vref at 1.3 times its value the search ends at codes 1, 0 and 8, and with 0.85 times at 22, 19 and 27, which no row judges.

The first 300-sample record (`make mismatch-runs` on commit 9231dca) gave thresholds after trim of -99.08, -100.22 and -98.19 mV mean with sigma 0.53 to 0.64 mV, none outside -100 +-12 mV, codes 9 to 22, 6 to 19 and 14 to 27, and no code at 0 or 31. Four slow_cold samples of 300 stopped with an error, because the offset had moved code 16 about 14 mV up and their pretrim threshold (-77.6 mV in sample 39) came on the fast part of the ramp, above the slow window that started at -75 mV. The pretrim window now runs from -60 to -140 mV, and the two samples that were rerun read the same pretrim within 0.02 mV.

## 38. CI time with the block

The block's prbs row adds three whole-chain runs on the full extraction, about 7 CPU-min each. Two changes pay for most of it. A trim mismatch sample is judged on its thresholds alone, so its calibrated run now ends after the falling window and reads no release, about a third of its length. The planted fault feedback_always_on is judged on the slicer configuration's hysteresis row, whose bench takes seconds, where the trim bench reran its nominal runs at three corners. Ending the disturbance benches at 62 us instead of 70 us was tried first and failed, because the burst after the idle window carries its own 8-bit preamble and lasted 16 us (7 burst bit errors at tt). The burst now carries two payload bits after its preamble, which still shows that the output follows the data after the idle window, and the runs end at 64 us (disturb at tt: 0 transitions, 0 burst bit errors, `signoff sim`).

The first clean-clone CI run with the block (commit f9cbeba) was green but took 30 min 43 s and 195 CPU-min. Each of the five configurations started with as many jobs as there are cores, so up to 40 simulations shared 8 cores, and the whole-chain runs took about twice their time alone (11.4 against 5.9 min of wall time for a prbs run), with about a third more CPU time. .ci/run now gives each configuration a share of the cores: the main configuration all but two, the block two, and the others one each. That run (commit c33c87e) took 29 min 53 s and still 177 CPU-min. The benches that only count edges or average a current (disturb, disturb_opposite, disturb_onset and off) now run with reltol 1e-3 and a 5 ns step limit instead of the configuration's 1e-4 and 1 ns. disturb at tt then read the lowest inp 0.06 mV higher, the same 0 transitions and 0 burst bit errors, in 128 instead of 326 s, and off at fast_hot 0.0831 against 0.0832 uA in 145 instead of 332 s (`signoff sim`, one run each on a scratch copy). A 5 ns step limit alone saved nothing, because the tolerance held the step near 1 ns. The chip-width, model, crossing and trim benches keep the tight settings. The clean-clone run of commit 4cef0db then took 26 min 42 s and 166 CPU-min, still above the 150 CPU-min of the CI budget after three recorded attempts (195, 177 and 166 CPU-min). The runs' wall times add up to about a quarter more than the CPU time, so simulations still wait for cores while the block's, the crossings' and the model bench's runs overlap the main configuration's, and a run takes more CPU time on a loaded machine than alone (a trim sample 24 s alone at six at once, about 38 s in CI). The budget stays in signoff/pending. Fewer jobs at once would lower the CPU time at the cost of the 30-minute wall time, and the model bench's transistor runs repeat the prbs bench's at each corner, which signoff's separate benches cannot share. The clean-clone run of commit 85fe962, which changed documents only, took 52 min 30 s and 317 CPU-min on a machine on which every bench ran about twice as long as in the run of 4cef0db (the three prbs runs 46.1 against 22 run-minutes), so the budget misses the 30-minute wall time too on a slower machine.

## 39. Noise at the decision

ngspice's devices are silent in transient, so the noise at the decision is an estimate from .noise (bench `noise`). The bench copies the extracted band-pass, V_m buffer, comparator, trim DAC and bias, holds the comparator's feedback steering at the state it has while the falling threshold is crossed, and drives the band-pass from a source behind the detector's output resistance. It repeats the calibration's search by operating points, finds the open-loop trip point by bisection, and takes .noise at itrim from 100 Hz (about one 4,096-bit frame) to 1 GHz, divided by the gain from inp to itrim. The second stage's output is shorted for AC in the copy. Otherwise its gain of 1e3 to 1e4 at the exact trip point turns femtofarads of wiring to inpg and inm into picofarads of Miller capacitance and narrows itrim to a few kHz, which a real crossing slews through. The wider band reads more noise, so the estimate errs high.

The first version found the trip point with DC sweeps of 800 and 500 points and took .noise at 20 points a decade. It ran in 6 s from a shell and in about 6 minutes a corner under signoff, whose ngspice start-up file sets the HSPICE compatibility mode, where each sweep point was slow. Twenty bisections by operating point and 10 points a decade (the total within 0.2% of 20) bring it to a few seconds. The estimate is 0.21, 0.20 and 0.28 mV rms at tt, slow_cold and fast_hot (`signoff sim signoff/ravask.toml noise`, one run a corner). The largest shares are the comparator's own devices other than the pair (0.16 mV at tt, most of it the tail's bias diode, because the 11:2 pair does not reject tail noise), the pair (0.10 mV), the DAC (0.07 mV) and the band-pass resistors (0.06 mV). 7 sigma is at most 1.95 mV, under one trim step (2.0 to 2.3 mV) and far under the disturbance margin.
