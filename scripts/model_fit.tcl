# ----------------------------------------------------------------------------
# model_fit.tcl    model parameters from block bench figures
# ----------------------------------------------------------------------------

# ramp rates of the comparator's trip deck, and of its threshold deck (V/s)
namespace eval model_fit {
    variable trip_rates     {200k 2e5 500k 5e5 1500k 1.5e6}
    variable threshold_rate 5e3
}

# "name = value" lines of an ngspice log; a repeated name keeps its last value
proc model_fit::echoed {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*$} $line -> name]} { error "figure $name has no value" }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "figure $name is '$value', not a number" }
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_fit::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} { error "$name is $value, not a positive number" }
    return $value
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Square-law follower i = k (tap - env - v_t)^2 through the taps at which it
# gives current_low and current_high; returns k and v_t.
proc model_fit::follower {env tap_low tap_high current_low current_high} {
    if {$tap_high <= $tap_low} { error "follower taps $tap_low and $tap_high do not rise with current" }
    if {$tap_low <= $env} { error "follower tap $tap_low is not above env $env" }
    set gain [expr {((sqrt($current_high) - sqrt($current_low)) / ($tap_high - $tap_low)) ** 2}]
    set threshold [expr {$tap_low - $env - sqrt($current_low / $gain)}]
    return [list $gain $threshold]
}

# High-pass with a resistive loss, g s tau / (1 + s tau), from its gains at
# f and at 10 f; returns g and tau.
proc model_fit::highpass {gain_low gain_high frequency} {
    set ratio [expr {double($gain_high) / $gain_low}]
    if {$gain_low <= 0 || $ratio <= 1.0 || $ratio >= 10.0} {
        error "high-pass gains $gain_low and $gain_high do not rise like one pole a decade apart"
    }
    # x = 2 pi f tau; the ratio falls monotonically from 10 towards 1 as x grows
    set low 1e-6
    set high 1e6
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {sqrt($low * $high)}]
        set value [expr {10.0 * sqrt(1 + $x * $x) / sqrt(1 + 100 * $x * $x)}]
        if {$value > $ratio} { set low $x } else { set high $x }
    }
    set loss [expr {$gain_low * sqrt(1 + $x * $x) / $x}]
    return [list $loss [expr {$x / (2 * acos(-1) * $frequency)}]]
}

# Two real first-order sections fitted to complex responses {f re im ...}
# divided by gain, least squares on a grid of 1% steps; returns the slower
# and the faster time constant.
proc model_fit::lowpass_pair {responses gain} {
    set pi [expr {acos(-1)}]
    set best {}
    for {set a 0} {$a < 600} {incr a} {
        set slow [expr {1e-9 * 1.01 ** $a}]
        for {set b 0} {$b <= $a} {incr b} {
            set fast [expr {1e-9 * 1.01 ** $b}]
            set error 0.0
            foreach {frequency real imag} $responses {
                set w [expr {2 * $pi * $frequency}]
                # 1 / ((1 + j w slow)(1 + j w fast))
                set dr [expr {1 - $w * $w * $slow * $fast}]
                set di [expr {$w * ($slow + $fast)}]
                set norm [expr {$dr * $dr + $di * $di}]
                set error [expr {$error + ($dr / $norm - $real / $gain) ** 2 + (-$di / $norm - $imag / $gain) ** 2}]
            }
            if {$best eq {} || $error < [lindex $best 0]} { set best [list $error $slow $fast] }
        }
    }
    if {[lindex $best 0] > 0.01 * [llength $responses] / 3} {
        error "no two-section low-pass fits the responses (residue [lindex $best 0])"
    }
    return [lrange $best 1 2]
}

# first-order pole from the gain at DC and at frequency; a gain that has not
# fallen at frequency gives a pole too fast to matter (1 ns)
proc model_fit::pole_tau {gain_dc gain frequency} {
    if {$gain_dc <= 0 || $gain <= 0} { error "gains $gain_dc and $gain must be positive" }
    set ratio [expr {$gain_dc / $gain}]
    if {$ratio <= 1.0} { return 1e-9 }
    return [max_of 1e-9 [expr {sqrt($ratio * $ratio - 1.0) / (2 * acos(-1) * $frequency)}]]
}

# first-order time constant from the share of a step reached after a time
proc model_fit::step_tau {reached step after} {
    set share [expr {double($reached) / $step}]
    if {$share <= 0 || $share >= 1} { error "a step of $step reached $reached, not a first-order share" }
    return [expr {-$after / log(1.0 - $share)}]
}

# First-order pole from complex responses {f re im ...} of its output over
# its input, 1 / H = 1 + j w tau at each frequency; the time constants must
# agree within 20%, and the real part of 1 / H within 10% of one.
proc model_fit::input_pole {responses} {
    if {[llength $responses] < 3 || [llength $responses] % 3} { error "pole responses '$responses' are not {f re im ...}" }
    set taus {}
    foreach {frequency real imag} $responses {
        set norm [expr {double($real) * $real + double($imag) * $imag}]
        if {$norm <= 0} { error "pole response at $frequency Hz is zero" }
        set inverse_real [expr {$real / $norm}]
        set tau [expr {-$imag / $norm / (2 * acos(-1) * $frequency)}]
        if {abs($inverse_real - 1.0) > 0.1 || $tau <= 0} {
            error "response $real + j $imag at $frequency Hz is not a first-order pole"
        }
        lappend taus $tau
    }
    set mean [expr {[tcl::mathop::+ {*}$taus] / [llength $taus]}]
    foreach tau $taus {
        if {abs($tau - $mean) > 0.2 * $mean} { error "pole time constants $taus disagree" }
    }
    return $mean
}

# Output-stage ramp from two readings of the ramp node after the decision
# rises and the delay from the decision to data: the slope, and the level
# that a ramp from vdd reaches when data rises
proc model_fit::ramp {early late early_at late_at delay vdd} {
    if {$late_at <= $early_at} { error "ramp read at $early_at and $late_at, not in order" }
    set slope [expr {double($early - $late) / ($late_at - $early_at)}]
    if {$slope <= 0} { error "ramp reads $early then $late, not falling" }
    set trip [expr {$vdd - $slope * [positive ramp_delay $delay]}]
    if {$trip <= 0 || $trip >= $vdd} { error "ramp trips at $trip V, outside the supply" }
    return [list $slope $trip]
}

# The decision integrates its overdrive from a clamped state and turns a
# fixed delay after the integral changes sign, so a ramp at rate r trips
# sqrt(2 r integral) + r delay past the static threshold theta. Least
# squares of sign (theta - trip) = a sqrt(r) + delay r through {rate trip
# ...}, sign 1 for a falling ramp; returns the integral a^2 / 2 (V s) and
# the delay (s).
proc model_fit::integrator {points sign theta} {
    if {[llength $points] < 6 || [llength $points] % 2} { error "trip points '$points' are not three or more {rate trip}" }
    if {$sign ni {1 -1}} { error "sign $sign is not 1 or -1" }
    if {![string is double -strict $theta]} { error "static threshold '$theta' is not a number" }
    foreach name {s_rr s_rl s_ll s_ry s_ly} { set $name 0.0 }
    foreach {rate trip} $points {
        if {![string is double -strict $rate] || $rate <= 0 || ![string is double -strict $trip]} {
            error "trip point $rate $trip is not a positive rate and a level"
        }
        set root [expr {sqrt($rate)}]
        set past [expr {$sign * ($theta - $trip)}]
        set s_rr [expr {$s_rr + $root * $root}]
        set s_rl [expr {$s_rl + $root * $rate}]
        set s_ll [expr {$s_ll + $rate * $rate}]
        set s_ry [expr {$s_ry + $root * $past}]
        set s_ly [expr {$s_ly + $rate * $past}]
    }
    set determinant [expr {$s_rr * $s_ll - $s_rl * $s_rl}]
    if {$determinant <= 1e-9 * $s_rr * $s_ll} { error "trip points need two rates or more" }
    set slope [expr {($s_ry * $s_ll - $s_rl * $s_ly) / $determinant}]
    set delay [expr {($s_rr * $s_ly - $s_rl * $s_ry) / $determinant}]
    if {$slope <= 0} { error "trips do not move away from the threshold as the rate grows" }
    if {$delay < 0} { error "trips grow slower than an integrating decision allows (delay $delay s)" }
    set residue 0.0
    set count 0
    foreach {rate trip} $points {
        set residue [expr {$residue + ($sign * ($theta - $trip) - $slope * sqrt($rate) - $delay * $rate) ** 2}]
        incr count
    }
    if {sqrt($residue / $count) > 3e-3} { error "trips do not follow an integrating decision (rms [expr {sqrt($residue / $count)}] V)" }
    return [list [expr {$slope * $slope / 2.0}] $delay]
}

# Mean env over the last 14 of 40 carrier periods at a steady coil
# amplitude, by the model's detector and ladder.
proc model_fit::carrier_env {p amplitude} {
    foreach name {divider_ratio follower_offset follower_body follower_gain sink_current env_capacitance ladder_resistance ladder_tau} {
        set $name [dict get $p $name]
    }
    set step 0.5e-9
    set omega [expr {2 * acos(-1) * 13.56e6}]
    set per_period [expr {1.0 / 13.56e6 / $step}]
    set count [expr {round(40 * $per_period)}]
    set from [expr {round(26 * $per_period)}]
    set keep [expr {exp(-$step / $ladder_tau)}]
    set env [expr {max(0.0, ($divider_ratio * $amplitude - $follower_offset) / (1 + $follower_body) - 0.1)}]
    set ladder $env
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set tap [expr {$divider_ratio * $amplitude * sin($omega * $i * $step)}]
        set overdrive [expr {$tap - $env - ($follower_offset + $follower_body * $env)}]
        set conductance [expr {$overdrive > 0 ? $follower_gain * $overdrive : 0.0}]
        set total [expr {$conductance + 1.0 / $ladder_resistance}]
        set target [expr {($conductance * ($env + $overdrive) + $ladder / $ladder_resistance - $sink_current) / $total}]
        set env [expr {max(0.0, $target + ($env - $target) * exp(-$step * $total / $env_capacitance))}]
        set ladder [expr {$env + ($ladder - $env) * $keep}]
        if {$i >= $from} { set sum [expr {$sum + $env}] }
    }
    return [expr {$sum / ($count - $from)}]
}

# The follower's threshold and body factor refitted so that the model's
# detector gives the mean env of the carrier deck at both amplitudes
# (Newton steps on the two levels, the DC figures as the start).
proc model_fit::carrier_fit {p env_high env_low amplitude_high amplitude_low} {
    foreach value [list $env_high $env_low] {
        if {![string is double -strict $value]} { error "carrier env '$value' is not a number" }
    }
    if {$env_high <= $env_low} { error "carrier env $env_high at $amplitude_high V is not above $env_low at $amplitude_low V" }
    set offset [dict get $p follower_offset]
    set body [dict get $p follower_body]
    set delta 1e-3
    for {set iteration 0} {$iteration < 20} {incr iteration} {
        dict set p follower_offset $offset
        dict set p follower_body $body
        set error_high [expr {[carrier_env $p $amplitude_high] - $env_high}]
        set error_low [expr {[carrier_env $p $amplitude_low] - $env_low}]
        if {abs($error_high) < 1e-5 && abs($error_low) < 1e-5} { return $p }
        dict set p follower_offset [expr {$offset + $delta}]
        set high_offset [expr {([carrier_env $p $amplitude_high] - $env_high - $error_high) / $delta}]
        set low_offset [expr {([carrier_env $p $amplitude_low] - $env_low - $error_low) / $delta}]
        dict set p follower_offset $offset
        dict set p follower_body [expr {$body + $delta}]
        set high_body [expr {([carrier_env $p $amplitude_high] - $env_high - $error_high) / $delta}]
        set low_body [expr {([carrier_env $p $amplitude_low] - $env_low - $error_low) / $delta}]
        set determinant [expr {$high_offset * $low_body - $high_body * $low_offset}]
        if {abs($determinant) < 1e-12} { error "carrier fit: the two levels do not separate threshold and body factor" }
        set offset [expr {$offset - ($error_high * $low_body - $high_body * $error_low) / $determinant}]
        set body [expr {$body - ($high_offset * $error_low - $error_high * $low_offset) / $determinant}]
        if {$body < -0.5 || $body > 2.0} { error "carrier fit: body factor $body out of reach" }
    }
    error "carrier fit: no convergence (errors $error_high and $error_low V)"
}

# Env's mean fall from level over window after the follower stops, by the
# model's detector: the sink and the ladder's first resistor drain env's own
# capacitance while the ladder's input follows env through tau.
proc model_fit::env_fall {sink capacitance resistance tau level window} {
    set step 0.5e-9
    set env $level
    set ladder $level
    set keep [expr {exp(-$step / $tau)}]
    set count [expr {round($window / $step)}]
    for {set i 0} {$i < $count} {incr i} {
        set env [expr {$env - ($sink + ($env - $ladder) / $resistance) * $step / $capacitance}]
        set ladder [expr {$env + ($ladder - $env) * $keep}]
    }
    return [expr {($level - $env) / ($count * $step)}]
}

# The ladder's time constant as env sees it, from the droop deck's mean fall
# over 221 ns: a fast ladder leaves env falling at the sink's rate alone, a
# slow one feeds it back through the first resistor.
proc model_fit::ladder_tau {sink capacitance resistance level rate} {
    set fastest [env_fall $sink $capacitance $resistance 1e-12 $level 221e-9]
    set slowest [env_fall $sink $capacitance $resistance 1.0 $level 221e-9]
    if {$rate >= $fastest || $rate <= $slowest} {
        error "droop of $rate V/s lies outside the ladder's reach ($slowest to $fastest V/s)"
    }
    set low 1e-12
    set high 1.0
    for {set i 0} {$i < 100} {incr i} {
        set tau [expr {sqrt($low * $high)}]
        if {[env_fall $sink $capacitance $resistance $tau $level 221e-9] > $rate} { set low $tau } else { set high $tau }
    }
    return $tau
}

proc model_fit::max_of {a b} { return [expr {$a > $b ? $a : $b}] }

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Figures of the block benches to the model's parameters, in file order,
# one procedure for each block so that a bench can measure only some.
proc model_fit::parameters {figures vdd vref ibias} {
    set p [dict create vdd_nominal $vdd vref_nominal $vref ibias_nominal $ibias]
    dict set p divider_ratio [positive divider_ratio [dict get $figures divider_ratio]]
    set p [dict merge $p [detector_parameters $figures] [bandpass_parameters $figures]]
    set p [carrier_fit $p [dict get $figures env_carrier_high] [dict get $figures env_carrier_low] 2.0 1.2]
    set p [dict merge $p [floor_parameters $figures [dict get $p highpass_tau]]]
    set p [dict merge $p [vm_parameters $figures] [comparator_parameters $figures $vdd]]
    return $p
}

# follower at two env levels, threshold linear in env (body effect)
proc model_fit::detector_parameters {figures} {
    set levels {low 0.7 high 1.2}
    set gains {}
    set thresholds {}
    foreach {name level} $levels {
        lassign [follower $level [dict get $figures tap_low_$name] [dict get $figures tap_high_$name] 10e-6 60e-6] gain threshold
        lappend gains $gain
        lappend thresholds $threshold
    }
    set body [expr {([lindex $thresholds 1] - [lindex $thresholds 0]) / (1.2 - 0.7)}]
    dict set p follower_offset [expr {[lindex $thresholds 0] - $body * 0.7}]
    dict set p follower_body $body
    dict set p follower_gain [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0}]
    set sink [positive sink_current [expr {([dict get $figures sink_low] + [dict get $figures sink_high]) / 2.0}]]
    dict set p sink_current $sink
    dict set p env_capacitance [expr {$sink / [positive droop_local [dict get $figures droop_local]]}]
    set resistance [positive input_resistance [dict get $figures input_resistance]]
    dict set p ladder_resistance $resistance
    dict set p ladder_tau [ladder_tau $sink [dict get $p env_capacitance] $resistance \
                               [dict get $figures env_start] [positive droop_rate [dict get $figures droop_rate]]]
    return $p
}

# band-pass with the comparator's input on inp
proc model_fit::bandpass_parameters {figures} {
    lassign [highpass [dict get $figures gain_low] [dict get $figures gain_mid] 20e3] loss highpass
    set responses {}
    foreach {name frequency} {1m 1e6 2m 2e6 5m 5e6} {
        lappend responses $frequency [dict get $figures real_$name] [dict get $figures imag_$name]
    }
    lassign [lowpass_pair $responses $loss] slow fast
    dict set p lowpass_slow_tau $slow
    dict set p lowpass_fast_tau $fast
    dict set p highpass_gain $loss
    dict set p highpass_tau $highpass
    return $p
}

# floor clamp: the injector's current over C_HP, from R_HP and tau_HP, and
# the floor comparator's integral from its turn-on after each step
proc model_fit::floor_parameters {figures highpass} {
    dict set p floor_ratio [positive floor_ratio [dict get $figures floor_ratio]]
    set resistance [positive r_hp [expr {-0.1 / [dict get $figures current_over]}]]
    set injector [positive floor_current [expr {[dict get $figures current_below] - [dict get $figures current_above] - 0.12 / $resistance}]]
    dict set p floor_slew [expr {$injector * $resistance / $highpass}]
    set steps {}
    foreach depth {10 20 40} {
        lappend steps [expr {$depth * 1e-3}] [positive floor_on_$depth [dict get $figures floor_on_$depth]]
    }
    dict set p floor_integral [floor_integral $steps]
    return $p
}

# A comparator that integrates its overdrive d turns on after t = I / d.
# Least squares of t against 1 / d through the origin over {depth time ...}.
proc model_fit::floor_integral {steps} {
    if {[llength $steps] < 4 || [llength $steps] % 2} { error "floor steps '$steps' are not two or more {depth time}" }
    set sum_tx 0.0
    set sum_xx 0.0
    foreach {depth time} $steps {
        if {![string is double -strict $depth] || $depth <= 0 || ![string is double -strict $time] || $time <= 0} {
            error "floor step $depth $time is not a positive depth and time"
        }
        set sum_tx [expr {$sum_tx + $time / $depth}]
        set sum_xx [expr {$sum_xx + 1.0 / ($depth * $depth)}]
    }
    return [expr {$sum_tx / $sum_xx}]
}

proc model_fit::vm_parameters {figures} {
    set vm [positive vm_nominal [dict get $figures vm_nominal]]
    set supply [expr {([dict get $figures vm_high] - $vm) / 0.05}]
    dict set p vm_nominal $vm
    dict set p vm_supply $supply
    dict set p vm_tau [pole_tau [expr {abs($supply)}] [dict get $figures vm_gain_1mhz] 1e6]
    return $p
}

# Input pole, thresholds, decision and output ramp. The thresholds read at
# 5 mV/us through the pole lie past the static ones by the pole's lag and
# the decision's own. The fitted static thresholds at the rates code give
# that lag, which is taken out at every code.
proc model_fit::comparator_parameters {figures vdd} {
    variable trip_rates
    variable threshold_rate
    set responses {}
    foreach {name frequency} {1m 1e6 2m 2e6 5m 5e6} {
        lappend responses $frequency [dict get $figures pole_real_$name] [dict get $figures pole_imag_$name]
    }
    set pole [input_pole $responses]
    dict set p pole_tau $pole

    # Trip levels behind the pole at the rates code. The slow ramp's
    # readings, less the pole's lag there, stand for the static thresholds,
    # because the decision's own lag at 5 mV/us is below what the three
    # fast rates resolve.
    set code [dict get $figures rates_code]
    set fall_lag [expr {$threshold_rate * $pole}]
    set rise_lag $fall_lag
    set falling {}
    set rising {}
    foreach {name rate} $trip_rates {
        lappend falling $rate [dict get $figures trip_falling_$name]
        lappend rising $rate [dict get $figures trip_rising_$name]
    }
    lassign [integrator $falling 1 [expr {[dict get $figures falling_$code] + $fall_lag}]] fall_integral fall_turn_delay
    lassign [integrator $rising -1 [expr {[dict get $figures rising_$code] - $rise_lag}]] rise_integral rise_turn_delay
    dict set p fall_integral $fall_integral
    dict set p rise_integral $rise_integral
    dict set p fall_turn_delay $fall_turn_delay
    dict set p rise_turn_delay $rise_turn_delay

    dict set p threshold_supply [expr {([dict get $figures falling_supply] - [dict get $figures falling_16]) / 0.05}]
    foreach name {fall_delay inject_step} {
        dict set p $name [positive $name [dict get $figures $name]]
    }
    lassign [ramp [dict get $figures ramp_early] [dict get $figures ramp_late] \
                  [dict get $figures ramp_early_at] [dict get $figures ramp_late_at] [dict get $figures ramp_delay] $vdd] slope trip
    dict set p ramp_slope $slope
    dict set p ramp_trip $trip
    dict set p reference_tau [step_tau [expr {[dict get $figures inm_rise] - [dict get $figures inm_start]}] 0.02 1e-6]
    for {set code 0} {$code < 32} {incr code} {
        set falling [expr {[dict get $figures falling_$code] + $fall_lag}]
        set rising [expr {[dict get $figures rising_$code] - $rise_lag}]
        if {$falling >= 0 || $rising <= $falling} { error "code $code: thresholds $falling and $rising out of order" }
        dict set p threshold_falling_$code $falling
        dict set p hysteresis_$code [expr {$rising - $falling}]
    }
    return $p
}

proc model_fit::write {path parameters comment} {
    set handle [open $path w]
    puts $handle "# $comment"
    dict for {name value} $parameters {
        puts $handle [format "%-22s %.6g" $name $value]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------

# Gap: the larger difference of the least and of the greatest chip-width
# errors. Beside it, the largest difference of one pulse against the same.
proc model_fit::agreement {model transistor} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistor]} {
        error "[llength $model] model pulses against [llength $transistor] transistor pulses"
    }
    set model_sorted [lsort -real $model]
    set transistor_sorted [lsort -real $transistor]
    set gap [max_of [expr {abs([lindex $model_sorted 0] - [lindex $transistor_sorted 0])}] \
                    [expr {abs([lindex $model_sorted end] - [lindex $transistor_sorted end])}]]
    set largest 0.0
    foreach a $model b $transistor {
        set largest [max_of $largest [expr {abs($a - $b)}]]
    }
    return [list $gap $largest]
}

# counts of values in bins of width, as {lower_edge count ...} sorted by edge
proc model_fit::histogram {values width} {
    if {$width <= 0} { error "bin width $width is not positive" }
    set counts [dict create]
    foreach value $values {
        set edge [expr {floor($value / $width + 1e-9) * $width}]
        dict incr counts [format %.12g $edge]
    }
    set result {}
    foreach edge [lsort -real [dict keys $counts]] {
        lappend result $edge [dict get $counts $edge]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Droop of the model's own detector
# ----------------------------------------------------------------------------

# env's mean fall over the two carrier periods after the follower stops,
# from 1.1 V with the ladder settled, by the model's own equations and time
# step; a dip's leading edge reaches the threshold within about that time
proc model_fit::droop {p} {
    return [env_fall [dict get $p sink_current] [dict get $p env_capacitance] [dict get $p ladder_resistance] \
                [dict get $p ladder_tau] 1.1 [expr {2 / 13.56e6}]]
}
