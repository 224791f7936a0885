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

# 46 ns input pole seen at 1, 2 and 5 MHz
proc pole_response {frequency tau} {
    set x [expr {2 * acos(-1) * $frequency * $tau}]
    return [list $frequency [expr {1.0 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]]
}
set poles [concat [pole_response 1e6 46e-9] [pole_response 2e6 46e-9] [pole_response 5e6 46e-9]]
check input_pole {[near [model_fit::input_pole $poles] 46e-9 1e-12]}
check input_pole_one_frequency {[near [model_fit::input_pole [pole_response 2e6 23e-9]] 23e-9 1e-12]}
fails input_pole_leading { model_fit::input_pole [list 2e6 [lindex [pole_response 2e6 46e-9] 1] [expr {-[lindex [pole_response 2e6 46e-9] 2]}]] }
fails input_pole_two_poles { model_fit::input_pole [concat [lowpass_response 2e6 46e-9 46e-9]] }
fails input_pole_disagree { model_fit::input_pole [concat [pole_response 1e6 46e-9] [pole_response 5e6 92e-9]] }
fails input_pole_garbled { model_fit::input_pole {2e6 0.7} }

# ramp from 1.8 V at 6 V/us, read at 35 and 122 ns, data 175 ns after the decision
set early [expr {1.8 - 6e6 * 35e-9}]
set late  [expr {1.8 - 6e6 * 122e-9}]
lassign [model_fit::ramp $early $late 35e-9 122e-9 175e-9 1.8] slope trip
check ramp_slope {[near $slope 6e6 1]}
check ramp_trip {[near $trip 0.75 1e-9]}
fails ramp_reads_swapped { model_fit::ramp $late $early 35e-9 122e-9 175e-9 1.8 }
fails ramp_times_swapped { model_fit::ramp $early $late 122e-9 35e-9 175e-9 1.8 }
fails ramp_below_ground { model_fit::ramp $early $late 35e-9 122e-9 400e-9 1.8 }
fails ramp_no_delay { model_fit::ramp $early $late 35e-9 122e-9 -1e-9 1.8 }

# carrier fit: levels made with a threshold of 0.13 V and a body factor of
# 0.25 are found again from 0.11 and 0.2
set carrier [dict create divider_ratio 0.8 follower_offset 0.13 follower_body 0.25 follower_gain 1e-3 \
    sink_current 6e-6 env_capacitance 1e-12 ladder_resistance 60e3 ladder_tau 80e-9]
set carrier_high [model_fit::carrier_env $carrier 2.0]
set carrier_low [model_fit::carrier_env $carrier 1.2]
check carrier_env_levels {$carrier_high > 0.8 && $carrier_high < 1.2 && $carrier_low > 0.3 && $carrier_low < 0.6}
check carrier_env_amplitude {[model_fit::carrier_env $carrier 2.0] > [model_fit::carrier_env [dict replace $carrier divider_ratio 0.4] 2.0] + 0.5}
set carrier_start [dict replace $carrier follower_offset 0.11 follower_body 0.2]
set fitted [model_fit::carrier_fit $carrier_start $carrier_high $carrier_low 2.0 1.2]
check carrier_fit_found {[near [dict get $fitted follower_offset] 0.13 1e-4] && [near [dict get $fitted follower_body] 0.25 1e-4]}
set swapped [model_fit::carrier_fit $carrier_start [expr {$carrier_high + 0.01}] $carrier_low 2.0 1.2]
check carrier_fit_direction {[dict get $swapped follower_offset] < 0.13 || [dict get $swapped follower_body] < 0.25}
fails carrier_fit_levels_swapped { model_fit::carrier_fit $carrier_start $carrier_low $carrier_high 2.0 1.2 }
fails carrier_fit_garbled { model_fit::carrier_fit $carrier_start x $carrier_low 2.0 1.2 }
fails carrier_fit_missing_parameter { model_fit::carrier_env [dict remove $carrier ladder_tau] 2.0 }

# floor comparator integrating 4 mV us: 400, 200 and 100 ns at 10, 20 and 40 mV
check floor_integral_exact {[near [model_fit::floor_integral {0.01 400e-9 0.02 200e-9 0.04 100e-9}] 4e-9 1e-15]}
check floor_integral_order {[near [model_fit::floor_integral {0.04 100e-9 0.01 400e-9 0.02 200e-9}] 4e-9 1e-15]}
check floor_integral_double {![near [model_fit::floor_integral {0.01 800e-9 0.02 400e-9 0.04 200e-9}] 4e-9 1e-9]}
fails floor_integral_one_step { model_fit::floor_integral {0.01 400e-9} }
fails floor_integral_garbled { model_fit::floor_integral {0.01 400e-9 0.02 x} }
fails floor_integral_negative_time { model_fit::floor_integral {0.01 400e-9 0.02 -200e-9} }
fails floor_integral_zero_depth { model_fit::floor_integral {0 400e-9 0.02 200e-9} }

# integrating decision: -97 mV, 0.22 V ns and 12 ns falling, -64 mV,
# 0.37 V ns and 22 ns rising
proc trips {theta integral delay sign rates} {
    set points {}
    foreach rate $rates { lappend points $rate [expr {$theta - $sign * (sqrt(2 * $integral * $rate) + $delay * $rate)}] }
    return $points
}
set rates {2e5 5e5 1.5e6}
lassign [model_fit::integrator [trips -0.097 0.22e-9 12e-9 1 $rates] 1 -0.097] integral delay
check integrator_falling {[near $integral 0.22e-9 1e-15] && [near $delay 12e-9 1e-13]}
lassign [model_fit::integrator [trips -0.064 0.37e-9 22e-9 -1 $rates] -1 -0.064] integral delay
check integrator_rising {[near $integral 0.37e-9 1e-15] && [near $delay 22e-9 1e-13]}
lassign [model_fit::integrator [trips -0.097 0.22e-9 12e-9 1 [lreverse $rates]] 1 -0.097] integral delay
check integrator_order {[near $integral 0.22e-9 1e-15] && [near $delay 12e-9 1e-13]}
lassign [model_fit::integrator [trips -0.097 0.22e-9 0 1 $rates] 1 -0.097] integral delay
check integrator_no_delay {[near $integral 0.22e-9 1e-15] && abs($delay) < 1e-13}
lassign [model_fit::integrator [trips -0.097 0.44e-9 12e-9 1 $rates] 1 -0.097] integral delay
check integrator_double {![near $integral 0.22e-9 0.1e-9]}
fails integrator_sign_swapped { model_fit::integrator [trips -0.097 0.22e-9 12e-9 1 $rates] -1 -0.097 }
fails integrator_two_points { model_fit::integrator {2e5 -0.106 5e5 -0.113} 1 -0.097 }
fails integrator_scattered { model_fit::integrator {2e5 -0.090 5e5 -0.125 1.5e6 -0.110 3e6 -0.100} 1 -0.097 }
fails integrator_garbled { model_fit::integrator {2e5 x 5e5 -0.113 1.5e6 -0.120} 1 -0.097 }
fails integrator_no_rate { model_fit::integrator {0 -0.098 2e5 -0.106 5e5 -0.113 1.5e6 -0.120} 1 -0.097 }
fails integrator_same_rate { model_fit::integrator {2e5 -0.106 2e5 -0.106 2e5 -0.106} 1 -0.097 }
fails integrator_no_threshold { model_fit::integrator [trips -0.097 0.22e-9 12e-9 1 $rates] 1 x }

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

# The same payload pulse is paired when one run loses a 500 ns low chip and
# another has a 40 ns runt in a high chip: the lost chip and the high
# before it differ by 500 ns or more, the runt's pulse by hundreds of ns,
# and the pulses before them by nothing.
set sent [frame_transitions $bits $start $chip]
set first 0
while {[lindex $sent $first 0] < $start + 16 * $chip - 1e-12} { incr first }
for {set lost [expr {$first + 6}]} {$lost < [llength $sent] - 2} {incr lost} {
    lassign [lindex $sent $lost] time direction
    if {$direction eq "fall" && abs([lindex $sent $lost+1 0] - $time - $chip) < 1e-12} break
}
set pulse [expr {$lost - $first}]
set clean [manchester::measure [waveform $sent 300e-9 0 0] 0.9 $bits $start $chip]
set lossy [manchester::measure [waveform [lreplace $sent $lost $lost+1] 300e-9 0 0] 0.9 $bits $start $chip]
set runt_at [expr {[lindex $sent $lost+1 0] + 300e-9 + 200e-9}]
set runt [lsort -real -index 0 [concat [waveform $sent 300e-9 0 0] [list [list $runt_at 1.8] [list [expr {$runt_at + 2e-9}] 0.0] \
              [list [expr {$runt_at + 40e-9}] 0.0] [list [expr {$runt_at + 42e-9}] 1.8]]]]
set runty [manchester::measure $runt 0.9 $bits $start $chip]
check pairing_lengths {[llength [dict get $lossy width_errors]] == [llength [dict get $clean width_errors]] && \
                       [llength [dict get $runty width_errors]] == [llength [dict get $clean width_errors]]}
set differences {}
foreach a [dict get $lossy width_errors] b [dict get $clean width_errors] { lappend differences [expr {abs($a - $b)}] }
check pairing_missing_neighbours {[lindex $differences $pulse-1] >= 999e-9 && [lindex $differences $pulse] >= 499e-9} \
    [lrange $differences $pulse-1 $pulse]
check pairing_missing_before {[tcl::mathop::+ 0 {*}[lrange $differences 0 $pulse-2]] < 1e-12}
lassign [model_fit::agreement [dict get $lossy width_errors] [dict get $clean width_errors]] gap largest
check pairing_missing_largest {$largest >= 999e-9} $largest
set differences {}
foreach a [dict get $runty width_errors] b [dict get $clean width_errors] { lappend differences [expr {abs($a - $b)}] }
check pairing_runt_pulse {[lindex $differences $pulse+1] > 100e-9 && [tcl::mathop::+ 0 {*}[lrange $differences 0 $pulse]] < 1e-12} \
    [lrange $differences $pulse $pulse+1]
check pairing_counts {[dict get $lossy missing] == 2 && [dict get $runty extra] == 2}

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
    sink_low 6e-6 sink_high 6e-6 droop_rate 3e6 droop_local 6e6 env_start 1.1 input_resistance 54e3 \
    gain_low [highpass_gain 20e3] gain_mid [highpass_gain 200e3] \
    real_1m [lindex [lowpass_response 1e6 80e-9 10e-9] 1] imag_1m [lindex [lowpass_response 1e6 80e-9 10e-9] 2] \
    real_2m [lindex [lowpass_response 2e6 80e-9 10e-9] 1] imag_2m [lindex [lowpass_response 2e6 80e-9 10e-9] 2] \
    real_5m [lindex [lowpass_response 5e6 80e-9 10e-9] 1] imag_5m [lindex [lowpass_response 5e6 80e-9 10e-9] 2] \
    floor_ratio 0.7 current_over -1e-7 current_below 1.72e-6 current_above 0.2e-6 \
    floor_on_10 400e-9 floor_on_20 200e-9 floor_on_40 100e-9 \
    vm_nominal 0.9 vm_high 0.92 vm_gain_1mhz 0.4 falling_supply -0.1 \
    fall_delay 1e-9 inject_step 0.1 inm_rise $reached inm_start 0 rates_code 7 \
    ramp_early $early ramp_late $late ramp_early_at 35e-9 ramp_late_at 122e-9 ramp_delay 175e-9]
# carrier levels as the model's detector gives them with the DC threshold
# and body factor, so that the carrier fit keeps them
set detector [dict merge [dict create divider_ratio 0.8] [model_fit::detector_parameters $bench]]
dict set bench env_carrier_high [model_fit::carrier_env $detector 2.0]
dict set bench env_carrier_low [model_fit::carrier_env $detector 1.2]
foreach {name frequency} {1m 1e6 2m 2e6 5m 5e6} {
    lassign [pole_response $frequency 46e-9] - real imag
    dict set bench pole_real_$name $real
    dict set bench pole_imag_$name $imag
}
for {set code 0} {$code < 32} {incr code} {
    dict set bench falling_$code [expr {-0.15 + 0.002 * $code}]
    dict set bench rising_$code [expr {-0.11 + 0.002 * $code}]
}

# Trips at code 7 from static thresholds of -139 and -93 mV, 0.22 and
# 0.37 V ns, 12 and 22 ns; the 5 mV/us readings lie the 46 ns pole's lag
# (0.23 mV) past the static thresholds at every code.
foreach {name rate} {200k 2e5 500k 5e5 1500k 1.5e6} {
    dict set bench trip_falling_$name [expr {-0.139 - sqrt(2 * 0.22e-9 * $rate) - 12e-9 * $rate}]
    dict set bench trip_rising_$name [expr {-0.093 + sqrt(2 * 0.37e-9 * $rate) + 22e-9 * $rate}]
}
set fall_lag [expr {5e3 * 46e-9}]
set rise_lag $fall_lag
dict set bench falling_7 [expr {-0.139 - $fall_lag}]
dict set bench rising_7 [expr {-0.093 + $rise_lag}]
set parameters [model_fit::parameters $bench 1.8 1.2 2e-6]
check parameters_body {[near [dict get $parameters follower_body] 0.2 1e-9]}
check parameters_offset {[near [dict get $parameters follower_offset] 0.11 1e-9]}
check parameters_capacitance {[near [dict get $parameters env_capacitance] 1e-12 1e-18]}
check parameters_ladder {[dict get $parameters ladder_resistance] == 54e3}
check parameters_floor_slew {[near [dict get $parameters floor_slew] [expr {1.4e-6 / 5e-12}] 1]}
check parameters_floor_integral {[near [dict get $parameters floor_integral] 4e-9 1e-15]}
check parameters_highpass_gain {[near [dict get $parameters highpass_gain] 0.9 1e-6]}
check parameters_vm_supply {[near [dict get $parameters vm_supply] 0.4 1e-9]}
check parameters_reference {[near [dict get $parameters reference_tau] 5e-6 1e-12]}
check parameters_threshold_supply {[near [dict get $parameters threshold_supply] 0.36 1e-9]}
check parameters_pole {[near [dict get $parameters pole_tau] 46e-9 1e-12]}
check parameters_integrals {[near [dict get $parameters fall_integral] 0.22e-9 1e-15] && [near [dict get $parameters rise_integral] 0.37e-9 1e-15]}
check parameters_turn_delays {[near [dict get $parameters fall_turn_delay] 12e-9 1e-13] && [near [dict get $parameters rise_turn_delay] 22e-9 1e-13]}
check parameters_static_threshold {[near [dict get $parameters threshold_falling_7] -0.139 1e-9]}
check parameters_static_hysteresis {[near [dict get $parameters hysteresis_7] 0.046 1e-9]}
check parameters_other_code {[near [dict get $parameters threshold_falling_3] [expr {-0.144 + $fall_lag}] 1e-9] && \
                             [near [dict get $parameters hysteresis_3] [expr {0.04 - $fall_lag - $rise_lag}] 1e-9]}
check parameters_ramp {[near [dict get $parameters ramp_slope] 6e6 1] && [near [dict get $parameters ramp_trip] 0.75 1e-9]}
check parameters_count {[dict size $parameters] == 32 + 64}
check parameters_droop_subset {[model_fit::droop [model_fit::detector_parameters $bench]] == [model_fit::droop $parameters]}

# The ladder's time constant behind the droop deck's 221 ns mean fall: a
# 70 ns ladder found again, a faster fall than the sink alone allows fails.
set rate [model_fit::env_fall 6e-6 1e-12 54e3 70e-9 1.1 221e-9]
check ladder_tau {[near [model_fit::ladder_tau 6e-6 1e-12 54e3 1.1 $rate] 70e-9 0.1e-9]}
check ladder_tau_parameters {[near [dict get $parameters ladder_tau] [model_fit::ladder_tau 6e-6 1e-12 54e3 1.1 3e6] 1e-15]}
check env_fall_sink_alone {[near [model_fit::env_fall 6e-6 1e-12 54e3 1e-12 1.1 221e-9] 6e6 1e3]}
fails ladder_tau_too_fast { model_fit::ladder_tau 6e-6 1e-12 54e3 1.1 7e6 }
fails ladder_tau_too_slow { model_fit::ladder_tau 6e-6 1e-12 54e3 1.1 1e3 }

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
fails parameters_no_trips { model_fit::parameters [dict remove $bench trip_rising_500k] 1.8 1.2 2e-6 }
fails parameters_no_pole { model_fit::parameters [dict remove $bench pole_imag_2m] 1.8 1.2 2e-6 }

# ----------------------------------------------------------------------------
# PRBS15 payload
# ----------------------------------------------------------------------------

set bits [manchester::prbs15 4096]
check prbs15_length {[llength $bits] == 4096}
check prbs15_not_prbs7 {[lrange $bits 0 126] ne [lrange $bits 127 253]}
set long [manchester::prbs15 32800]
check prbs15_period {[lrange $long 0 30] eq [lrange $long 32767 32797]}
check prbs15_no_short_period {[lrange $long 0 30] ne [lrange $long 4095 4125]}
