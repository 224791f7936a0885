# ----------------------------------------------------------------------------
# test_model.tcl    tests of the model parameter fits
# ----------------------------------------------------------------------------

source [file join $root scripts model_fit.tcl]

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Echoed figures
# ----------------------------------------------------------------------------

set figures [model_fit::echoed "Doing analysis\ntap_low           =  1.022565e+00\ntap_low = 1.02256\nsink_low = 5.96E-06\n"]
check echoed_last_value {[dict get $figures tap_low] == 1.02256}
check echoed_exponent {[near [dict get $figures sink_low] 5.96e-6 1e-12]}
fails echoed_garbled { model_fit::echoed "fall_delay = \n" }
fails echoed_not_number { model_fit::echoed "fall_delay = 3.1ns\n" }

# ----------------------------------------------------------------------------
# Fits with known answers
# ----------------------------------------------------------------------------

# square-law follower, k = 1 mA/V^2, threshold 0.3 V, env 0.7 V
set tap_low  [expr {0.7 + 0.3 + sqrt(10e-6 / 1e-3)}]
set tap_high [expr {0.7 + 0.3 + sqrt(60e-6 / 1e-3)}]
lassign [model_fit::follower 0.7 $tap_low $tap_high 10e-6 60e-6] gain threshold
check follower_gain {[near $gain 1e-3 1e-9]}
check follower_threshold {[near $threshold 0.3 1e-9]}
fails follower_swapped_taps { model_fit::follower 0.7 $tap_high $tap_low 10e-6 60e-6 }
fails follower_below_env { model_fit::follower 1.5 $tap_low $tap_high 10e-6 60e-6 }

# high-pass of 5 us with a 0.9 resistive loss, seen at 20 kHz and 200 kHz
proc highpass_gain {frequency} {
    set x [expr {2 * acos(-1) * $frequency * 5e-6}]
    return [expr {0.9 * $x / sqrt(1 + $x * $x)}]
}
lassign [model_fit::highpass [highpass_gain 20e3] [highpass_gain 200e3] 20e3] loss tau
check highpass_loss {[near $loss 0.9 1e-6]}
check highpass_tau {[near $tau 5e-6 1e-11]}
fails highpass_falling { model_fit::highpass [highpass_gain 200e3] [highpass_gain 20e3] 20e3 }

# low-pass pair of 80 ns and 10 ns under a 0.9 loss, in either order of fit
proc lowpass_response {frequency slow fast} {
    set w [expr {2 * acos(-1) * $frequency}]
    set dr [expr {1 - $w * $w * $slow * $fast}]
    set di [expr {$w * ($slow + $fast)}]
    set norm [expr {$dr * $dr + $di * $di}]
    return [list $frequency [expr {0.9 * $dr / $norm}] [expr {-0.9 * $di / $norm}]]
}
set responses [concat [lowpass_response 1e6 80e-9 10e-9] [lowpass_response 2e6 80e-9 10e-9] [lowpass_response 5e6 80e-9 10e-9]]
lassign [model_fit::lowpass_pair $responses 0.9] slow fast
check lowpass_slow {[near $slow 80e-9 1e-9]}
check lowpass_fast {[near $fast 10e-9 0.25e-9]}
set responses [concat [lowpass_response 1e6 10e-9 80e-9] [lowpass_response 2e6 10e-9 80e-9] [lowpass_response 5e6 10e-9 80e-9]]
lassign [model_fit::lowpass_pair $responses 0.9] slow fast
check lowpass_order {[near $slow 80e-9 1e-9] && [near $fast 10e-9 0.25e-9]}
fails lowpass_no_fit { model_fit::lowpass_pair {1e6 0.2 0.5 2e6 0.5 0.4 5e6 0.9 0.1} 0.9 }

# 0.5 us pole seen at 1 MHz, and a gain that has not fallen
set gain [expr {0.4 / sqrt(1 + (2 * $pi * 1e6 * 0.5e-6) ** 2)}]
check pole_tau {[near [model_fit::pole_tau 0.4 $gain 1e6] 0.5e-6 1e-12]}
check pole_tau_flat {[model_fit::pole_tau 0.4 0.41 1e6] == 1e-9}

# 5 us first-order step seen after 1 us
set reached [expr {0.02 * (1 - exp(-1.0 / 5.0))}]
check step_tau {[near [model_fit::step_tau $reached 0.02 1e-6] 5e-6 1e-12]}
fails step_tau_overshoot { model_fit::step_tau 0.03 0.02 1e-6 }
fails step_tau_wrong_sign { model_fit::step_tau -0.003 0.02 1e-6 }

# ----------------------------------------------------------------------------
# Agreement and histogram
# ----------------------------------------------------------------------------

# least errors differ by 5 ns, greatest by 11 ns; one pulse by 13 ns
set model      {-40e-9 30e-9 10e-9 2e-9}
set transistor {-35e-9 41e-9 12e-9 -11e-9}
lassign [model_fit::agreement $model $transistor] gap largest
check agreement_gap {[near $gap 11e-9 1e-15]}
check agreement_pulse {[near $largest 13e-9 1e-15]}
lassign [model_fit::agreement $transistor $model] gap largest
check agreement_gap_swapped {[near $gap 11e-9 1e-15]}
check agreement_pulse_swapped {[near $largest 13e-9 1e-15]}
fails agreement_lengths { model_fit::agreement {1e-9 2e-9} {1e-9} }
fails agreement_empty { model_fit::agreement {} {} }

set counts [model_fit::histogram {-15e-9 -5e-9 -1e-9 0 4e-9 9.9e-9 10e-9 21e-9} 10e-9]
check histogram_bins {[llength $counts] == 10}
check histogram_negative {[lindex $counts 0] == -2e-08 && [lindex $counts 1] == 1}
check histogram_split {[lindex $counts 3] == 2 && [lindex $counts 5] == 3}
check histogram_edges {[lindex $counts 7] == 1 && [lindex $counts 9] == 1}
fails histogram_zero_width { model_fit::histogram {1 2} 0 }

# ----------------------------------------------------------------------------
# Parameter file from figures
# ----------------------------------------------------------------------------

set bench [dict create divider_ratio 0.8 \
    tap_low_low [expr {0.7 + 0.25 + sqrt(10e-6 / 1e-3)}] tap_high_low [expr {0.7 + 0.25 + sqrt(60e-6 / 1e-3)}] \
    tap_low_high [expr {1.2 + 0.35 + sqrt(10e-6 / 1e-3)}] tap_high_high [expr {1.2 + 0.35 + sqrt(60e-6 / 1e-3)}] \
    sink_low 6e-6 sink_high 6e-6 droop_rate 3e6 droop_local 6e6 input_resistance 54e3 \
    gain_low [highpass_gain 20e3] gain_mid [highpass_gain 200e3] \
    real_1m [lindex [lowpass_response 1e6 80e-9 10e-9] 1] imag_1m [lindex [lowpass_response 1e6 80e-9 10e-9] 2] \
    real_2m [lindex [lowpass_response 2e6 80e-9 10e-9] 1] imag_2m [lindex [lowpass_response 2e6 80e-9 10e-9] 2] \
    real_5m [lindex [lowpass_response 5e6 80e-9 10e-9] 1] imag_5m [lindex [lowpass_response 5e6 80e-9 10e-9] 2] \
    floor_ratio 0.7 current_over -1e-7 current_below 1.72e-6 current_above 0.2e-6 \
    vm_nominal 0.9 vm_high 0.92 vm_gain_1mhz 0.4 falling_supply -0.1 \
    fall_delay 30e-9 rise_delay 150e-9 inject_step 0.1 inm_rise $reached inm_start 0]
for {set code 0} {$code < 32} {incr code} {
    dict set bench falling_$code [expr {-0.15 + 0.002 * $code}]
    dict set bench rising_$code [expr {-0.11 + 0.002 * $code}]
}
set parameters [model_fit::parameters $bench 1.8 1.2 2e-6]
check parameters_body {[near [dict get $parameters follower_body] 0.2 1e-9]}
check parameters_offset {[near [dict get $parameters follower_offset] 0.11 1e-9]}
check parameters_capacitance {[near [dict get $parameters env_capacitance] 1e-12 1e-18]}
check parameters_ladder {[dict get $parameters ladder_resistance] == 54e3}
check parameters_floor_slew {[near [dict get $parameters floor_slew] [expr {1.4e-6 / 5e-12}] 1]}
check parameters_highpass_gain {[near [dict get $parameters highpass_gain] 0.9 1e-6]}
check parameters_vm_supply {[near [dict get $parameters vm_supply] 0.4 1e-9]}
check parameters_reference {[near [dict get $parameters reference_tau] 5e-6 1e-12]}
check parameters_threshold_supply {[near [dict get $parameters threshold_supply] 0.36 1e-9]}
check parameters_hysteresis {[near [dict get $parameters hysteresis_7] 0.04 1e-12]}
check parameters_count {[dict size $parameters] == 24 + 64}

# With no ladder current the model's droop is the sink over env's own
# capacitance; the ladder slows it.
set alone [dict merge $parameters {ladder_resistance 1e15}]
check droop_alone {[near [model_fit::droop $alone] 6e6 1e3]}
check droop_ladder {[model_fit::droop $parameters] < 5e6 && [model_fit::droop $parameters] > 1e6}
fails parameters_missing { model_fit::parameters [dict remove $bench droop_local] 1.8 1.2 2e-6 }
fails parameters_thresholds_swapped {
    model_fit::parameters [dict merge $bench {falling_3 -0.05 rising_3 -0.12}] 1.8 1.2 2e-6
}
fails parameters_negative_sink { model_fit::parameters [dict merge $bench {sink_low -6e-6 sink_high -6e-6}] 1.8 1.2 2e-6 }

# ----------------------------------------------------------------------------
# PRBS15 payload
# ----------------------------------------------------------------------------

set bits [manchester::prbs15 4096]
check prbs15_length {[llength $bits] == 4096}
check prbs15_not_prbs7 {[lrange $bits 0 126] ne [lrange $bits 127 253]}
set long [manchester::prbs15 32800]
check prbs15_period {[lrange $long 0 30] eq [lrange $long 32767 32797]}
check prbs15_no_short_period {[lrange $long 0 30] ne [lrange $long 4095 4125]}
