# ravask

ravask is the downlink ASK demodulator of an inductively powered implant SoC on SKY130, delivered as one drawn hard block of 215.99 by 210.02 um (45,362 um2) on a 1.62 V to 1.98 V supply. It takes the 13.56 MHz coil voltage and gives the 1 Mb/s Manchester downlink as a logic signal, and it trims its own comparator at power-up under the calibration logic ravask_cal, which the SoC places beside it. `make` writes the block's GDS and LEF abstract to build/layout/ravask.gds and build/layout/ravask.lef (class BLOCK, every pin on metal at the edge, the rest obstructed on every layer). Its extracted netlist comes from `signoff extract signoff/block.toml ravask`.

The pins are listed below with their places on the block's edge, in um from its lower left corner. Logic levels are 0 and vdd.

| Pin | Direction | Edge and metal | Place | Description |
|---|---|---|---|---|
| coil | analog in | north, metal 2 | x = 164.12 | coil node, 13.56 MHz, 2 V peak about vss |
| vdd | supply | south, metal 5 | x = 109.2 to 110.8 | 1.62 V to 1.98 V, to the inner metal-4 ring |
| vss | supply | every edge, metal 4 | outer ring | ground |
| vref | analog in | west, metal 2 | y = 146.70 | 1.2 V reference, loaded only by the injection driver |
| ibias | current in | south, metal 3 | x = 181.94 | 2 uA bias current, sourced into the pin from vdd |
| en | in | west, metal 2 | y = 150.06 | enable; all currents are off while low. en must rise only once vdd is within 1.62 V to 1.98 V. A search that runs while the supply is still below that range can end on a wrong code, which is held until en falls. |
| clamp | in | west, metal 2 | y = 78.60 | from ravask_cal; clamps inp to V_m in the first settle step |
| hold | in | west, metal 2 | y = 138.60 | from ravask_cal; holds the comparator's input gate apart from inp |
| settle | in | west, metal 2 | y = 138.10 | from ravask_cal; ties inm and the held node to V_m |
| inject | in | west, metal 2 | y = 149.56 | from ravask_cal; steps the held node down by 100 mV |
| trim0 to trim4 | in | west, metal 2 | y = 202.25, 197.85, 193.45, 189.05, 184.65 | from ravask_cal; comparator trim code |
| data | out | west, metal 2 | y = 131.51 | recovered chips, 1 for full carrier |

Inside the block, a res_high_po divider scales the coil node, a native 5 V source follower detects the envelope, and a passive RC band-pass removes the carrier ripple and the envelope's DC about a mid-level V_m held by a flipped-voltage-follower buffer. A floor clamp keeps the band-pass output above 0.75 V_m, just below the steady trough of the data, so the first dips after idle carrier set the high-pass baseline near its value in data. A Schmitt-trigger comparator, whose two thresholds below V_m come from unequal whole-unit input devices, slices the band-pass output behind a designed input pole (41 to 59 ns over the corners) that removes the carrier ripple, and its output stage delays the rising edge by a current ramp that restarts after every low. At power-up the calibration logic ravask_cal holds the comparator's input gate on a capacitor tied to V_m, steps it down by a capacitive division of the bench reference, and searches a 5-bit current trim for the code at which the comparator just trips. The threshold row holds at the temperature at which the calibration ran. The code does not follow a later change of temperature, which can take the threshold outside the row's window, so en is to be cycled to calibrate again after the die temperature has moved. Every leaf cell is drawn by its own Magic script, and the top cell by `layout/ravask.tcl`, which places the seven and joins them with explicit straps inside a vss and a vdd ring. The whole-chain benches simulate the leaves from their extracted layouts with the wiring that the top cell's extraction adds between them, and one configuration runs the chain on the whole extracted block. While en is low the bias input is opened by a series switch and the block draws leakage only. ravask_cal is placed and routed by the stock OpenROAD flow, and a real-number SystemVerilog model of the whole block, with ravask_cal inside, takes its parameters from block benches at each corner for daily SoC simulation. The datasheet is `doc/datasheet.md`.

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

The tables below come from the clean-clone run of `bash .ci/run` on commit 4cef0db (2026-12-24, run with an empty HOME and a bare environment). Rows of `signoff/block.toml` ran on the whole block extracted from its top cell, inter-cell wiring included. Rows of `signoff/ravask.toml` and `signoff/crossing.toml` ran on the seven leaf cells extracted apart, joined by an upper level that carries the wiring measured on the top cell's extraction (`spice/wiring.inc`), with ravask_cal in Icarus through d_cosim. All extraction is capacitance only. signoff writes "met" for the model, the logic and the routed logic rows.

`signoff run signoff/block.toml` ended SIGNOFF PASS: zero DRC errors in both decks, an LVS match of the block against its upper level and leaf schematics, the LEF check, the committed wiring equal to the one rebuilt, and both planted assembly faults caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output chip-width error at 1 Mb/s, 32-bit Manchester PRBS7, 25% depth, 2 V coil peak, whole block extracted | at least -125, at most 125 | 46.83 | ns | fast_hot | -43.36 | 46.83 | met |

`signoff run signoff/ravask.toml` ended SIGNOFF OPEN with every failing item on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, transistors with the extracted core | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Falling threshold after trim, relative to V_m, with mismatch | at least -112, at most -88 | -97.19 | mV | fast_hot sample 14 | -101.05 | -97.19 | met |
| Falling threshold before trim, relative to V_m, with mismatch (printed) | no limit | -105.17 | mV | tt sample 1 | -117.74 | -80.85 | measured (stretch) |
| Hysteresis, untrimmed, measured after calibration | at least 25, at most 55 | 35.26 | mV | slow_cold | 35.26 | 43.03 | met |
| Output chip-width error at 1 Mb/s, extracted core | at least -125, at most 125 | 46.82 | ns | fast_hot | -43.35 | 46.82 | met |
| Output transitions in 30 us of unmodulated carrier with a 6% depth disturbance at 500 kHz | at most 0 | 0 | edges | tt | 0 | 0 | met |
| Calibration done and data valid after enable, transistors with the logic | at most 25 | 20.147 | us | tt | 20.147 | 20.147 | met |
| Supply current, bench bias included | at most 70 | 34.356 | uA | tt | 34.356 | 34.356 | met |
| Phase margin of the flipped-voltage-follower loop | at least 45 | 60.2 | deg | fast_hot | 60.2 | 72.954 | met |
| Model chip-width error against the transistors at the same corner | at most 40 | 9.18 | ns | fast_hot | 1.74 | 9.18 | met |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow Liberty corner, 5% derate | at least 0 | 9.532 | ns | tt | 9.532 | 9.532 | met |
| Worst hold slack, fast Liberty corner, 5% derate | at least 0 | 0.103 | ns | tt | 0.103 | 0.103 | met |
| Detailed-route and antenna violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Bit errors at 15% depth, from the model | at most 0 | 4 | bits | slow_cold | 0 | 4 | missed (stretch) |
| Bit errors at 2 Mb/s, typical corner, extracted core | at most 0 | 13 | bits | tt | 13 | 13 | missed (stretch) |
| Block supply current, bench bias included, 10 to 50 us after en falls | at most 0.1 | 0.083081 | uA | fast_hot | 0.067157 | 0.083081 | met |
| Highest data level 10 to 50 us after en falls, carrier and burst running | at most 0.1 | 2.3991e-05 | V | fast_hot | 2.1225e-05 | 2.3991e-05 | met |
| Output transitions in 30 us of idle carrier, disturbance phase turned by 180 degrees | at most 0 | 0 | edges | tt | 0 | 0 | met |
| Output transitions in 30 us of idle carrier, 6% disturbance switched on after calibration | at most 0 | 0 | edges | tt | 0 | 0 | met |
| Divider tap over coil at 13.56 MHz | at least 0.784, at most 0.816 | 0.80287 |  | fast_hot | 0.80275 | 0.80287 | met |
| Steepest fall of env per carrier period after a dip, band-pass attached | at least 3 | 3.3414 | mV/ns | slow_cold | 3.3414 | 3.6773 | met |
| Rising-edge delay after a 900 ns low less that after a 300 ns low | at least -5, at most 5 | 0.0599 | ns | slow_cold | 0.0046 | 0.0599 | met |
| Output chip-width error at 1 Mb/s against the +-75 ns design margin, first payload bits included | at least -75, at most 75 | 46.82 | ns | fast_hot | -43.35 | 46.82 | met |
| Carrier ripple at the comparator's input behind its pole, idle carrier after valid, peak to peak | at most 17.7 | 12.204 | mV | fast_hot | 4.152 | 12.204 | met |
| Comparator decision time at 5 mV overdrive from 20 mV beyond, input pole shorted | at most 150 | 71.5 | ns | fast_hot | 53.4 | 71.5 | met |
| Noise at the comparator's input, rms, band-pass, V_m buffer, slicer and bias, loop opened at the falling threshold (estimate from .noise) | at most 1.28 | 0.2784 | mV | fast_hot | 0.1975 | 0.2784 | met |
| Margin of the hysteresis read at 50 and 5 mV/us against the input pole's share plus 2 mV | at least 0 | -2.07 | mV | fast_hot | -2.07 | -0.72 | missed |
| Detector droop of the model over two carrier periods, band-pass attached | at least 3 | 3.25 | mV/ns | slow_cold | 3.25 | 3.698 | met |
| Largest chip-width difference of one payload pulse, model against transistors at the same corner | at most 40 | 11.63 | ns | tt | 8.6 | 11.63 | met |
| Bit errors at 15% depth, model against transistors on the same frame | at most 0 | 1 | bits | tt | 1 | 1 | missed |

The five drawn front-end cells are judged alone by `signoff run signoff/frontend.toml`, which ended SIGNOFF PASS with zero DRC errors, an LVS match and the extracted netlist for each (divider 346 um2, peak_detector 971 um2, bandpass 5,967 um2, vm_buffer 4,654 um2, bias 455 um2).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the flipped-voltage-follower loop, extracted V_m buffer | at least 45 | 60.2 | deg | fast_hot | 60.2 | 72.954 | met |
| Divider tap over coil at 13.56 MHz, drawn divider | at least 0.784, at most 0.816 | 0.80287 |  | fast_hot | 0.80275 | 0.80287 | met |
| Steepest fall of env per carrier period after a dip, drawn detector, band-pass attached | at least 3 | 3.3414 | mV/ns | slow_cold | 3.3414 | 3.6773 | met |
| High-pass time constant from env to inp, drawn band-pass with the comparator's input pole | at least 4, at most 8 | 7.7686 | us | slow_cold | 5.2189 | 7.7686 | met |
| Worst bias output current against half the input current, drawn bias | at most 5 | 3.4779 | % | slow_cold | 0.1152 | 3.4779 | met |

The comparator and the trim DAC are judged by `signoff run signoff/slicer.toml`, which ended SIGNOFF PASS (comparator 9,321 um2, trim DAC 1,541 um2, both planted faults caught).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hysteresis of the extracted comparator with the extracted trim DAC at mid-code | at least 25, at most 55 | 35.451 | mV | slow_cold | 35.451 | 40.64 | met |

The whole chain is also run at the two crossings of the specification's ranges that stress the chip width, ff at 1.98 V and 85 C with res and cap high, and ss at 1.62 V and 0 C with res and cap low, by `signoff run signoff/crossing.toml`, which ended SIGNOFF OPEN, its one failing row, the +-75 ns design margin at ff/1.98 V/rc high, on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, at the crossings | at most 0 | 0 | bits | ff_hot_rc_high | 0 | 0 | met |
| Output chip-width error at 1 Mb/s at the crossings, every cell extracted | at least -125, at most 125 | 86.14 | ns | ff_hot_rc_high | -79.34 | 86.14 | met |
| Output chip-width error at 1 Mb/s at the crossings against the +-75 ns design margin | at least -75, at most 75 | 86.14 | ns | ff_hot_rc_high | -79.34 | 86.14 | missed |

Every planted fault was caught in the same run: the block's settle and hold straps exchanged and its itrim strap stopped short fail LVS, a DAC unit on the wrong bit fails the DAC's LVS, the comparator's feedback steering tied off fails the slicer's hysteresis, one detector sink unit with its drain left off env fails droop_rate and, through the model's parameters, model_droop, and the finish step wrapping from 31 to 0 fails logic_bench.

The items of `signoff/pending`, which CI prints, are the rows and targets still missed and the parts not built yet. The hysteresis read at 50 mV/us exceeds that at 5 mV/us by more than the input pole's share plus 2 mV after three recorded attempts. The chip width misses the +-75 ns design margin at ff/1.98 V/85 C/rc high (the +-125 ns row holds) after three recorded attempts; a floor at 0.77 V_m met it there but lost it at ff/1.62 V/85 C and was not kept. At 15% depth the transistors lose two 500 ns low chips at tt after three recorded attempts, and the model loses one of them. The trim code saturates at 0 or 31 with no flag. CI takes 166 CPU-min against its 150 CPU-min budget after three recorded attempts, and on a machine about half as fast 317 CPU-min and 52 min 30 s of wall time, over the 30 minutes too. The stretch rows at 15% depth from the model and at 2 Mb/s are missed, with the counts in the table above.

## 2. Set-up and commands

The two commands below do all set-up on a fresh machine of the project's kind. The first installs what is missing, builds the netlists, the layouts and the logic, and runs the whole chain at the typical corner. The second runs what CI runs: the measurement tests and the whole sign-off of every configuration in signoff/, side by side, and it prints its own wall and CPU time.

```
make demo
bash .ci/run
```

`signoff` is a tool that the project needs (it is installed on the machine, with ngspice, xschem, Magic, KLayout, Icarus Verilog and the SKY130 kit under `PDK_ROOT`). Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`make demo` took 3 min 29 s of wall time in an earlier landing, most of it the prbs run at tt on one core. The clean-clone run of `bash .ci/run` named above took 26 min 42 s of wall time and 166 min (9,934 s) of CPU time (user and sys, children included, as .ci/run prints them) on 8 cores, with the five configurations side by side, and nothing else shared the machine during the run. On 2 cores that CPU time comes to about 83 minutes of wall time, inside the 120-minute limit of a CI run. The CPU time is above the budget of 150 CPU-min, an item of `signoff/pending` (design note 38). The next clean-clone run, on commit 85fe962, which changed documents only, ended with the same verdicts and the same worst figure in every row of the tables above, but took 52 min 30 s of wall time and 317 CPU-min (18,833 s user and 184 s sys) on an 8-core machine at 2.0 GHz on which every bench ran about twice as long (the main configuration's three prbs runs 46.1 against 22 run-minutes). There it misses the 30-minute wall time as well as the CPU budget, and 2 cores of that speed would take about 160 minutes, over the 120-minute limit of a CI run.

Five more targets make what CI does not. `make wiring` remakes `spice/wiring.inc` from the top cell's and the leaves' extractions (seconds; CI checks that the committed file equals the rebuilt one). `make mismatch-runs` runs the trim bench with 300 mismatch samples at each corner and writes `doc/mismatch_runs.md` with every miss (about an hour on 8 cores). `make model-runs` runs the model bench at the three corners and then the 4,096-bit model runs, and writes `doc/model_runs.md` (about 30 minutes on 8 cores). `make plots` draws the datasheet's plots from its folders, installing matplotlib from PyPI if it is missing. `make flow` places and routes ravask_cal into build/flow (about 1.5 minutes).

## 3. Frame format

A bit of 1 is sent as a full-carrier chip followed by a dip chip, and a 0 as the reverse. A frame starts with the 8-bit alternating preamble 1010 1010, sent no earlier than 25 us after en rises, so that the 5 us high-pass settles from the idle level to the mean of the data. Bit errors and chip widths are judged on the payload that follows. Chip widths are measured edge by edge against the sent pattern, and a missing or extra edge gives a width error of hundreds of ns.

## 4. Views

The receiver ships in the views below. The datasheet (`doc/datasheet.md`) describes each of them.

| View | Where | Made by |
|---|---|---|
| Schematic and symbol of each leaf cell | `cells/*.sch`, `cells/*.sym` | xschem; netlists in build/netlist by `make netlists` |
| Upper level | `spice/ravask.spice` | hand-written SPICE |
| Layout of each leaf cell | `layout/*.tcl`, pictures in `doc/layout_*.png` | Magic scripts; GDS in build/layout by `make layout` |
| Layout and LEF of the block | `layout/ravask.tcl`, picture in `doc/layout_ravask.png` | Magic script; build/layout/ravask.gds and ravask.lef by `make layout` |
| Inter-cell wiring of the upper level | `spice/wiring.inc` | `make wiring`, from the top cell's extraction less its leaves' own |
| Extracted netlists | build/extracted | signoff, from the layouts (capacitance only) |
| Calibration logic | `rtl/ravask_cal.sv` | SystemVerilog |
| Synthesised and routed logic | `flow/`, picture in `doc/logic_layout.png` | `make flow` (Yosys and OpenROAD-flow-scripts, sky130hd); outputs in build/flow |
| Real-number model | `model/ravask_model.sv` | SystemVerilog with `rtl/ravask_cal.sv` inside; parameters from the model bench at each corner |
| Datasheet | `doc/datasheet.md`, plots made by `make plots` | |

## 5. Sources

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the seven leaf cells |
| layout | Magic scripts that draw the seven leaf cells and the top cell, with shared helpers in `draw.tcl` |
| spice | upper level `ravask.spice` and its inter-cell wiring `wiring.inc` (generated) |
| rtl | `ravask_cal.sv`, the calibration logic |
| model | `ravask_model.sv`, the real-number model |
| flow | configuration, constraints and run script of the OpenROAD flow of ravask_cal |
| benches | ngspice decks, the shared whole-chain fixture, the trim search, the model bench (`model.tcl` with `model_tb.sv`), the logic bench (`logic.sh` with `logic_tb.sv`) and the configuration of the corner crossings that are run by hand |
| scripts | frame generator, measurement scripts (Tcl), model parameter fits, the 4,096-bit model runs and the plot generator |
| tests | measurement tests, stimuli and parameter files the project writes in `cases` (the `flow_*` files come from a flow run of ravask_cal, the route metrics edited to hold 3 DRC and 2 antenna violations), planted faults in `faults` |
| signoff | sign-off configurations (`ravask.toml` for the whole receiver, `block.toml` for the drawn hard block, `slicer.toml` for the drawn comparator and trim DAC, `frontend.toml` for the five drawn front-end cells, `crossing.toml` for the whole chain at two crossings of the specification's ranges), the locked limits and the pending list |
| doc | datasheet, 4,096-bit model runs, design review table, design notes and plots (`scripts/layout_png.py`, `scripts/plots.py`) |
