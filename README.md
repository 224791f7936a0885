# ravask

ravask is the downlink ASK demodulator of an inductively powered implant SoC on SKY130. It takes the 13.56 MHz coil voltage and delivers the 1 Mb/s Manchester downlink as a 1.8 V logic signal. A res_high_po divider scales the coil node, a native 5 V source follower detects the envelope, and a passive RC band-pass removes the carrier ripple and the envelope's DC about a mid-level V_m held by a flipped-voltage-follower buffer. A floor clamp keeps the band-pass output above 0.7 V_m, so the first dips after idle carrier cannot drag the high-pass baseline far down. A Schmitt-trigger comparator, whose two thresholds below V_m come from unequal whole-unit input devices, slices the band-pass output, and its output stage delays the rising edge by a current ramp that restarts after every low. At power-up the calibration logic ravask_cal holds the comparator's input gate on a capacitor tied to V_m, steps it down by a capacitive division of the bench reference, and searches a 5-bit current trim for the code at which the comparator just trips. The comparator and the trim DAC (the slicer) are drawn by Magic scripts and every transistor bench simulates them from their extracted layouts. ravask_cal is placed and routed by the stock OpenROAD flow, and a real-number SystemVerilog model of the whole block, with ravask_cal inside, takes its parameters from block benches at each corner for daily SoC simulation. The datasheet is `doc/datasheet.md`.

```
 coil -[divider]- tap -[peak_detector]- env -[bandpass]- inp --[hold]--[comparator]-- data
                                           floor clamp | clamp    |  inm: R_ref, C_ref  ^
                                         vm -----+----------------+  held: C_H, C_inj   |
                                          ^                       |  settle, inject     +-[trim_dac]- trim[4:0]
                                   [vm_buffer]             vref --+
 ibias -[bias]- cascoded outputs to peak_detector, vm_buffer, comparator, trim_dac, bandpass

 [ravask_cal]  clk, en, comp  ->  settle, clamp, hold, inject, trim[4:0], valid
```

## 1. Results

The table below is the specification table of `signoff run signoff/ravask.toml` from the clean-clone run of `bash .ci/run` on commit 3524854 (2026-12-23), which ended SIGNOFF PASS. The comparator and the trim DAC are simulated from their extracted layouts (capacitance only) in every bench that holds them, and the other five leaf cells from their schematic netlists, with ravask_cal in Icarus through d_cosim. signoff writes "on the schematic" for a row whose bench holds any schematic cell, so the View column says which cells were extracted, and which rows judge the model, the logic or the routed logic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | slicer extracted, rest schematic |
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, transistors with the extracted core | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | slicer extracted, rest schematic |
| Falling threshold after trim, relative to V_m, with mismatch | at least -112, at most -88 | -96.37 | mV | fast_hot sample 28 | -101.65 | -96.37 | met on the schematic | slicer extracted, rest schematic |
| Falling threshold before trim, relative to V_m, with mismatch (printed) | no limit | -114.08 | mV | tt sample 1 | -132.71 | -92.22 | measured on the schematic (stretch) | slicer extracted, rest schematic |
| Hysteresis, untrimmed, measured after calibration | at least 25, at most 55 | 36.17 | mV | slow_cold | 36.17 | 41.25 | met on the schematic | slicer extracted, rest schematic |
| Output chip-width error at 1 Mb/s, extracted core | at least -125, at most 125 | 58.48 | ns | fast_hot | -50.77 | 58.48 | met on the schematic | slicer extracted, rest schematic |
| Output transitions in 30 us of unmodulated carrier with a 6% depth disturbance at 500 kHz | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic | slicer extracted, rest schematic |
| Calibration done and data valid after enable, transistors with the logic | at most 25 | 20.147 | us | tt | 20.147 | 20.147 | met on the schematic | slicer extracted, rest schematic |
| Supply current, bench bias included | at most 70 | 35.881 | uA | tt | 35.881 | 35.881 | met on the schematic | slicer extracted, rest schematic |
| Phase margin of the flipped-voltage-follower loop | at least 45 | 60.17 | deg | fast_hot | 60.17 | 73.747 | met on the schematic | schematic |
| Model chip-width error against the transistors at the same corner | at most 40 | 22.23 | ns | fast_hot | 7.24 | 22.23 | met on the schematic | model against slicer extracted, rest schematic |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 | checks | tt | 0 | 0 | met | logic with the model, Icarus |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | logic, Icarus |
| Worst setup slack, slow Liberty corner, 5% derate | at least 0 | 9.532 | ns | tt | 9.532 | 9.532 | met | routed logic |
| Worst hold slack, fast Liberty corner, 5% derate | at least 0 | 0.103 | ns | tt | 0.103 | 0.103 | met | routed logic |
| Detailed-route and antenna violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic |
| Bit errors at 15% depth, from the model | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) | model |
| Bit errors at 2 Mb/s, typical corner, extracted core | at most 0 | 5 | bits | tt | 5 | 5 | missed on the schematic (stretch) | slicer extracted, rest schematic |
| Output transitions in 30 us of idle carrier, disturbance phase turned by 180 degrees | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic | slicer extracted, rest schematic |
| Output transitions in 30 us of idle carrier, 6% disturbance switched on after calibration | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic | slicer extracted, rest schematic |
| Divider tap over coil at 13.56 MHz | at least 0.784, at most 0.816 | 0.80259 |  | fast_hot | 0.80242 | 0.80259 | met on the schematic | schematic |
| Steepest fall of env per carrier period after a dip, band-pass attached | at least 3 | 3.492 | mV/ns | slow_cold | 3.492 | 3.694 | met on the schematic | schematic |
| Rising-edge delay after a 900 ns low less that after a 300 ns low | at least -5, at most 5 | 0.0043 | ns | fast_hot | -0.003 | 0.0043 | met | extracted |
| Detector droop of the model over two carrier periods, band-pass attached | at least 3 | 3.287 | mV/ns | slow_cold | 3.287 | 3.93 | met on the schematic | model |

The drawn cells are judged alone by `signoff run signoff/slicer.toml`, which ended SIGNOFF PASS in the same run: zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match and the extracted netlist for both cells (comparator 28,123 um2, trim DAC 1,286 um2), the planted layout fault caught, and the row below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hysteresis of the extracted comparator with the extracted trim DAC at mid-code | at least 25, at most 55 | 34.692 | mV | slow_cold | 34.692 | 39.808 | met |

The same run printed the figures below, which the design targets and the review findings use.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| worst chip-width error of the first eight payload bits | +41.4 ns | +47.1 ns | +42.1 ns |
| trimmed threshold, 30 mismatch samples | -100.36 to -98.37 mV | -101.65 to -99.68 mV | -100.70 to -96.37 mV |
| lowest inp under the 6% disturbance, from power-up and switched on after calibration | -71.5, -71.4 mV | -66.0, -65.6 mV | -78.8, -78.7 mV |
| trim code without and with 50 mV p-p of 1 MHz supply ripple | 21, 21 | 18, 18 | 27, 26 |
| hysteresis with codes 0 and 31 forced | 34.1, 38.5 mV | 32.9, 37.7 mV | 36.0, 41.7 mV |
| model chip-width error, transistor chip-width error | -44.5 to +39.0, -37.3 to +41.4 ns | -35.0 to +40.0, -42.3 to +47.1 ns | -73.0 to +58.5, -50.8 to +58.5 ns |

Every planted fault was caught in the same run. The comparator's feedback steering tied off fails hysteresis, one detector sink unit off its mirror fails droop_rate and, through the model's parameters, model_droop, and the finish step wrapping from 31 to 0 fails logic_bench. A trim DAC unit on the wrong bit in the layout fails LVS in `slicer.toml`. The 4,096-bit model runs of `make model-runs` are recorded in `doc/model_runs.md`: no bit error at any corner, depth or supply ripple.

Three items stay in `signoff/pending`, which CI prints, and none of them fails a row. The ripple at inp stays above half the hysteresis after three recorded attempts (`doc/design_notes.md`, section 18). The hysteresis read at 50 mV/us differs from that at 5 mV/us by 10.3 mV, more than the 1 mV that review finding 7 set, because the drawn comparator is slow on a small overdrive. The trim code saturates at 0 or 31 with no flag (review finding 33), which would need a new output of ravask_cal. The stretch row at 2 Mb/s is missed with 5 bit errors.

## 2. Set-up and commands

The two commands below do all set-up on a fresh machine of the project's kind. The first installs what is missing, builds the netlists, the layouts and the logic, and runs the whole chain at the typical corner. The second runs what CI runs: the measurement tests and the whole sign-off of both configurations.

```
make demo
bash .ci/run
```

`signoff` is a tool that the project needs (it is installed on the machine, with ngspice, xschem, Magic, KLayout, Icarus Verilog and the SKY130 kit under `PDK_ROOT`). Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make demo` took 3 min 29 s of wall time in an earlier landing, most of it the prbs run at tt on one core. The clean-clone run of `bash .ci/run` named above took 29 min 9 s of wall time and about 138 min of CPU time on 8 cores, while `make model-runs` shared the machine for its first 14 minutes. The corner crossings are run by hand with `signoff sim benches/crossings.toml BENCH --corner NAME` (`doc/design_notes.md`, section 20).

Three more targets make what CI does not. `make model-runs` runs the model bench at the three corners and then the 4,096-bit model runs, and writes `doc/model_runs.md` (about 30 minutes on 8 cores). `make plots` draws the datasheet's plots from its folders, installing matplotlib from PyPI if it is missing. `make flow` places and routes ravask_cal into build/flow (about 1.5 minutes).

## 3. Pins

The block's pins are listed below. Logic levels are 0 and vdd.

| Pin | Direction | Description |
|---|---|---|
| coil | analog in | coil node, 13.56 MHz, 2 V peak about vss |
| vdd, vss | supply | 1.62 V to 1.98 V, ground |
| vref | analog in | 1.2 V bench reference, loaded only by the injection driver |
| ibias | current in | 2 uA bench bias current, sourced into the pin from vdd |
| en | in | enable; all currents are off while low |
| clamp | in | from ravask_cal; clamps inp to V_m in the first settle step, and keeps the floor clamp off |
| hold | in | from ravask_cal; connects the comparator's input gate to the held node instead of inp until calibration is done |
| settle | in | from ravask_cal; ties inm and the held node to V_m |
| inject | in | from ravask_cal; steps the held node down by 100 mV |
| trim0 to trim4 | in | from ravask_cal; comparator trim code |
| data | out | recovered chips, 1 for full carrier |

## 4. Frame format

A bit of 1 is sent as a full-carrier chip followed by a dip chip, and a 0 as the reverse. A frame starts with the 8-bit alternating preamble 1010 1010, sent no earlier than 25 us after en rises, so that the 5 us high-pass settles from the idle level to the mean of the data. Bit errors and chip widths are judged on the payload that follows. Chip widths are measured edge by edge against the sent pattern, and a missing or extra edge gives a width error of hundreds of ns.

## 5. Views

The receiver ships in the views below. The datasheet (`doc/datasheet.md`) describes each of them.

| View | Where | Made by |
|---|---|---|
| Schematic and symbol of each leaf cell | `cells/*.sch`, `cells/*.sym` | xschem; netlists in build/netlist by `make netlists` |
| Upper level | `spice/ravask.spice` | hand-written SPICE |
| Layout of the comparator and the trim DAC | `layout/*.tcl`, pictures in `doc/layout_*.png` | Magic scripts; GDS in build/layout by `make layout` |
| Extracted netlist of the slicer | build/extracted | signoff, from the layouts (capacitance only) |
| Calibration logic | `rtl/ravask_cal.sv` | SystemVerilog |
| Synthesised and routed logic | `flow/`, picture in `doc/logic_layout.png` | `make flow` (Yosys and OpenROAD-flow-scripts, sky130hd); outputs in build/flow |
| Real-number model | `model/ravask_model.sv` | SystemVerilog with `rtl/ravask_cal.sv` inside; parameters from the model bench at each corner |
| Datasheet | `doc/datasheet.md`, plots made by `make plots` | |

## 6. Sources

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the seven leaf cells |
| layout | Magic scripts that draw the comparator and the trim DAC |
| spice | upper level `ravask.spice` |
| rtl | `ravask_cal.sv`, the calibration logic |
| model | `ravask_model.sv`, the real-number model |
| flow | configuration, constraints and run script of the OpenROAD flow of ravask_cal |
| benches | ngspice decks, the shared whole-chain fixture, the trim search, the model bench (`model.tcl` with `model_tb.sv`), the logic bench (`logic.sh` with `logic_tb.sv`) and the corner-crossing configuration |
| scripts | frame generator, measurement scripts (Tcl), model parameter fits, the 4,096-bit model runs and the plot generator |
| tests | measurement tests, stimuli and parameter files the project writes in `cases` (the `flow_*` files come from a flow run of ravask_cal, the route metrics edited to hold 3 DRC and 2 antenna violations), planted faults in `faults` |
| signoff | sign-off configurations (`ravask.toml` for the whole receiver, `slicer.toml` for the drawn cells), the locked limits and the pending list |
| doc | datasheet, 4,096-bit model runs, design review table, design notes and plots (`scripts/layout_png.py`, `scripts/plots.py`) |
