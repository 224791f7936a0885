#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl    comparator trim search and thresholds in ngspice
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts threshold.tcl]
source [file join $root scripts trim_measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim.tcl: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set nominal [expr {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""}]
cd $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Ramp plan (s, V, V/s)
# ----------------------------------------------------------------------------

# inp leaves V_m at the ramp start and follows legs {level rate}. Each
# threshold is read only inside a slow window wide enough for every corner
# and sample, and only from read_guard into it, so a crossing on a fast leg
# fails the run.
set ramp_slow     5e3
set ramp_fast     50e3
set ramp_start    24e-6
set read_guard    1e-6

# Forced codes skip the calibration. settle holds inm at V_m until
# forced_settle_end, past the supply's start-up overshoot.
set forced_start      9e-6
set forced_settle_end 8e-6

# After trim the ramp turns at the threshold window's foot and rises slowly,
# so a release of any height above the threshold is read at 5 mV/us.
set trimmed_legs [list [list -0.080 $ramp_fast] [list -0.120 $ramp_slow] [list -0.035 $ramp_slow]]

# Code 16, falling edge only. With the DAC's fixed offset code 16 lies
# about 14 mV higher than the centre of the range did, so the window
# reaches up to -60 mV.
set pretrim_legs [list [list -0.060 $ramp_fast] [list -0.140 $ramp_slow]]

# 50 mV/us run, 0 to -40 mV in 2 us first
set fast_legs [list [list -0.040 20e3] [list -0.160 $ramp_fast] [list -0.030 $ramp_fast]]

# Codes 0 and 31 turn at the threshold window's foot and rise slowly, as
# after trim, so that a release of any height is read; code 0 trips near
# -164 mV at fast_hot.
set code0_legs  [list [list -0.115 $ramp_fast] [list -0.185 $ramp_slow] [list -0.085 $ramp_slow]]
set code31_legs [list [list -0.055 $ramp_fast] [list -0.110 $ramp_slow] [list -0.015 $ramp_slow]]

# The clock stops at the ramp start, because the logic is done by then and
# its edges only shorten the timestep. Forced codes need no clock.
set clock_pulses [expr {int(($ramp_start - 0.2e-6) / 295e-9)}]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# trim bits: the logic's own, or the forced code's ones ORed in
proc forced_bits {code} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        if {($code >> $bit) & 1} {
            lappend lines "atrim$bit      \[trim${bit}_raw forced_d\] trim${bit}_d gate_or"
        } else {
            lappend lines "atrim$bit      \[trim${bit}_raw mode_d\] trim${bit}_d gate_and"
        }
    }
    return [join $lines \n]
}

# The input pole's delay is inpf's lag behind inp 0.3 us into the 50 mV/us
# leg, well above the falling threshold.
proc pole_lag {ramp_start ramp_rate} {
    set at [expr {$ramp_start + 2.3e-6}]
    return [subst -nocommands {meas tran lag_inp find v(inp) at=$at
meas tran lag_inpf find v(xslicer.inpf) at=$at
let pole_delay_ns = (lag_inpf - lag_inp) / $ramp_rate * 1e9
echo "pole_delay_ns = \$&pole_delay_ns"}]
}

# Every run is its own ngspice process from the same deck text, because the
# Icarus model inside d_cosim does not restart on an ngspice reset. Only
# parameter values differ, so each process draws the same mismatch.
proc write_deck {path code points pulses settle_end vref_scale ripple stop pole} {
    global env root columns
    set calibrate [expr {$code < 0}]
    set corners {}
    foreach point $points { lappend corners [format "%.9g %.6g" {*}$point] }
    set deck [open $path w]
    puts $deck "ravask trim: start-up search and comparator thresholds"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $deck "
.param calibrate=$calibrate vref_scale=$vref_scale clock_pulses=$pulses
.param ripple=$ripple settle_end=$settle_end

* supply with an optional 1 MHz ripple, reference, bias
vsupply    supply 0 sin({vdd} {ripple / 2} 1e6)
rsupply    supply vdd 1
vground    ground 0 0
rground    ground vss 1
bbench     vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))
vreference reference 0 {vref * vref_scale}
rreference reference vref 1k
vhalf      half_supply 0 {vdd / 2}

* clock and enables; the logic stays in reset while calibrate is 0
vclock     clock_source 0 pulse(0 {vdd} 0.2u 1n 1n 146.5n 295n {clock_pulses})
rclock     clock_source clock 1k
venable    enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable    enable_source en 1k
vcal       cal_source 0 pwl(0 0 1u 0 1.001u {vdd * calibrate})
rcal       cal_source cal_en 1k
* A forced code gets settle from power-up to settle_end, so that inm starts
* from V_m and not from the supply's start-up overshoot.
vsettle    settle_source 0 pwl(0 {vdd * (1 - calibrate)} {settle_end} {vdd * (1 - calibrate)} {settle_end + 1n} 0)

* inp through a source resistance, ramped about V_m
vramp      ramp 0 pwl(0 0 [join $corners " "])
binp       inp_source 0 v = v(vm) + v(ramp)
rinp       inp_source inp 10k
* inp's load in the chain, C_HP in series with the last low-pass capacitor
cinp       inp 0 0.45p

* calibration logic; with calibrate at 0 the bench forces the code with
* hold and inject low
* One threshold: a level between in_low and in_high reads as unknown, and
* Icarus takes 0 to X and X to 1 as two rising clock edges.
.model bridge_in  adc_bridge in_low=0.9 in_high=0.9
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model gate_and d_and rise_delay=0.1n fall_delay=0.1n
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/ravask_cal\"\]
abridge_in  \[clock cal_en data cal_en settle_source\] \[clock_d cal_en_d data_d mode_d forced_settle_d\] bridge_in
acal        \[clock_d cal_en_d data_d\]
+           \[settle_raw clamp_d hold_raw inject_raw valid_d trim4_raw trim3_raw trim2_raw trim1_raw trim0_raw\] logic
.model gate_or d_or rise_delay=0.1n fall_delay=0.1n
.model gate_not d_inverter rise_delay=0.1n fall_delay=0.1n
anot        mode_d forced_d gate_not
asettle     \[settle_raw mode_d\] settle_logic gate_and
aforced     \[settle_logic forced_settle_d\] settle_d gate_or
ahold       \[hold_raw mode_d\] hold_d gate_and
ainject     \[inject_raw mode_d\] inject_d gate_and
[forced_bits [expr {max($code, 0)}]]
abridge_out \[settle_d hold_d inject_d valid_d trim4_d trim3_d trim2_d trim1_d trim0_d\]
+           \[settle_a hold_a inject_a valid trim4_a trim3_a trim2_a trim1_a trim0_a\] bridge_out"
    foreach signal {settle hold inject trim4 trim3 trim2 trim1 trim0} {
    puts $deck "x${signal}_1 ${signal}_a vss vss vdd vdd ${signal}_b sky130_fd_sc_hd__inv_1"
    puts $deck "x${signal}_2 ${signal}_b vss vss vdd vdd ${signal} sky130_fd_sc_hd__inv_2"
}
puts $deck "
* blocks
* the floor clamp's bias output, which this bench does not use, into a load
xbias      vdd vss en ibias ib_pd ib_vm ib_cmp ib_dac ib_bp bias
rfloor     ib_bp vss 300k
xvm        vdd vss en ib_vm vm vm_buffer
xslicer    vdd vss ib_cmp inp vm vref settle hold inject itrim data en comparator
xtrim      vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim trim_dac
xload      data vss vss vdd vdd data_load sky130_fd_sc_hd__inv_1
"

puts $deck ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $columns { }] v(xslicer.inpf)
tran 1n $stop 0 20n
wrdata [file rootname $path].txt [join $columns { }]
$pole
.endc
.end"
close $deck
}

set columns {v(data) v(inp) v(vm) v(xslicer.held) v(inject) v(valid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xslicer.decision) v(xslicer.inm)}

# A mismatch sample is judged on its thresholds alone, so its calibrated
# run stops after the falling window and reads no release.
if {!$nominal} {
    set trimmed_legs [lrange $trimmed_legs 0 1]
}

# name, code (-1 calibrates), ramp start, legs, vref scale, ripple and stop
# time, a run that ends before the ramp reading only its code
set runs [list \
    calibrated -1 $ramp_start   $trimmed_legs 1    0    ramp \
    forced     16 $forced_start $pretrim_legs 1    0    ramp]
if {$nominal} {
    lappend runs \
        fast       -1 $ramp_start   $fast_legs    1    0    ramp \
        small_step -1 $ramp_start   $trimmed_legs 0.85 0    22e-6 \
        large_step -1 $ramp_start   $trimmed_legs 1.3  0    22e-6 \
        rippled    -1 $ramp_start   $trimmed_legs 1    0.05 22e-6 \
        code0       0 $forced_start $code0_legs   1    0    ramp \
        code31     31 $forced_start $code31_legs  1    0    ramp
}

foreach {name code start legs scale ripple stop} $runs {
    set points [trim::ramp_points $start $legs]
    if {$stop eq "ramp"} { set stop [expr {[lindex $points end 0] + 0.5e-6}] }
    set pulses [expr {$code < 0 ? $clock_pulses : 1}]
    set settle_end [expr {$code < 0 ? $stop : $forced_settle_end}]
    set pole [expr {$name eq "fast" ? [pole_lag $start $ramp_fast] : ""}]
    write_deck $name.sp $code $points $pulses $settle_end $scale $ripple $stop $pole
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        puts stderr "trim.tcl: ngspice failed on $name.sp: $message (see $name.log)"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

# trip offsets of a run, each read inside its slow window
proc trips {rows start legs rate column names} {
    global vdd read_guard
    return [trim::windowed_trips $rows $start $legs $rate $column [expr {$vdd / 2}] $read_guard $names]
}

if {[catch {
    set calibrated [trim::load calibrated.txt]
    set forced [trim::load forced.txt]

    set valid_at [trim::valid_time $calibrated $vdd]
    if {$valid_at >= $ramp_start} { error "valid rose after the ramp started" }
    set code [trim::code $calibrated $vdd $ramp_start]
    set trial_list [trim::trials $calibrated $vdd]
    # Trip points are read at the undelayed decision, because feedback
    # switching can kick inp through the hold switch before data rises.
    if {$nominal} {
        lassign [trips $calibrated $ramp_start $trimmed_legs $ramp_slow 12 {threshold release}] falling rising
        lassign [trips $calibrated $ramp_start $trimmed_legs $ramp_slow 1 {data_threshold data_release}] data_falling data_rising
    } else {
        lassign [trips $calibrated $ramp_start $trimmed_legs $ramp_slow 12 threshold] falling
    }
    lassign [trips $forced $forced_start $pretrim_legs $ramp_slow 12 pretrim] pretrim
    if {[trim::code $forced $vdd $forced_start] != 16} { error "the forced run did not hold code 16" }

    if {$nominal} {
        set fast [trim::load fast.txt]
        lassign [trips $fast $ramp_start $fast_legs $ramp_fast 12 {fast_threshold fast_release}] fast_falling fast_rising
        set pole_delay [trim::log_figure fast.log pole_delay_ns]
        set rate_margin [trim::rate_margin [expr {($rising - $falling) * 1e3}] \
            [expr {($fast_rising - $fast_falling) * 1e3}] [expr {$ramp_slow * 1e-3}] [expr {$ramp_fast * 1e-3}] $pole_delay]
        foreach name {small_step large_step} {
            set rows [trim::load $name.txt]
            set extra($name) [list [trim::code $rows $vdd 21e-6] [trim::trials $rows $vdd]]
        }
        set rippled_code [trim::code [trim::load rippled.txt] $vdd 21e-6]
        foreach name {code0 code31} forced_code {0 31} legs [list $code0_legs $code31_legs] {
            set rows [trim::load $name.txt]
            if {[trim::code $rows $vdd $forced_start] != $forced_code} { error "the $name run did not hold code $forced_code" }
            lassign [trips $rows $forced_start $legs $ramp_slow 12 [list ${name}_threshold ${name}_release]] code_falling code_rising
            set forced_hysteresis($name) [expr {$code_rising - $code_falling}]
        }
    }
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "pretrim_mv = %.2f" [expr {$pretrim * 1e3}]]
puts [format "threshold_mv = %.2f" [expr {$falling * 1e3}]]
puts "trim_code = $code"
foreach trial $trial_list {
    lassign $trial residue settled peak
    puts [format "residue_mv = %.3f" [expr {$residue * 1e3}]]
    puts [format "step_mv = %.2f" [expr {$settled * 1e3}]]
    puts [format "step_peak_mv = %.2f" [expr {$peak * 1e3}]]
}
if {$nominal} {
    puts [format "release_mv = %.2f" [expr {$rising * 1e3}]]
    puts [format "hysteresis_mv = %.2f" [expr {($rising - $falling) * 1e3}]]
    puts [format "hysteresis_data_mv = %.2f" [expr {($data_rising - $data_falling) * 1e3}]]
    puts [format "hysteresis_fast_mv = %.2f" [expr {($fast_rising - $fast_falling) * 1e3}]]
    puts [format "pole_delay_ns = %.2f" $pole_delay]
    puts [format "rate_margin_mv = %.2f" $rate_margin]
    puts "trim_code_rippled = $rippled_code"
    puts [format "hysteresis_code0_mv = %.2f" [expr {$forced_hysteresis(code0) * 1e3}]]
    puts [format "hysteresis_code31_mv = %.2f" [expr {$forced_hysteresis(code31) * 1e3}]]
    foreach name {small_step large_step} {
        lassign $extra($name) forced_code forced_trials
        puts "${name}_code = $forced_code"
        foreach trial $forced_trials {
            puts [format "${name}_residue_mv = %.3f" [expr {[lindex $trial 0] * 1e3}]]
        }
    }
}
