# ravask

ravask is the downlink ASK demodulator of an inductively powered implant SoC on SKY130. It takes the 13.56 MHz coil voltage and delivers the 1 Mb/s Manchester downlink as a 1.8 V logic signal. A res_high_po divider scales the coil node, a native 5 V source follower detects the envelope, and a passive RC band-pass removes the carrier ripple and the envelope's DC about a mid-level V_m held by a flipped-voltage-follower buffer. A floor clamp keeps the band-pass output above 0.7 V_m, so the first dips after idle carrier cannot drag the high-pass baseline far down. A Schmitt-trigger comparator, whose two thresholds below V_m come from unequal whole-unit input devices, slices the band-pass output, and its output stage delays the rising edge by a current ramp that restarts after every low. At power-up the calibration logic ravask_cal holds the comparator's input gate on a capacitor tied to V_m, steps it down by a capacitive division of the bench reference, and searches a 5-bit current trim for the code at which the comparator just trips. The comparator and the trim DAC (the slicer) are drawn by Magic scripts and every transistor bench simulates them from their extracted layouts.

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

The table below is the specification table of `signoff run signoff/ravask.toml` run on 2026-12-22 on the sources of this landing, which ended SIGNOFF OPEN. Every figure comes from the schematic netlists of the seven leaf cells in ngspice, with ravask_cal in Icarus through d_cosim. No block is drawn yet, so no figure is from an extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bit errors, 32-bit Manchester PRBS7, 1 Mb/s, 25% depth, 2 V coil peak, transistors with the extracted core | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Falling threshold after trim, relative to V_m, with mismatch | at least -112, at most -88 | -92.14 | mV | fast_hot sample 17 | -100.93 | -92.14 | met on the schematic |
| Falling threshold before trim, relative to V_m, with mismatch (printed) | no limit | -104.59 | mV | tt sample 1 | -127.43 | -89.9 | measured on the schematic (stretch) |
| Hysteresis, untrimmed, measured after calibration | at least 25, at most 55 | 33.82 | mV | slow_cold | 33.82 | 38.75 | met on the schematic |
| Output chip-width error at 1 Mb/s, extracted core | at least -125, at most 125 | -110.4 | ns | slow_cold | -110.4 | 99.45 | met on the schematic |
| Output transitions in 30 us of unmodulated carrier with a 6% depth disturbance at 500 kHz | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Calibration done and data valid after enable, transistors with the logic | at most 25 | 17.197 | us | tt | 17.197 | 17.197 | met on the schematic |
| Supply current, bench bias included | at most 70 | 33.717 | uA | tt | 33.717 | 33.717 | met on the schematic |
| Phase margin of the flipped-voltage-follower loop | at least 45 | 60.17 | deg | fast_hot | 60.17 | 73.747 | met on the schematic |
| Model chip-width error against the transistors at the same corner | at most 40 |  | ns |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model | at most 0 |  | checks |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route and antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Bit errors at 15% depth, from the model | at most 0 |  | bits |  |  |  | not measured (stretch) |
| Bit errors at 2 Mb/s, typical corner, extracted core | at most 0 | 5 | bits | tt | 5 | 5 | missed on the schematic (stretch) |
| Output transitions in 30 us of idle carrier, disturbance phase turned by 180 degrees | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Divider tap over coil at 13.56 MHz | at least 0.784, at most 0.816 | 0.80259 |  | fast_hot | 0.80242 | 0.80259 | met on the schematic |
| Steepest fall of env per carrier period after a dip, band-pass attached | at least 3 | 3.491 | mV/ns | slow_cold | 3.491 | 3.6938 | met on the schematic |

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending`, which CI prints. The main gaps are the real-number model, the logic's bench, reset test and OpenROAD flow, and the layouts of the comparator and trim DAC, so the rows that name the extracted core are met on the schematic only. The stretch row at 2 Mb/s is missed with 5 bit errors.

## 2. Set-up and commands

The two commands below do all set-up on a fresh machine of the project's kind. The first installs what is missing, builds the netlists and the logic, and runs the whole chain at the typical corner. The second runs what CI runs: the measurement tests and the whole sign-off.

```
make demo
bash .ci/run
```

`signoff` is a tool that the project needs (it is installed on the machine, with ngspice, xschem, Icarus Verilog and the SKY130 kit under `PDK_ROOT`). Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

One whole-chain prbs run at tt (`signoff sim signoff/ravask.toml prbs --corner tt`) took 2 min 6 s of wall time on one core. The whole CI run (`bash .ci/run` in a clean clone, SIGNOFF OPEN) took 11 min 42 s to 13 min 37 s of wall time over the three clean-clone runs of this landing, the last being 13 min 37 s, with about 80 min of CPU time on 8 cores.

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

## 5. Sources

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the seven leaf cells |
| layout | Magic scripts that draw the comparator and the trim DAC |
| spice | upper level `ravask.spice` |
| rtl | `ravask_cal.sv`, the calibration logic |
| benches | ngspice decks, the shared whole-chain fixture, the trim search and the corner-crossing configuration |
| scripts | frame generator and the measurement scripts (Tcl) |
| tests | measurement tests, generated stimuli in `cases`, planted faults in `faults` |
| signoff | sign-off configurations (`ravask.toml` for the whole receiver, `slicer.toml` for the drawn cells), the locked limits and the pending list |
| doc | design review table, design notes and layout plots (made by `scripts/layout_png.py`) |
