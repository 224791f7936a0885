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
# Ramp plan (s, V)
# ----------------------------------------------------------------------------

# inp is ramped from V_m down to -160 mV and back to V_m, at the slow rate
# below -40 mV, so both trip points are crossed slowly
set ramp_slow   5e3
set ramp_fast   50e3
set ramp_top    -0.040
set ramp_bottom -0.160
set ramp_start  24e-6

# code 0 trips below -160 mV at fast_hot
set code0_bottom -0.260

proc ramp_stop {start rate bottom} {
    global ramp_top
    return [expr {$start + 2e-6 + ($ramp_top - 2 * $bottom) / $rate + 1e-6}]
}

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

# The input pole's delay is inpf's lag behind inp 0.3 us into the falling
# ramp, well above the falling threshold.
proc pole_lag {ramp_start ramp_rate stop} {
    set at [expr {$ramp_start + 2.3e-6}]
    if {$stop <= $at} { return "" }
    return [subst -nocommands {meas tran lag_inp find v(inp) at=$at
meas tran lag_inpf find v(xslicer.inpf) at=$at
let pole_delay_ns = (lag_inpf - lag_inp) / $ramp_rate * 1e9
echo "pole_delay_ns = \$&pole_delay_ns"}]
}

# Every run is its own ngspice process from the same deck text, because the
# Icarus model inside d_cosim does not restart on an ngspice reset. Only
# parameter values differ, so each process draws the same mismatch.
proc write_deck {path code ramp_start ramp_rate vref_scale ripple ramp_bottom stop} {
    global env root ramp_top columns
    set calibrate [expr {$code < 0}]
    set deck [open $path w]
    puts $deck "ravask trim: start-up search and comparator thresholds"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $deck "
.param calibrate=$calibrate ramp_start=$ramp_start ramp_rate=$ramp_rate vref_scale=$vref_scale
.param ripple=$ripple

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
vclock     clock_source 0 pulse(0 {vdd} 0.2u 1n 1n 146.5n 295n)
rclock     clock_source clock 1k
venable    enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable    enable_source en 1k
vcal       cal_source 0 pwl(0 0 1u 0 1.001u {vdd * calibrate})
rcal       cal_source cal_en 1k

* inp through a source resistance, ramped about V_m
vramp      ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start + 2u} $ramp_top
+                 {ramp_start + 2u + [expr {-($ramp_bottom - $ramp_top)}] / ramp_rate} $ramp_bottom
+                 {ramp_start + 2u + [expr {-($ramp_bottom - $ramp_top) - $ramp_bottom}] / ramp_rate} 0)
binp       inp_source 0 v = v(vm) + v(ramp)
rinp       inp_source inp 10k
* inp's load in the chain, C_HP in series with the last low-pass capacitor
cinp       inp 0 0.45p

* calibration logic; with calibrate at 0 the bench forces the code with
* settle, hold and inject low
* One threshold: a level between in_low and in_high reads as unknown, and
* Icarus takes 0 to X and X to 1 as two rising clock edges.
.model bridge_in  adc_bridge in_low=0.9 in_high=0.9
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model gate_and d_and rise_delay=0.1n fall_delay=0.1n
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/ravask_cal\"\]
abridge_in  \[clock cal_en data cal_en\] \[clock_d cal_en_d data_d mode_d\] bridge_in
acal        \[clock_d cal_en_d data_d\]
+           \[settle_raw clamp_d hold_raw inject_raw valid_d trim4_raw trim3_raw trim2_raw trim1_raw trim0_raw\] logic
.model gate_or d_or rise_delay=0.1n fall_delay=0.1n
.model gate_not d_inverter rise_delay=0.1n fall_delay=0.1n
anot        mode_d forced_d gate_not
asettle     \[settle_raw mode_d\] settle_d gate_and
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
[pole_lag $ramp_start $ramp_rate $stop]
.endc
.end"
close $deck
}

set columns {v(data) v(inp) v(vm) v(xslicer.held) v(inject) v(valid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xslicer.decision) v(xslicer.inm)}

# name, code (-1 calibrates), ramp rate, vref scale, ripple, ramp bottom and
# stop time, a run that ends before the ramp reading only its code
set runs [list \
    calibrated -1 $ramp_slow 1    0    $ramp_bottom  ramp \
    forced     16 $ramp_slow 1    0    $ramp_bottom  ramp]
if {$nominal} {
    lappend runs \
        fast       -1 $ramp_fast 1    0    $ramp_bottom  ramp \
        small_step -1 $ramp_slow 0.85 0    $ramp_bottom  22e-6 \
        large_step -1 $ramp_slow 1.3  0    $ramp_bottom  22e-6 \
        rippled    -1 $ramp_slow 1    0.05 $ramp_bottom  22e-6 \
        code0       0 $ramp_slow 1    0    $code0_bottom ramp \
        code31     31 $ramp_slow 1    0    $ramp_bottom  ramp
}

foreach {name code rate scale ripple bottom stop} $runs {
    if {$stop eq "ramp"} { set stop [ramp_stop $ramp_start $rate $bottom] }
    write_deck $name.sp $code $ramp_start $rate $scale $ripple $bottom $stop
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        puts stderr "trim.tcl: ngspice failed on $name.sp: $message (see $name.log)"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

if {[catch {
    set calibrated [trim::load calibrated.txt]
    set forced [trim::load forced.txt]

    set valid_at [trim::valid_time $calibrated $vdd]
    if {$valid_at >= $ramp_start} { error "valid rose after the ramp started" }
    set code [trim::code $calibrated $vdd $ramp_start]
    set trial_list [trim::trials $calibrated $vdd]
    # Trip points are read at the undelayed decision, because feedback
    # switching can kick inp through the hold switch before data rises.
    lassign [threshold::trip_points [trim::ramp_rows $calibrated $ramp_start 12] [expr {$vdd / 2}]] falling rising
    lassign [threshold::trip_points [trim::ramp_rows $calibrated $ramp_start] [expr {$vdd / 2}]] data_falling data_rising
    lassign [threshold::trip_points [trim::ramp_rows $forced $ramp_start 12] [expr {$vdd / 2}]] pretrim
    if {[trim::code $forced $vdd $ramp_start] != 16} { error "the forced run did not hold code 16" }

    if {$nominal} {
        set fast [trim::load fast.txt]
        lassign [threshold::trip_points [trim::ramp_rows $fast $ramp_start 12] [expr {$vdd / 2}]] fast_falling fast_rising
        set pole_delay [trim::log_figure fast.log pole_delay_ns]
        set rate_margin [trim::rate_margin [expr {($rising - $falling) * 1e3}] \
            [expr {($fast_rising - $fast_falling) * 1e3}] [expr {$ramp_slow * 1e-3}] [expr {$ramp_fast * 1e-3}] $pole_delay]
        foreach name {small_step large_step} {
            set rows [trim::load $name.txt]
            set extra($name) [list [trim::code $rows $vdd 21e-6] [trim::trials $rows $vdd]]
        }
        set rippled_code [trim::code [trim::load rippled.txt] $vdd 21e-6]
        foreach name {code0 code31} forced_code {0 31} {
            set rows [trim::load $name.txt]
            if {[trim::code $rows $vdd $ramp_start] != $forced_code} { error "the $name run did not hold code $forced_code" }
            lassign [threshold::trip_points [trim::ramp_rows $rows $ramp_start 12] [expr {$vdd / 2}]] code_falling code_rising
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
puts [format "release_mv = %.2f" [expr {$rising * 1e3}]]
puts [format "hysteresis_mv = %.2f" [expr {($rising - $falling) * 1e3}]]
puts [format "hysteresis_data_mv = %.2f" [expr {($data_rising - $data_falling) * 1e3}]]
puts "trim_code = $code"
foreach trial $trial_list {
    lassign $trial residue settled peak
    puts [format "residue_mv = %.3f" [expr {$residue * 1e3}]]
    puts [format "step_mv = %.2f" [expr {$settled * 1e3}]]
    puts [format "step_peak_mv = %.2f" [expr {$peak * 1e3}]]
}
if {$nominal} {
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
