# ravask: 13.56 MHz ASK downlink demodulator for SKY130

## 1. Description

ravask recovers the 1 Mb/s Manchester downlink of an inductively powered implant from its 13.56 MHz coil voltage and delivers the chips as a logic signal on the 1.8 V rail. A res_high_po divider scales the coil node, a native 5 V source follower detects the envelope on a MIM hold capacitor drained by a 6 uA sink, and a passive RC band-pass removes the carrier ripple and the envelope's DC. The band-pass output inp is centred on a mid-level V_m held by a flipped-voltage-follower buffer, and a floor clamp keeps inp above 0.75 V_m. A Schmitt-trigger comparator slices inp against its reference input inm (V_m through a long RC). Both of its thresholds lie below V_m, so idle carrier reads as 1, and its output stage delays only the rising edge, by a current ramp that restarts after every low, to centre the chip widths.

Process and mismatch move the thresholds, so the comparator trims itself at power-up. The calibration logic ravask_cal holds the comparator's input gate on a capacitor tied to V_m, steps it down by 100 mV through a MIM ratio off the bench reference, and searches a 5-bit current trim for the code at which the comparator just trips.

```
 coil -[divider]- tap -[peak_detector]- env -[bandpass]- inp --[hold]--[comparator]-- data
                                           floor clamp | clamp    |  inm: R_ref, C_ref  ^
                                         vm -----+----------------+  held: C_H, C_inj   |
                                          ^                       |  settle, inject     +-[trim_dac]- trim[4:0]
                                   [vm_buffer]             vref --+
 ibias -[bias]- cascoded outputs to peak_detector, vm_buffer, comparator, trim_dac, bandpass

 [ravask_cal]  clk, en, comp (= data)  ->  settle, clamp, hold, inject, trim[4:0], valid
```

The receiver ships in the views listed below.

| View | Files |
|---|---|
| Schematic and symbol of each leaf cell | cells/*.sch, cells/*.sym |
| Upper level | spice/ravask.spice |
| Layout of every leaf cell | layout/*.tcl (Magic scripts) |
| Layout of the block and its LEF | layout/ravask.tcl; build/layout/ravask.gds and ravask.lef by make |
| Inter-cell wiring for the chain benches | spice/wiring.inc, by make wiring from the top cell's extraction |
| Extracted cells and block | made by signoff from the layouts (capacitance only) |
| Calibration logic | rtl/ravask_cal.sv |
| Synthesised and routed logic | flow/run.sh with flow/config.mk and flow/ravask_cal.sdc |
| Real-number model | model/ravask_model.sv, with rtl/ravask_cal.sv inside |

## 2. Pins

The hard block's pins are listed below, with their places on the block's edge in um from its lower left corner. Logic levels are 0 and vdd.

| Pin | Direction | Edge and metal | Place | Description |
|---|---|---|---|---|
| coil | analog in | north, metal 2 | x = 164.12 | coil node, 13.56 MHz, 2 V peak about vss |
| vdd | supply | south, metal 5 | x = 109.2 to 110.8 | 1.62 V to 1.98 V, to the inner metal-4 ring |
| vss | supply | every edge, metal 4 | outer ring | ground |
| vref | analog in | west, metal 2 | y = 146.70 | 1.2 V bench reference, loaded only by the injection driver |
| ibias | current in | south, metal 3 | x = 181.94 | 2 uA bias current, sourced into the pin from vdd |
| en | in | west, metal 2 | y = 150.06 | enable; every current is off while en is low. en must rise only once vdd is within 1.62 V to 1.98 V. A search that runs while the supply is still below that range can end on a wrong code, which is held until en falls. |
| clamp | in | west, metal 2 | y = 78.60 | from ravask_cal; clamps inp to V_m in the first settle step and keeps the floor clamp off |
| hold | in | west, metal 2 | y = 138.60 | from ravask_cal; connects the comparator's input gate to the held node instead of inp |
| settle | in | west, metal 2 | y = 138.10 | from ravask_cal; ties inm and the held node to V_m |
| inject | in | west, metal 2 | y = 149.56 | from ravask_cal; steps the held node down by 100 mV |
| trim0 to trim4 | in | west, metal 2 | y = 202.25, 197.85, 193.45, 189.05, 184.65 | from ravask_cal; comparator trim code |
| data | out | west, metal 2 | y = 131.51 | recovered chips, 1 for full carrier |

ravask_cal's pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| clk | in | 3.39 MHz clock (295 ns) |
| en | in | enable, asynchronous; reset while low; the block's en signal, under the same rule for when it may rise |
| comp | in | the data pin, through a two-flop synchroniser |
| settle, clamp, hold, inject | out | to the hard block |
| trim[4:0] | out | trim code, held from valid until en falls |
| valid | out | calibration done and data valid |

## 3. Operating conditions

The receiver is specified over the conditions below. The bench coil is an AM source behind 341 Ohm into a parallel tank of 1 uH and 137.8 pF (Q = 4, envelope time constant 94 ns).

| Condition | Value |
|---|---|
| Supply vdd | 1.62 V to 1.98 V |
| Temperature | 0 C to 85 C |
| Carrier | 13.56 MHz, 2 V peak at full carrier |
| Modulation | 25% depth, (A - B) / (A + B), Manchester at 1 Mb/s |
| Bias | 2 uA into ibias, 1.2 V on vref |
| Calibration clock | 3.39 MHz |

The corners that every row is held at are listed below.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | 0 C | high |
| fast_hot | ff | 1.98 V | 85 C | low |

## 4. Electrical characteristics

The table below holds the figures of the clean-clone CI run named in the README, in which every configuration ended SIGNOFF PASS or OPEN with each failing item on the pending list. Minimum and maximum are taken over the three corners (and the 30 mismatch samples of each corner where the threshold is concerned), and typical is tt at nominal mismatch. The View column says what was simulated. "Extracted" means that all seven leaf cells are simulated from their extracted layouts (capacitance only), joined by an upper level that carries the inter-cell wiring measured on the top cell's extraction, with ravask_cal in Icarus through d_cosim where the logic acts. "Block" means the whole block extracted from its top cell. Limits are the specification's, except the rows marked project, which the design adds.

| Parameter | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|
| Bit errors, 32-bit PRBS7 payload, 1 Mb/s, 25% depth | 0 | 0 | 0 | bits | 0 | extracted |
| Chip-width error at 1 Mb/s | -43.4 | -39.9 to +30.3 | +46.8 | ns | +-125, and +-75 (project) | extracted |
| Chip-width error at 1 Mb/s, whole block | -43.4 | -39.9 to +30.3 | +46.8 | ns | +-125 | block |
| Chip-width error at ff/1.98 V/85 C/rc high and ss/1.62 V/0 C/rc low | -79.3 | | +86.1 | ns | +-125, and +-75 (project, missed at ff/1.98 V/rc high) | extracted |
| Falling threshold after trim, relative to V_m, with mismatch | -101.05 | -100.17 to -98.23 | -97.19 | mV | -112 to -88 | extracted |
| Falling threshold before trim (code 16), with mismatch | -117.74 | -106.33 to -85.83 | -80.85 | mV | printed | extracted |
| Hysteresis after calibration | 35.26 | 38.02 | 43.03 | mV | 25 to 55 | extracted |
| Hysteresis at codes 0 and 31 | 33.39 | 36.12 and 40.00 | 43.76 | mV | printed | extracted |
| Output transitions, 6% disturbance at 500 kHz from power-up, 30 us after valid | 0 | 0 | 0 | edges | 0 | extracted |
| Lowest inp - V_m under that disturbance | -73.38 | -66.80 | -61.22 | mV | | extracted |
| Output transitions, disturbance switched on after calibration | 0 | 0 | 0 | edges | 0 (project) | extracted |
| Calibration time, en to valid | 20.15 | 20.15 | 20.15 | us | 25 | extracted with the logic |
| Supply current, bias included | | 34.4 | | uA | 70 (tt) | extracted |
| Supply current with en low, bias included | 0.067 | 0.067 | 0.083 | uA | 0.1 (project) | extracted |
| Phase margin of the V_m loop | 60.2 | 67.0 | 73.0 | deg | 45 | extracted |
| Divider ratio at 13.56 MHz | 0.8027 | 0.8027 | 0.8029 | | 0.784 to 0.816 (project) | extracted |
| Detector droop, band-pass attached | 3.34 | 3.68 | 3.68 | mV/ns | 3 (project) | extracted |
| Ripple at the decision's input, idle carrier | 4.2 | 7.0 | 12.2 | mV p-p | 17.7 (project) | extracted |
| Delay of the input pole | 30.5 | 37.1 | 44.2 | ns | | extracted |
| Decision time at 5 mV overdrive, pole shorted | 53.4 | 56.1 | 71.5 | ns | 150 (project) | extracted |
| Rising-edge delay of the output stage | 159.9 | 173.2 | 194.0 | ns | | extracted |
| Delay after a 900 ns low less that after a 300 ns low | 0.00 | 0.00 | +0.06 | ns | +-5 (project) | extracted |
| Latency, sent transition to data | 379 | 413 | 447 | ns | | extracted |
| Bit errors at 2 Mb/s, tt | | 13 | | bits | 0 (stretch, missed) | extracted |
| Noise at the comparator's input, rms, loop opened at the falling threshold | 0.198 | 0.214 | 0.278 | mV | 1.28 (project) | extracted, estimate from .noise |
| Hysteresis of the slicer alone at code 16 | 35.5 | | 40.6 | mV | 25 to 55 | extracted |
| Model chip-width gap to the transistors | 1.7 | 1.7 | 9.2 | ns | 40 | model |
| Model pulse difference to the transistors | 8.6 | 11.6 | 11.6 | ns | 40 (project) | model |
| Bit errors at 15% depth | 0 | 1 | 4 | bits | 0 (stretch, missed at tt and slow_cold) | model |
| Bit errors at 15% depth, tt | | 2 | | bits | model's count (project, missed, model 1) | extracted |
| Model droop over two carrier periods | 3.25 | 3.51 | 3.70 | mV/ns | 3 (project) | model |
| Logic bench failures, unknown outputs after reset | | 0, 0 | | | 0 | logic (Icarus) |
| Setup slack (slow), hold slack (fast), route violations | | 9.53 ns, 0.103 ns, 0 | | | 0, 0, 0 | routed logic |

The trim code found was 15, 12 and 20 at tt, slow_cold and fast_hot, 14, 12 and 20 with 50 mV p-p of 1 MHz supply ripple, and 20 and 13 at the ff/rc high and ss/rc low crossings. The DAC's fixed offset of six units puts the nominal code near the middle of the range. In 300 mismatch samples at each corner (doc/mismatch_runs.md, commit 9231dca) the codes spanned 9 to 22, 6 to 19 and 14 to 27, with none at 0 or 31 and no threshold outside -100 +-12 mV. The threshold row holds at the temperature at which the calibration ran. The code does not follow a later change of temperature, which can take the threshold outside the row's window, so en is to be cycled to calibrate again after the die temperature has moved. Four slow_cold samples stopped on the trim bench's pretrim window, which was then widened (design note 37); the record was not rerun.

ngspice's devices are silent in transient, so the noise at the decision is an estimate from .noise (bench `noise`, design note 39). It refers the noise of the band-pass, the V_m buffer, the comparator, the trim DAC and the bias to the comparator's input, with the feedback held at its state on the falling threshold and the band integrated from 100 Hz to 1 GHz. The estimate is 0.21, 0.20 and 0.28 mV rms at tt, slow_cold and fast_hot, so 7 sigma is at most 1.95 mV. The smallest margin, that of the disturbance row, is the lowest inp under the disturbance less the trimmed threshold, 25.7 mV at fast_hot (-73.38 against -99.11 mV) and 23.6 mV against the highest threshold of the 300 samples there, about 12 times 7 sigma. 7 sigma is also under one trim step (2.0 to 2.3 mV).

## 5. Frame format and timing

A bit of 1 is sent as a full-carrier chip followed by a dip chip, and a 0 as the reverse, each chip 500 ns. A frame must start with the 8-bit alternating preamble 1010 1010, sent no earlier than 25 us after en rises, so that the 5 us high-pass settles from the idle level to the mean of the data. Bit errors and chip widths are judged on the payload that follows. The chip-width error of a pulse is its width at data less the sent width, with the output edges paired in order with the sent transitions.

The figures below are from the same run, at tt unless given as a range over the corners.

| Quantity | Value |
|---|---|
| Chip width error, 500 ns low and high chips (tt) | -38.5 ns, -39.9 ns |
| Chip width error, 1000 ns low and high chips (tt) | +25.8 ns, -21.0 ns |
| Chip width error, first eight payload bits | +30.7, +26.7 and +35.1 ns at tt, slow_cold and fast_hot |
| Latency from a sent transition to data | 411 ns (378 to 445 ns over the corners) |
| Preamble | 8 bits, 1010 1010, at least 25 us after en |

The waveforms below are a stretch of the payload at tt, from the transistor run of the model bench in `make model-runs` (extracted slicer, commit 92179a6). inp is shown against V_m with the falling threshold and the release of the calibrated code.

![Coil, inp against V_m and both thresholds, and data at tt](chain_tt.png)

The 6% disturbance at 500 kHz may be present from power-up or start during idle carrier. From power-up the clamp's release stores part of it on the high-pass, and the bench tries a crest and a trough at the release. Switched on 4 us after valid with a dip first, it took inp no lower than -71.4, -65.6 and -78.7 mV at tt, slow_cold and fast_hot, against trimmed thresholds no higher than -96.37 mV, and data did not move.

## 6. Calibration sequence

ravask_cal starts when en rises and runs the steps below on clk. en must rise only once vdd is within 1.62 V to 1.98 V. A search that runs while the supply is still below that range can end on a wrong code, which is held until en falls. Each trial sets its bit, releases settle, asserts inject, reads comp four cycles into the step and clears the bit if comp tripped. The search ends on the highest code that holds, so the finish step adds one, saturating at 31. When every trial tripped, code 0 gets a trial of its own and stays if it trips.

| Step | Cycles | Outputs |
|---|---|---|
| reset (en low) | | settle = clamp = hold = 1, inject = 0, trim = 10000, valid = 0 |
| settle | 16 | inp clamped to V_m, inm and the held node tied to V_m |
| trial, bits 4 to 0 | 8 each | trial bit set, inject for six cycles, comp read, settle between trials |
| finish | 1, or 8 when every trial tripped | lowest tripping code |
| wait | 10 | the band-pass runs free so that a disturbance stored at the clamp's release decays |
| done | | hold = settle = 0, valid = 1, trim held until en falls |

The threshold row holds at the temperature at which the calibration ran. The code does not follow a later change of temperature, which can take the threshold outside the row's window, so en is to be cycled to calibrate again after the die temperature has moved.

valid rises 20.1 us after en, or 22.2 us when code 0 gets its own trial. The synchronisers add two cycles to the reset release.

## 7. Model

model/ravask_model.sv is the real-number model of the hard block with ravask_cal inside. Its coil port carries the instantaneous coil voltage, not its amplitude, because the detector's half-wave recharge and droop set both the ripple at inp and the envelope's falling edge, and these move the chip widths and the disturbance margin by tens of ns and mV. An amplitude port would need that ripple modelled again at each corner. vdd is a real, so that supply ripple reaches V_m and the thresholds. The model steps every 0.5 ns. Each block is one section of equations, listed below with the parameters that the model bench measures at each corner.

| Block | Equation | Parameters |
|---|---|---|
| divider | tap = divider_ratio * coil | divider_ratio (ac at 13.56 MHz, detector attached) |
| detector | C dv/dt = g_f (tap - v_t(env) - env) - I_sink - (env - ladder) / R_1, the ladder node following env through ladder_tau, with g_f = k * overdrive and v_t = offset + body * env, solved as an exact first-order step | follower_gain k (DC at two env levels), follower_offset, follower_body (DC at two env levels, then refitted so that the detector gives the carrier deck's mean env at 2 V and 1.2 V peak), sink_current, env_capacitance (first 5 ns of a droop), ladder_resistance R_1 (env's input resistance at 200 MHz), ladder_tau |
| low-pass | lp1 and lp2 as exact first-order steps | lowpass_slow_tau, lowpass_fast_tau (fitted to inp over env at 1, 2 and 5 MHz) |
| high-pass | inp - V_m decays with highpass_tau and takes highpass_gain of each step of lp2 | highpass_tau, highpass_gain (inp over env at 20 and 200 kHz) |
| clamp and floor | inp = V_m while clamp is high; below floor_ratio * V_m the floor comparator integrates how far inp lies under the floor, and once that passes floor_integral inp rises at floor_slew | floor_ratio, floor_slew (injector current over C_HP), floor_integral (turn-on after steps of 10, 20 and 40 mV under the floor) |
| V_m | V_m follows vm_nominal + vm_supply * (vdd - vdd_nominal) through vm_tau | vm_nominal, vm_supply, vm_tau (op at vdd and vdd + 50 mV, gain at 1 MHz) |
| reference | inm = V_m while settle is high, else follows V_m through reference_tau | reference_tau (step of V_m) |
| input pole | inpf follows inp through pole_tau, ahead of the hold switch | pole_tau (inpf over inp in the band-pass ac deck, comparator attached) |
| comparator | the first stage integrates (inpf - inm) less the threshold of the present state, threshold_falling[trim] or that plus hysteresis[trim], clamped to fall_integral above and rise_integral below (the itrim clamp); the decision turns fall_turn_delay or rise_turn_delay after the integral changes sign; while hold is high the held node stands in for inpf, stepped down by inject_step | threshold_falling and hysteresis at every code (5 mV/us ramps, less the pole's lag), threshold_supply, fall_integral, rise_integral, fall_turn_delay and rise_turn_delay (trips at 0.2, 0.5 and 1.5 mV/ns on ramps that run well past both thresholds), inject_step |
| output stage | data falls fall_delay after the decision; the ramp is held at vdd while the decision is low and falls at ramp_slope after it rises, and data rises where it reaches ramp_trip | fall_delay, ramp_slope, ramp_trip (delays deck) |

The table below lists the parameters that the model bench measured at each corner in the clean-clone CI run named in the README. Thresholds are relative to inm, shown at three of the 32 codes, and are the static ones, with the pole's lag at a 5 mV/us ramp taken out.

| Parameter | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| divider_ratio |  | 0.7996 | 0.7995 | 0.7997 |
| follower_gain | mA/V^2 | 1.057 | 1.180 | 0.829 |
| follower_offset | V | 0.076 | 0.137 | -0.022 |
| follower_body |  | 0.234 | 0.226 | 0.243 |
| sink_current | uA | 6.05 | 5.91 | 6.13 |
| env_capacitance | pF | 0.964 | 1.060 | 0.874 |
| ladder_resistance | kOhm | 57.8 | 62.2 | 53.2 |
| ladder_tau | ns | 70.2 | 81.1 | 63.9 |
| lowpass_slow_tau | ns | 114.0 | 136.4 | 93.4 |
| lowpass_fast_tau | ns | 5.4 | 7.5 | 3.8 |
| highpass_gain |  | 0.842 | 0.838 | 0.845 |
| highpass_tau | us | 6.42 | 7.91 | 5.16 |
| floor_ratio |  | 0.75 | 0.75 | 0.75 |
| floor_slew | mV/us | 207 | 101 | 367 |
| floor_integral | mV us | 2.21 | 3.53 | 1.01 |
| vm_nominal | V | 0.898 | 0.844 | 0.947 |
| vm_supply | V/V | 0.412 | 0.406 | 0.411 |
| vm_tau | ns | 612 | 731 | 496 |
| reference_tau | us | 5.34 | 6.46 | 4.36 |
| inject_step | mV | 99.0 | 99.8 | 97.7 |
| pole_tau | ns | 35.3 | 42.3 | 29.2 |
| fall_integral | mV ns | 83 | 70 | 109 |
| rise_integral | mV ns | 59 | 42 | 61 |
| fall_turn_delay | ns | 11.9 | 14.3 | 8.5 |
| rise_turn_delay | ns | 24.5 | 23.1 | 28.3 |
| threshold_supply | mV/V | -1.7 | -3.4 | -1.3 |
| fall_delay | ns | 0.63 | 0.86 | 0.54 |
| ramp_slope | V/us | 6.31 | 5.41 | 7.26 |
| ramp_trip | V | 0.696 | 0.539 | 0.821 |
| threshold_falling_0 | mV | -130.6 | -123.8 | -146.7 |
| hysteresis_0 | mV | 34.0 | 32.4 | 38.1 |
| threshold_falling_16 | mV | -96.4 | -91.4 | -107.8 |
| hysteresis_16 | mV | 35.9 | 34.8 | 39.5 |
| threshold_falling_31 | mV | -67.3 | -64.0 | -74.4 |
| hysteresis_31 | mV | 37.7 | 37.3 | 40.5 |

The model bench runs the model on the prbs frame and on the same frame at 15% depth, and the transistors (every cell extracted) on the prbs frame at the corner it runs at, and on the 15% frame at tt. The table below gives its figures from the same CI run. The gap is the larger of the differences between the least and between the greatest chip-width errors of the model and the transistors, and the pulse difference is the largest difference of one payload pulse against the same pulse.

| Corner | Gap | Pulse difference | Bit errors at 15% depth, model | Bit errors at 15% depth, transistors |
|---|---|---|---|---|
| tt | 1.7 ns | 11.6 ns | 1 | 2 |
| slow_cold | 2.7 ns | 8.6 ns | 4 | not run |
| fast_hot | 9.2 ns | 9.6 ns | 0 | not run |

The 4,096-bit runs below were made with the current model (`make model-runs` on commit ad916ae, whose model and circuit are those of the CI run). The model ran 4,096-bit PRBS15 payloads at every corner, at 25% and 15% depth, with 50 mV p-p of supply ripple at 100 kHz or 1 MHz and without (doc/model_runs.md). At 25% depth no bit was in error and the chip-width errors stayed within -52.5 to +62.0 ns. At 15% depth no bit was in error at fast_hot, while the model lost 222 to 227 bits at tt and 1,433 to 1,437 bits at slow_cold, with two missing edges for each bit in error, as when a dip does not reach the threshold. This agrees with the transistors, which lose two chips of the 32-bit frame at tt, and the 15% stretch row is missed. The histogram below shows the runs without ripple, within +-300 ns.

![Chip-width error histograms of the 4,096-bit model runs](chip_histogram.png)

The trimmed thresholds against code that the model uses are shown below, with the threshold row's band.

![Comparator thresholds against trim code](threshold_code.png)

## 8. Layout

The block is 215.99 by 210.02 um (45,362 um2). Its top cell places the seven leaf cells and joins them with explicit straps, second metal along x and third metal along y in channels between the cells, inside a vss ring on the block's edge and a vdd ring within it, both fourth metal. The trim DAC is turned by 180 degrees above the comparator, so itrim, the comparator's high-impedance first-stage node, is a strap of about 15 um. inp runs alone in the channel under the comparator and the band-pass with vm on the next track, every bias and logic track lies beyond vm, and the bias lines to the comparator and the DAC go round the band-pass instead of crossing inp. The block passes both DRC decks with zero errors, matches its upper level with the leaf schematics in LVS, and passes signoff's LEF check (`signoff run signoff/block.toml`, clean-clone CI run named in the README).

![Block layout](layout_ravask.png)

Every leaf cell is drawn by its own Magic script with the kit's device generators and explicit metal. The matching that each cell needs is drawn and nothing more, as the table below lists. Every cell passes the kit's KLayout DRC deck and Magic's full rules with zero errors and matches its schematic in LVS (`signoff run signoff/slicer.toml` and `signoff run signoff/frontend.toml`, clean-clone CI run named in the README).

| Cell | Area (um2) | Matching |
|---|---|---|
| divider | 346 | 50 equal units in one row, a dummy at each end |
| peak_detector | 971 | six sink units and their diode in one row, diode in the middle, dummies at the ends |
| bandpass | 5,967 | C_HP as a 2 x 2 array, the floor divider's twelve units in one row with dummies |
| vm_buffer | 4,654 | RT and RB interleaved unit by unit, the six FVF devices in one row |
| bias | 455 | output and master units in one common-centroid row about the reference diode |
| comparator | 9,321 | unequal input pair in common centroid with dummies, 1:4 mirror about its diode |
| trim_dac | 1,541 | binary units and the fixed offset point-symmetric about the centre, dummies round the array |

![Divider layout](layout_divider.png)

![Peak detector layout](layout_peak_detector.png)

![Band-pass layout](layout_bandpass.png)

![V_m buffer layout](layout_vm_buffer.png)

![Bias layout](layout_bias.png)

![Comparator layout](layout_comparator.png)

![Trim DAC layout](layout_trim_dac.png)

The calibration logic goes through Yosys and the stock OpenROAD flow on sky130_fd_sc_hd by `bash flow/run.sh`, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners in one run and a 5% derate in the SDC at the 3.39 MHz clock. en and comp are asynchronous inputs, so they carry a 40 ns bound and no hold check. The routed block holds 211 standard cells (29 flip-flops) on a die of 4,493 um2 (67 um square), with a worst setup slack of 9.53 ns at the slow corner, set by the bound on the asynchronous inputs, a worst hold slack of 0.103 ns at the fast corner, and no detailed-route or antenna violation (bench `flow`, same run).

![Routed calibration logic](logic_layout.png)

The plots of this datasheet are made by `make plots` (scripts/plots.py) from the folders that `make model-runs` fills, and the layout pictures by scripts/layout_png.py.
