# ravask trim mismatch runs

The trim bench was run with 300 mismatch samples at each corner by `make mismatch-runs`,
which ran `signoff sim signoff/ravask.toml trim --corner tt,slow_cold,fast_hot --samples 300` on commit 9231dca. Every sample calibrates the extracted
bias, V_m buffer, comparator and trim DAC, then reads the falling threshold at 5 mV/us;
pretrim is read at code 16. This file is written by scripts/mismatch_runs.tcl.

## 1. Threshold after trim

The table gives the falling threshold after trim relative to V_m (the specification's window is -100 +-12 mV), the threshold at code 16 before trim, and the calibrated codes.

| Corner | Samples run | Failed runs | Mean | Sigma | Least | Greatest | Outside window | Pretrim mean | Pretrim sigma | Codes | Mean code | Codes at 0 or 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 300 | 0 | -99.08 mV | 0.59 mV | -100.21 mV | -97.70 mV | 0 | -96.57 mV | 4.94 mV | 9 to 22 | 14.8 | 0 |
| slow_cold | 296 | 4 | -100.22 mV | 0.53 mV | -101.19 mV | -98.94 mV | 0 | -91.79 mV | 4.85 mV | 6 to 19 | 11.7 | 0 |
| fast_hot | 300 | 0 | -98.19 mV | 0.64 mV | -99.30 mV | -96.93 mV | 0 | -107.93 mV | 4.88 mV | 14 to 27 | 20.5 | 0 |

## 2. Samples outside the window, at the ends of the range, or failed

The table lists every such sample.

| Corner | Sample | Threshold | Code | Finding |
|---|---|---|---|---|
| slow_cold | 39 | | | run failed: mismatch: build/mismatch_runs/spec/trim/slow_cold_sample_39/command.log has no pretrim_mv |
| slow_cold | 123 | | | run failed: mismatch: build/mismatch_runs/spec/trim/slow_cold_sample_123/command.log has no pretrim_mv |
| slow_cold | 169 | | | run failed: mismatch: build/mismatch_runs/spec/trim/slow_cold_sample_169/command.log has no pretrim_mv |
| slow_cold | 178 | | | run failed: mismatch: build/mismatch_runs/spec/trim/slow_cold_sample_178/command.log has no pretrim_mv |
