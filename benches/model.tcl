#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl    model parameters, model runs and transistor agreement
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts manchester.tcl]
source [file join $root scripts frame_read.tcl]
source [file join $root scripts model_fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model.tcl: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
cd $env(SIGNOFF_DIR)

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set frame_25 [file join $root tests cases frame_1m.inc]

# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

# Writes NAME.sp, runs it and returns the figures it echoed, each of the
# names expected present and a number.
proc run_deck {name body expected} {
    global env
    set handle [open $name.sp w]
    puts $handle "ravask model parameters: $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".end"
    close $handle
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp (see $name.log): $message"
    }
    return [figures_of $name.log $expected]
}

proc figures_of {path expected} {
    set handle [open $path]
    set figures [model_fit::echoed [read $handle]]
    close $handle
    foreach name $expected {
        if {![dict exists $figures $name]} { fail "$path has no figure $name" }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Shared fixture: supply, bias, enable
# ----------------------------------------------------------------------------

# the bias outputs that a deck leaves free are loaded as by their blocks
proc fixture {used} {
    set text {
vsupply    vdd 0 dc {vdd} ac 1
vground    vss 0 0
bbench     vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))
venable    en 0 {vdd}
xbias      vdd vss en ibias ib_pd ib_vm ib_cmp ib_dac ib_bp bias
}
    foreach {output load} {ib_pd 100k ib_vm 100k ib_cmp 100k ib_dac 100k ib_bp 300k} {
        if {$output ni $used} { append text [format "%-10s %s vss %s\n" r$output $output $load] }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Transistor prbs run, started first and read last
# ----------------------------------------------------------------------------

# The prbs bench deck with its fixture inlined, the project's paths filled in
# and the calibration logic compiled afresh in this folder.
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[catch {exec iverilog -g2012 -o ravask_cal [file join $root rtl ravask_cal.sv] 2>@1} message]} {
    fail "iverilog failed on ravask_cal.sv: $message"
}
set prbs [read_text [file join $root benches prbs.sp]]
set chain [read_text [file join $root benches chain.inc]]
set prbs [string map [list {.include $ROOT/benches/chain.inc} $chain] $prbs]
set prbs [string map [list {$ROOT/build/rtl/ravask_cal} [file join [pwd] ravask_cal] {$ROOT} $root \
              {save v(data)} {save v(coil) v(xdut.inp) v(xdut.vm) v(data)} \
              {wrdata data.txt v(data)} "wrdata transistor_data.txt v(data)\nwrdata chain.txt v(coil) v(xdut.inp) v(xdut.vm) v(data)" \
              {$PDK_ROOT} $env(PDK_ROOT)] $prbs]
set handle [open transistor.sp w]
puts $handle "ravask model: transistor prbs run at the same corner"
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts $handle [join [lrange [split $prbs "\n"] 1 end] "\n"]
close $handle
file delete -force transistor.status
exec sh -c {ngspice -b transistor.sp > transistor.log 2>&1; echo $? > transistor.status} &

# ----------------------------------------------------------------------------
# V_m: level and supply sensitivity
# ----------------------------------------------------------------------------

# vm's load in the chain: R_HP string, floor divider and R_ref
set figures [run_deck vm [string map [list @fixture@ [fixture {ib_vm}] @vdd@ $vdd @vdd_high@ [expr {$vdd + 0.05}]] {
@fixture@
xvm        vdd vss en ib_vm vm vm_buffer
rload      vm vss 0.6meg

.control
set num_threads=1
op
let vm_nominal = v(vm)
echo "vm_nominal = $&vm_nominal"
alter vsupply dc = @vdd_high@
op
let vm_high = v(vm)
echo "vm_high = $&vm_high"
alter vsupply dc = @vdd@
ac lin 1 1e6 1e6
let gain = mag(v(vm))
echo "vm_gain_1mhz = $&gain"
.endc
}] {vm_nominal vm_high vm_gain_1mhz}]

# ----------------------------------------------------------------------------
# Divider: tap over coil at the carrier, detector attached
# ----------------------------------------------------------------------------

set figures [dict merge $figures [run_deck divider [string map [list @fixture@ [fixture {ib_pd}]] {
@fixture@
vcoil      coil 0 dc 0 ac 1
xdivider   coil tap vss divider
xdetector  vdd vss ib_pd tap env peak_detector
venv       env 0 1.0

.control
set num_threads=1
ac lin 1 13.56e6 13.56e6
let ratio = mag(v(tap))
echo "divider_ratio = $&ratio"
.endc
}] {divider_ratio}]]

# ----------------------------------------------------------------------------
# Detector: follower current against tap at two env levels, sink current
# ----------------------------------------------------------------------------

# current into env (the follower's less the sink's) as tap is swept
set env_levels {low 0.7 high 1.2}
set sweeps {}
foreach {name level} $env_levels {
    append sweeps "
alter venv dc = $level
dc vtap 0 2.5 0.002
let sink = -i(venv)\[0\]
let current_low = i(venv) + sink - 10e-6
let current_high = i(venv) + sink - 60e-6
let tap_low = -1
let tap_high = -1
meas dc tap_low when current_low=0 rise=1
meas dc tap_high when current_high=0 rise=1
echo \"sink_$name = \$&sink\"
echo \"tap_low_$name = \$&tap_low\"
echo \"tap_high_$name = \$&tap_high\"
"
}
set figures [dict merge $figures [run_deck follower [string map [list @fixture@ [fixture {ib_pd}] @sweeps@ $sweeps] {
@fixture@
vtap       tap 0 0
xdetector  vdd vss ib_pd tap env peak_detector
venv       env 0 0.7

.control
set num_threads=1
@sweeps@
.endc
}] {sink_low tap_low_low tap_high_low sink_high tap_low_high tap_high_high}]]

# ----------------------------------------------------------------------------
# Detector droop with the band-pass attached
# ----------------------------------------------------------------------------

# tap held, then dropped: env first falls at the sink current over its own
# capacitance, then slower as the band-pass's capacitors follow it
set figures [dict merge $figures [run_deck droop [string map [list @fixture@ [fixture {ib_pd ib_bp}] @vm@ [dict get $figures vm_nominal]] {
@fixture@
vtap       tap 0 pwl(0 1.5 3u 1.5 3.001u 0)
xdetector  vdd vss ib_pd tap env peak_detector
vvm        vm 0 @vm@
vclamp     clamp 0 0
xfilter    vdd vss env clamp vm inp ib_bp bandpass

.control
set num_threads=1
save v(env)
tran 0.5n 3.3u 2.5u 0.5n
meas tran env_first find v(env) at=3.002u
meas tran env_start find v(env) at=3.007u
meas tran env_end find v(env) at=3.228u
let droop_local = (env_first - env_start) / 5e-9
let droop_rate = (env_start - env_end) / 221e-9
echo "droop_local = $&droop_local"
echo "droop_rate = $&droop_rate"
.endc
}] {droop_local droop_rate}]]

# ----------------------------------------------------------------------------
# Band-pass: low-pass and high-pass time constants, floor clamp
# ----------------------------------------------------------------------------

# inp over env: magnitude at 20 kHz and 200 kHz for the high-pass and its
# resistive loss, complex at 1, 2 and 5 MHz for the low-pass pair; the
# first low-pass resistor as env's input resistance at 200 MHz
set responses {}
set response_names {floor_ratio}
foreach {name frequency} {low 20e3 mid 200e3} {
    append responses "ac lin 1 $frequency $frequency\nlet gain_$name = mag(v(inp))\necho \"gain_$name = \$&gain_$name\"\n"
    lappend response_names gain_$name
}
append responses "ac lin 1 200e6 200e6\nlet input_resistance = real(v(env) / (-i(venv)))\necho \"input_resistance = \$&input_resistance\"\n"
lappend response_names input_resistance
foreach {name frequency} {1m 1e6 2m 2e6 5m 5e6} {
    append responses "ac lin 1 $frequency $frequency\nlet real_$name = real(v(inp))\nlet imag_$name = imag(v(inp))\n"
    append responses "echo \"real_$name = \$&real_$name\"\necho \"imag_$name = \$&imag_$name\"\n"
    lappend response_names real_$name imag_$name
}
set figures [dict merge $figures [run_deck bandpass [string map [list @fixture@ [fixture {ib_bp}] @vm@ [dict get $figures vm_nominal] @responses@ $responses] {
@fixture@
venv       env 0 dc 1.0 ac 1
vvm        vm 0 @vm@
vclamp     clamp 0 0
xfilter    vdd vss env clamp vm inp ib_bp bandpass

.control
set num_threads=1
op
let floor_ratio = v(xfilter.floor) / v(vm)
echo "floor_ratio = $&floor_ratio"
@responses@
.endc
}] $response_names]]

# inp forced 60 mV below and above the floor and 100 mV above V_m: the
# injector's current and R_HP
set floor_level [expr {[dict get $figures floor_ratio] * [dict get $figures vm_nominal]}]
set figures [dict merge $figures [run_deck floor [string map [list @fixture@ [fixture {ib_bp}] \
        @vm@ [dict get $figures vm_nominal] @below@ [expr {$floor_level - 0.06}] \
        @above@ [expr {$floor_level + 0.06}] @over@ [expr {[dict get $figures vm_nominal] + 0.1}]] {
@fixture@
venv       env 0 1.0
vvm        vm 0 @vm@
vclamp     clamp 0 0
xfilter    vdd vss env clamp vm inp ib_bp bandpass
vinp       inp 0 @below@

.control
set num_threads=1
op
let current_below = i(vinp)
echo "current_below = $&current_below"
alter vinp dc = @above@
op
let current_above = i(vinp)
echo "current_above = $&current_above"
alter vinp dc = @over@
op
let current_over = i(vinp)
echo "current_over = $&current_over"
.endc
}] {current_below current_above current_over}]]

# ----------------------------------------------------------------------------
# Comparator: thresholds at every code, supply sensitivity
# ----------------------------------------------------------------------------

# Thresholds come from transients, because a DC sweep of the Schmitt trigger
# loses its state at every point in the simulator's HSPICE mode. Near each
# trip point inp is ramped at 5 mV/us, the trim bench's rate.
set slicer_fixture [string map [list @fixture@ [fixture {ib_cmp ib_dac}] @vm@ [dict get $figures vm_nominal]] {
@fixture@
vvm        vm 0 @vm@
vreference vref 0 {vref}
vsettle    settle 0 0
vhold      hold 0 0
vinject    inject 0 0
vt0        trim0 0 @trim0@
vt1        trim1 0 @trim1@
vt2        trim2 0 @trim2@
vt3        trim3 0 @trim3@
vt4        trim4 0 @trim4@
xslicer    vdd vss ib_cmp inp vm vref settle hold inject itrim data en comparator
xtrim      vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim trim_dac
xload      data vss vss vdd vdd data_load sky130_fd_sc_hd__inv_1
}]

# pwl text from {time value ...}
proc pwl {points} {
    set text "pwl("
    foreach {time value} $points { append text [format " %.9g %.6g" $time $value] }
    return "$text )"
}

# Each segment runs one code and a list of inp points relative to its start.
# Returns the fixture with the trim sources stepped per segment, the inp
# points, and the segment start times.
proc segments {fixture vdd codes length inp_points} {
    set starts {}
    set bits {}
    set inp {}
    set index 0
    foreach code $codes points $inp_points {
        set start [expr {$index * $length}]
        lappend starts $start
        foreach bit {0 1 2 3 4} {
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            lappend trim($bit) [expr {$start + ($index ? 1e-9 : 0)}] $level [expr {$start + $length}] $level
        }
        foreach {time value} $points {
            set at [expr {$start + $time}]
            if {[llength $inp] && $at <= [lindex $inp end-1]} { set at [expr {[lindex $inp end-1] + 1e-9}] }
            lappend inp $at $value
        }
        incr index
    }
    set map {}
    foreach bit {0 1 2 3 4} { lappend map @trim$bit@ [pwl $trim($bit)] }
    return [list [string map $map $fixture] $inp $starts]
}

# Crossings are looked for from the start of each ramp, because the code
# change at a segment's start can kick the decision for a moment.
proc trip_measures {starts names vdd falling_from rising_from} {
    set lines {}
    foreach start $starts name $names {
        lassign $name falling rising
        append lines "
meas tran t_$falling when v(xslicer.decision)=[expr {$vdd / 2}] fall=1 td=[expr {$start + $falling_from}]
meas tran $falling find difference at=t_$falling
echo \"$falling = \$&$falling\"
meas tran t_$rising when v(xslicer.decision)=[expr {$vdd / 2}] rise=1 td=[expr {$start + $rising_from}]
meas tran $rising find difference at=t_$rising
echo \"$rising = \$&$rising\"
"
    }
    return $lines
}

# runs a deck of segments and reads both trip points of each
proc ramp_deck {name deck inp stop starts names falling_from rising_from} {
    global cells vdd
    return [run_deck $name "$deck
vinp       inp vm [pwl $inp]
.include $cells

.control
set num_threads=1
save v(xslicer.decision) v(inp) v(vm)
tran 2n $stop 0 20n
let difference = v(inp) - v(vm)
[trip_measures $starts $names $vdd $falling_from $rising_from]
.endc
" [concat {*}$names]]
}

# first pass at codes 0, 16 and 31: wide ramps at 20 mV/us
set anchors {0 16 31}
set wide {0 -0.02 1e-6 -0.02 10e-6 -0.2 19e-6 -0.02 20e-6 -0.02}
lassign [segments $slicer_fixture $vdd $anchors 20e-6 [list $wide $wide $wide]] deck inp starts
set names {}
foreach code $anchors { lappend names [list coarse_falling_$code coarse_rising_$code] }
set figures [dict merge $figures [ramp_deck anchors $deck $inp [expr {[llength $anchors] * 20e-6}] \
    $starts $names 1e-6 10e-6]]

# Second pass at every code: 14 mV windows about the first pass's estimate,
# reaching further where a slow comparator trips late on a fast ramp. The
# last segment repeats code 16 at vdd + 50 mV.
proc estimate {figures kind code} {
    if {$code > 16} { lassign {16 31} low high } else { lassign {0 16} low high }
    set a [dict get $figures coarse_${kind}_$low]
    set b [dict get $figures coarse_${kind}_$high]
    return [expr {$a + ($b - $a) * double($code - $low) / ($high - $low)}]
}

set codes {}
set points {}
set names {}
for {set code 0} {$code < 33} {incr code} {
    set falling [estimate $figures falling [expr {$code == 32 ? 16 : $code}]]
    set rising [estimate $figures rising [expr {$code == 32 ? 16 : $code}]]
    lappend codes [expr {$code == 32 ? 16 : $code}]
    lappend points [list 0 -0.02 1e-6 -0.02 1.1e-6 [expr {$falling + 0.010}] 1.3e-6 [expr {$falling + 0.010}] \
        4.1e-6 [expr {$falling - 0.004}] 4.2e-6 [expr {$rising - 0.010}] 4.4e-6 [expr {$rising - 0.010}] \
        7.2e-6 [expr {$rising + 0.004}] 7.3e-6 -0.02 7.5e-6 -0.02]
    lappend names [expr {$code == 32 ? {falling_supply rising_supply} : [list falling_$code rising_$code]}]
}
lassign [segments $slicer_fixture $vdd $codes 7.5e-6 $points] deck inp starts
set supply_start [lindex $starts end]
set deck [string map [list "vsupply    vdd 0 dc {vdd} ac 1" \
    "vsupply    vdd 0 [pwl [list 0 $vdd [expr {$supply_start - 0.5e-6}] $vdd $supply_start [expr {$vdd + 0.05}]]]"] $deck]
set figures [dict merge $figures [ramp_deck thresholds $deck $inp [expr {[llength $codes] * 7.5e-6}] \
    $starts $names 1.1e-6 4.2e-6]]

# ----------------------------------------------------------------------------
# Comparator: inject step, edge delays, reference time constant
# ----------------------------------------------------------------------------

# the code whose falling threshold lies nearest V_m - 100 mV
set delay_code 0
for {set code 0} {$code < 32} {incr code} {
    if {abs([dict get $figures falling_$code] + 0.1) < abs([dict get $figures falling_$delay_code] + 0.1)} {
        set delay_code $code
    }
}

# held is stepped by inject between settles, then inp is ramped through both
# thresholds at about the chain's slope, then vm steps by 20 mV and inm
# follows through R_ref C_ref for 1 us
set slope 1.5e6
set ramp [expr {0.4 / $slope}]
set vm_level [dict get $figures vm_nominal]
set delay_fixture [string map [list \
    "vvm        vm 0 $vm_level"     "vvm        vm 0 pwl(0 $vm_level 8u $vm_level 8.001u [expr {$vm_level + 0.02}])" \
    "vsettle    settle 0 0"         "vsettle    settle 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)" \
    "vhold      hold 0 0"           "vhold      hold 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)" \
    "vinject    inject 0 0"         "vinject    inject 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.5u {vdd} 3.501u 0)" \
    @trim0@ [expr {($delay_code & 1) ? $vdd : 0}] @trim1@ [expr {($delay_code & 2) ? $vdd : 0}] \
    @trim2@ [expr {($delay_code & 4) ? $vdd : 0}] @trim3@ [expr {($delay_code & 8) ? $vdd : 0}] \
    @trim4@ [expr {($delay_code & 16) ? $vdd : 0}]] $slicer_fixture]
set figures [dict merge $figures [run_deck delays "$delay_fixture
vinp       inp vm pwl(0 0.2 5u 0.2 [expr {5e-6 + $ramp}] -0.2 6.5u -0.2 [expr {6.5e-6 + $ramp}] 0.2)
.include $cells

.control
set num_threads=1
save v(data) v(inp) v(vm) v(xslicer.inm) v(xslicer.held)
tran 1n 9.2u 0 2n
let difference = v(inp) - v(xslicer.inm)
let held = v(xslicer.held) - v(vm)
meas tran held_before find held at=2.25u
meas tran held_after find held at=3.2u
let inject_step = held_before - held_after
echo \"inject_step = \$&inject_step\"
meas tran cross_fall when difference=[dict get $figures falling_$delay_code] fall=1 td=4.5u
meas tran data_fall when v(data)=[expr {$vdd / 2}] fall=1 td=4.5u
meas tran cross_rise when difference=[dict get $figures rising_$delay_code] rise=1 td=6u
meas tran data_rise when v(data)=[expr {$vdd / 2}] rise=1 td=6u
let fall_delay = data_fall - cross_fall
let rise_delay = data_rise - cross_rise
echo \"fall_delay = \$&fall_delay\"
echo \"rise_delay = \$&rise_delay\"
meas tran inm_before find v(xslicer.inm) at=7.99u
meas tran inm_after find v(xslicer.inm) at=9.001u
echo \"inm_rise = \$&inm_after\"
echo \"inm_start = \$&inm_before\"
.endc
" {inject_step fall_delay rise_delay inm_rise inm_start}]]

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_VREF SIGNOFF_IBIAS} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} { fail "$name is not set to a number" }
}
if {[catch {
    set parameters [model_fit::parameters $figures $vdd $env(SIGNOFF_VREF) $env(SIGNOFF_IBIAS)]
    model_fit::write parameters.txt $parameters "written by benches/model.tcl from its block benches at [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {one corner}}]"
} message]} {
    fail "parameters: $message"
}

# ----------------------------------------------------------------------------
# Model runs: the prbs frame and the same frame at 15% depth
# ----------------------------------------------------------------------------

set frame_15 [file join [pwd] frame_15.inc]
if {[catch {
    exec tclsh [file join $root scripts frame.tcl] -depth 0.15 $frame_15 2>@1
    exec iverilog -g2012 -o model_tb [file join $root benches model_tb.sv] \
        [file join $root model ravask_model.sv] [file join $root rtl ravask_cal.sv] 2>@1
} message]} {
    fail "model build: $message"
}
foreach {name frame} [list model_25 $frame_25 model_15 $frame_15] {
    if {[catch {exec vvp -n model_tb +params=parameters.txt +frame=$frame +data=$name.txt \
                     +stop_us=67 +vdd=$vdd +vref=$env(SIGNOFF_VREF) +ibias=$env(SIGNOFF_IBIAS) > $name.log 2>@1} message]} {
        fail "model run $name failed (see $name.log): $message"
    }
    set model_log($name) [figures_of $name.log {trim_code valid_at_ns}]
}

# ----------------------------------------------------------------------------
# Transistor run, waited for
# ----------------------------------------------------------------------------

while {![file exists transistor.status] || [string trim [read_text transistor.status]] eq ""} {
    after 2000
}
if {[string trim [read_text transistor.status]] ne "0"} { fail "ngspice failed on transistor.sp (see transistor.log)" }
set transistor_log [figures_of transistor.log {trim_code valid_us}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    set threshold [frame_threshold]
    set frame [frame_read $frame_25]
    set frame_low [frame_read $frame_15]
    set measured(transistor) [manchester::measure [manchester::read_columns transistor_data.txt 2] $threshold \
        [dict get $frame bits] [dict get $frame start] [dict get $frame chip]]
    set measured(model_25) [manchester::measure [manchester::read_columns model_25.txt 2] $threshold \
        [dict get $frame bits] [dict get $frame start] [dict get $frame chip]]
    set measured(model_15) [manchester::measure [manchester::read_columns model_15.txt 2] $threshold \
        [dict get $frame_low bits] [dict get $frame_low start] [dict get $frame_low chip]]
    lassign [model_fit::agreement [dict get $measured(model_25) width_errors] \
                 [dict get $measured(transistor) width_errors]] gap pulse_difference
} message]} {
    fail "measure: $message"
}

# figures to stdout and to summary.txt, which the datasheet plots read
set summary [open summary.txt w]
proc figure {line} {
    global summary
    puts $line
    puts $summary $line
}

set code [dict get $model_log(model_25) trim_code]
lassign [manchester::range [dict get $measured(model_25) width_errors]] model_least model_greatest
lassign [manchester::range [dict get $measured(transistor) width_errors]] transistor_least transistor_greatest
figure [format "chip_width_gap_ns = %.2f" [expr {$gap * 1e9}]]
figure [format "pulse_difference_ns = %.2f" [expr {$pulse_difference * 1e9}]]
figure "bit_errors_15pct = [dict get $measured(model_15) bit_errors]"
figure "bit_errors = [dict get $measured(model_25) bit_errors]"
figure [format "chip_width_error_ns = %.2f" [expr {$model_least * 1e9}]]
figure [format "chip_width_error_ns = %.2f" [expr {$model_greatest * 1e9}]]
lassign [manchester::range [dict get $measured(model_15) width_errors]] low_least low_greatest
figure [format "chip_width_error_15pct_ns = %.2f" [expr {$low_least * 1e9}]]
figure [format "chip_width_error_15pct_ns = %.2f" [expr {$low_greatest * 1e9}]]
figure [format "transistor_chip_width_error_ns = %.2f" [expr {$transistor_least * 1e9}]]
figure [format "transistor_chip_width_error_ns = %.2f" [expr {$transistor_greatest * 1e9}]]
figure "transistor_bit_errors = [dict get $measured(transistor) bit_errors]"
figure "trim_code = $code"
figure "transistor_trim_code = [dict get $transistor_log trim_code]"
figure [format "threshold_mv = %.2f" [expr {[dict get $parameters threshold_falling_$code] * 1e3}]]
figure [format "droop_mv_per_ns = %.3f" [expr {[model_fit::droop $parameters] * 1e-6}]]
figure [format "droop_block_mv_per_ns = %.3f" [expr {[dict get $figures droop_rate] * 1e-6}]]
figure [format "valid_us = %.2f" [expr {([dict get $model_log(model_25) valid_at_ns] - 1000.5) * 1e-3}]]
close $summary
