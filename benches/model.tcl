#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl    model parameters, model runs and transistor agreement
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts manchester.tcl]
source [file join $root scripts frame_read.tcl]
source [file join $root scripts model_fit.tcl]

# "droop" runs only the decks that the model's droop needs
set mode [expr {[llength $argv] ? [lindex $argv 0] : "full"}]
if {[llength $argv] > 1 || $mode ni {full droop}} {
    puts stderr "usage: model.tcl ?droop?"
    exit 2
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model.tcl: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
cd $env(SIGNOFF_DIR)

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set frame_25 [file join $root tests cases frame_1m.inc]
set frame_15 [file join [pwd] frame_15.inc]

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
    if {[catch {set figures [model_fit::echoed [read $handle]]} message]} {
        close $handle
        fail "$path: $message"
    }
    close $handle
    foreach name $expected {
        if {![dict exists $figures $name]} { fail "$path has no figure $name" }
    }
    return $figures
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# pwl text from {time value ...}
proc pwl {points} {
    set text "pwl("
    foreach {time value} $points { append text [format " %.9g %.6g" $time $value] }
    return "$text )"
}

# ----------------------------------------------------------------------------
# Shared fixtures: supply, bias, enable, and the slicer
# ----------------------------------------------------------------------------

# The bias outputs that a deck leaves free are loaded as by their blocks.
# The supply carries an ac source only where its own gain is read, so that
# it stays out of the other decks' ac responses.
proc fixture {used {supply_ac 0}} {
    set text "
vsupply    vdd 0 dc {vdd} ac $supply_ac"
    append text {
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

# comparator and trim DAC at a code, settle, hold and inject low
proc slicer {code} {
    global vdd
    set text "
vreference vref 0 {vref}
vsettle    settle 0 0
vhold      hold 0 0
vinject    inject 0 0
"
    foreach bit {0 1 2 3 4} {
        append text [format "%-10s trim%d 0 %s\n" vt$bit $bit [expr {(($code >> $bit) & 1) ? $vdd : 0}]]
    }
    append text "xslicer    vdd vss ib_cmp inp vm vref settle hold inject itrim data en comparator
xtrim      vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim trim_dac
"
    return $text
}

# ----------------------------------------------------------------------------
# Transistor prbs runs, started early and read last
# ----------------------------------------------------------------------------

# The prbs bench deck with its fixture inlined, the project's paths filled in,
# the frame replaced and the calibration logic compiled afresh in this folder.
# The run at the prbs frame also writes the chain's nodes for the plots.
proc start_transistors {name frame} {
    global root env frame_25
    set prbs [read_text [file join $root benches prbs.sp]]
    set chain [read_text [file join $root benches chain.inc]]
    set prbs [string map [list {.include $ROOT/benches/chain.inc} $chain \
                  {.include $ROOT/tests/cases/frame_1m.inc} ".include $frame"] $prbs]
    set written "wrdata ${name}_data.txt v(data)"
    if {$frame eq $frame_25} {
        append written "\nwrdata chain.txt v(coil) v(xdut.inp) v(xdut.vm) v(data)"
    }
    set prbs [string map [list {$ROOT/build/rtl/ravask_cal} [file join [pwd] ravask_cal] {$ROOT} $root \
                  {save v(data)} {save v(coil) v(xdut.inp) v(xdut.vm) v(data)} \
                  {wrdata data.txt v(data)} $written {$PDK_ROOT} $env(PDK_ROOT)] $prbs]
    set handle [open $name.sp w]
    puts $handle "ravask model: transistor prbs run at the same corner"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange [split $prbs "\n"] 1 end] "\n"]
    close $handle
    file delete -force $name.status
    exec sh -c "ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status" &
}

proc wait_transistors {name} {
    while {![file exists $name.status] || [string trim [read_text $name.status]] eq ""} {
        after 2000
    }
    if {[string trim [read_text $name.status]] ne "0"} { fail "ngspice failed on $name.sp (see $name.log)" }
    return [figures_of $name.log {trim_code valid_us}]
}

# ----------------------------------------------------------------------------
# V_m: level and supply sensitivity
# ----------------------------------------------------------------------------

# vm's load in the chain: R_HP string, floor divider and R_ref
proc vm_deck {} {
    global vdd
    return [run_deck vm [string map [list @fixture@ [fixture {ib_vm} 1] @vdd@ $vdd @vdd_high@ [expr {$vdd + 0.05}]] {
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
}

# ----------------------------------------------------------------------------
# Divider: tap over coil at the carrier, detector attached
# ----------------------------------------------------------------------------

proc divider_deck {} {
    return [run_deck divider [string map [list @fixture@ [fixture {ib_pd}]] {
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
}] {divider_ratio}]
}

# ----------------------------------------------------------------------------
# Detector at the carrier: mean env at the two levels of 25% depth
# ----------------------------------------------------------------------------

# The coil carries 2 V and then 1.2 V peak, each level long enough for env
# and the band-pass's input to settle, and env is averaged over 14 whole
# carrier periods at the end of each.
proc carrier_deck {vm} {
    set periods [expr {14 / 13.56e6}]
    return [run_deck carrier [string map [list @fixture@ [fixture {ib_pd ib_bp}] @vm@ $vm \
            @high_from@ [expr {4e-6 - $periods}] @low_from@ [expr {8e-6 - $periods}]] {
@fixture@
bcoil      coil 0 v = (time < 4u ? 2.0 : 1.2) * sin(2 * 3.14159265358979 * 13.56e6 * time)
xdivider   coil tap vss divider
xdetector  vdd vss ib_pd tap env peak_detector
vvm        vm 0 @vm@
vclamp     clamp 0 0
xfilter    vdd vss env clamp vm inp ib_bp bandpass

.control
set num_threads=1
save v(env)
tran 0.5n 8u 0 0.5n
meas tran env_carrier_high avg v(env) from=@high_from@ to=4u
meas tran env_carrier_low avg v(env) from=@low_from@ to=8u
echo "env_carrier_high = $&env_carrier_high"
echo "env_carrier_low = $&env_carrier_low"
.endc
}] {env_carrier_high env_carrier_low}]
}

# ----------------------------------------------------------------------------
# Detector: follower current against tap at two env levels, sink current
# ----------------------------------------------------------------------------

# current into env (the follower's less the sink's) as tap is swept
proc follower_deck {} {
    set sweeps {}
    foreach {name level} {low 0.7 high 1.2} {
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
    return [run_deck follower [string map [list @fixture@ [fixture {ib_pd}] @sweeps@ $sweeps] {
@fixture@
vtap       tap 0 0
xdetector  vdd vss ib_pd tap env peak_detector
venv       env 0 0.7

.control
set num_threads=1
@sweeps@
.endc
}] {sink_low tap_low_low tap_high_low sink_high tap_low_high tap_high_high}]
}

# ----------------------------------------------------------------------------
# Detector droop with the band-pass attached
# ----------------------------------------------------------------------------

# tap held, then dropped: env first falls at the sink current over its own
# capacitance, then slower as the band-pass's capacitors follow it
proc droop_deck {vm} {
    return [run_deck droop [string map [list @fixture@ [fixture {ib_pd ib_bp}] @vm@ $vm] {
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
echo "env_start = $&env_start"
echo "droop_local = $&droop_local"
echo "droop_rate = $&droop_rate"
.endc
}] {env_start droop_local droop_rate}]
}

# ----------------------------------------------------------------------------
# Band-pass loaded by the comparator, and the comparator's input pole
# ----------------------------------------------------------------------------

# inp over env: magnitude at 20 kHz and 200 kHz for the high-pass and its
# resistive loss, complex at 1, 2 and 5 MHz for the low-pass pair; the
# first low-pass resistor as env's input resistance at 200 MHz. C_f loads
# inp through R_f, so the comparator hangs on inp as in the chain, and
# inpf over inp at the same frequencies gives the input pole.
proc bandpass_deck {vm} {
    set responses {}
    set names {floor_ratio}
    foreach {name frequency} {low 20e3 mid 200e3} {
        append responses "ac lin 1 $frequency $frequency\nlet gain_$name = mag(v(inp))\necho \"gain_$name = \$&gain_$name\"\n"
        lappend names gain_$name
    }
    append responses "ac lin 1 200e6 200e6\nlet input_resistance = real(v(env) / (-i(venv)))\necho \"input_resistance = \$&input_resistance\"\n"
    lappend names input_resistance
    foreach {name frequency} {1m 1e6 2m 2e6 5m 5e6} {
        append responses "ac lin 1 $frequency $frequency\n"
        foreach {prefix ratio} {"" v(inp) pole_ v(xslicer.inpf)/v(inp)} {
            append responses "let ${prefix}real_$name = real($ratio)\nlet ${prefix}imag_$name = imag($ratio)\n"
            append responses "echo \"${prefix}real_$name = \$&${prefix}real_$name\"\necho \"${prefix}imag_$name = \$&${prefix}imag_$name\"\n"
            lappend names ${prefix}real_$name ${prefix}imag_$name
        }
    }
    return [run_deck bandpass [string map [list @fixture@ [fixture {ib_bp ib_cmp ib_dac}] @slicer@ [slicer 16] \
                                  @vm@ $vm @responses@ $responses] {
@fixture@
venv       env 0 dc 1.0 ac 1
vvm        vm 0 @vm@
vclamp     clamp 0 0
xfilter    vdd vss env clamp vm inp ib_bp bandpass
@slicer@

.control
set num_threads=1
op
let floor_ratio = v(xfilter.floor) / v(vm)
echo "floor_ratio = $&floor_ratio"
@responses@
.endc
}] $names]
}

# inp forced 60 mV below and above the floor and 100 mV above V_m: the
# injector's current and R_HP. Then inp steps from 50 mV above the floor to
# 10, 20 and 40 mV below it, and the floor comparator's turn-on (lift_n
# falling) is timed after each step.
proc floor_deck {vm floor_ratio} {
    global vdd
    set floor_level [expr {$floor_ratio * $vm}]
    set measures {}
    set names {current_below current_above current_over}
    set time 2e-6
    set points [list 0 [expr {$floor_level + 0.05}] $time [expr {$floor_level + 0.05}]]
    foreach depth {10 20 40} {
        lappend points [expr {$time + 1e-8}] [expr {$floor_level - $depth * 1e-3}]
        append measures "meas tran on_$depth when v(xfilter.lift_n)=[expr {$vdd / 2}] fall=1 td=$time
let floor_on_$depth = on_$depth - $time
echo \"floor_on_$depth = \$&floor_on_$depth\"
"
        lappend names floor_on_$depth
        set time [expr {$time + 1.5e-6}]
        lappend points $time [expr {$floor_level - $depth * 1e-3}] [expr {$time + 1e-8}] [expr {$floor_level + 0.05}]
        set time [expr {$time + 1.5e-6}]
        lappend points $time [expr {$floor_level + 0.05}]
    }
    return [run_deck floor [string map [list @fixture@ [fixture {ib_bp}] @vm@ $vm @steps@ [pwl $points] @stop@ $time @measures@ $measures \
            @below@ [expr {$floor_level - 0.06}] @above@ [expr {$floor_level + 0.06}] @over@ [expr {$vm + 0.1}]] {
@fixture@
venv       env 0 1.0
vvm        vm 0 @vm@
vclamp     clamp 0 0
xfilter    vdd vss env clamp vm inp ib_bp bandpass
vinp       inp 0 dc @below@ @steps@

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
tran 1n @stop@ 0 1n
@measures@
.endc
}] $names]
}

# ----------------------------------------------------------------------------
# Comparator: thresholds at every code, supply sensitivity
# ----------------------------------------------------------------------------

# Thresholds come from transients, because a DC sweep of the Schmitt trigger
# loses its state at every point in the simulator's HSPICE mode. Near each
# trip point inp is ramped at 5 mV/us, the trim bench's rate.
proc slicer_fixture {vm} {
    return [string map [list @fixture@ [fixture {ib_cmp ib_dac}] @vm@ $vm] {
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

proc estimate {figures kind code} {
    if {$code > 16} { lassign {16 31} low high } else { lassign {0 16} low high }
    set a [dict get $figures coarse_${kind}_$low]
    set b [dict get $figures coarse_${kind}_$high]
    return [expr {$a + ($b - $a) * double($code - $low) / ($high - $low)}]
}

# First pass at codes 0, 16 and 31: wide ramps at 20 mV/us. Second pass at
# every code: 14 mV windows about the first pass's estimate, reaching
# further where a slow comparator trips late on a fast ramp. The last
# segment repeats code 16 at vdd + 50 mV.
proc threshold_decks {vm} {
    global vdd
    set anchors {0 16 31}
    set wide {0 -0.02 1e-6 -0.02 10e-6 -0.2 19e-6 -0.02 20e-6 -0.02}
    lassign [segments [slicer_fixture $vm] $vdd $anchors 20e-6 [list $wide $wide $wide]] deck inp starts
    set names {}
    foreach code $anchors { lappend names [list coarse_falling_$code coarse_rising_$code] }
    set figures [ramp_deck anchors $deck $inp [expr {[llength $anchors] * 20e-6}] $starts $names 1e-6 10e-6]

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
    lassign [segments [slicer_fixture $vm] $vdd $codes 7.5e-6 $points] deck inp starts
    set supply_start [lindex $starts end]
    set deck [string map [list "vsupply    vdd 0 dc {vdd} ac 0" \
        "vsupply    vdd 0 [pwl [list 0 $vdd [expr {$supply_start - 0.5e-6}] $vdd $supply_start [expr {$vdd + 0.05}]]]"] $deck]
    return [dict merge $figures [ramp_deck thresholds $deck $inp [expr {[llength $codes] * 7.5e-6}] \
        $starts $names 1.1e-6 4.2e-6]]
}

# the code whose falling threshold lies nearest V_m - 100 mV
proc nominal_code {figures} {
    set best 0
    for {set code 0} {$code < 32} {incr code} {
        if {abs([dict get $figures falling_$code] + 0.1) < abs([dict get $figures falling_$best] + 0.1)} {
            set best $code
        }
    }
    return $best
}

proc code_levels {code} {
    global vdd
    set map {}
    foreach bit {0 1 2 3 4} { lappend map @trim$bit@ [expr {(($code >> $bit) & 1) ? $vdd : 0}] }
    return $map
}

# ----------------------------------------------------------------------------
# Comparator: trips behind the pole at three ramp rates
# ----------------------------------------------------------------------------

# inp ramps from 250 mV above the release to 150 mV below the falling
# threshold and back at each rate, and the decision's trip is read on inpf.
# The ramps run on past the trip by more than the pole's lag at 1.5 mV/ns,
# because a ramp that stops short leaves inpf slowing down at the trip and
# reads the decision too fast.
proc rates_deck {figures code} {
    global vdd cells
    set top [expr {[dict get $figures rising_$code] + 0.25}]
    set bottom [expr {[dict get $figures falling_$code] - 0.15}]
    set span [expr {$top - $bottom}]
    set time 0.5e-6
    set points [list 0 $top $time $top]
    set measures {}
    set names {}
    set count 0
    foreach {name rate} $model_fit::trip_rates {
        incr count
        set time [expr {$time + $span / $rate}]
        lappend points $time $bottom
        set time [expr {$time + 0.5e-6}]
        lappend points $time $bottom
        set time [expr {$time + $span / $rate}]
        lappend points $time $top
        set time [expr {$time + 0.5e-6}]
        lappend points $time $top
        foreach direction {fall rise} kind {falling rising} {
            append measures "meas tran t_${kind}_$name when v(xslicer.decision)=[expr {$vdd / 2}] $direction=$count
meas tran trip_${kind}_$name find difference at=t_${kind}_$name
echo \"trip_${kind}_$name = \$&trip_${kind}_$name\"
"
            lappend names trip_${kind}_$name
        }
    }
    return [run_deck rates "[string map [code_levels $code] [slicer_fixture [dict get $figures vm_nominal]]]
vinp       inp vm [pwl $points]
.include $cells

.control
set num_threads=1
save v(xslicer.decision) v(xslicer.inpf) v(xslicer.inm)
tran 0.5n $time 0 0.5n
let difference = v(xslicer.inpf) - v(xslicer.inm)
$measures
.endc
" $names]
}

# ----------------------------------------------------------------------------
# Comparator: inject step, output stage, reference time constant
# ----------------------------------------------------------------------------

# Held is stepped by inject one cycle after settle falls, as in a trial, and
# read against inm where the logic samples comp, four cycles into the step.
# Then inp is ramped through both thresholds at about the chain's slope,
# and vm steps by 20 mV while inm follows through R_ref C_ref for 1 us.
proc delays_deck {figures code} {
    global vdd cells
    set slope 1.5e6
    set ramp [expr {0.4 / $slope}]
    set vm_level [dict get $figures vm_nominal]
    set deck [string map [list \
        "vvm        vm 0 $vm_level"     "vvm        vm 0 pwl(0 $vm_level 8u $vm_level 8.001u [expr {$vm_level + 0.02}])" \
        "vsettle    settle 0 0"         "vsettle    settle 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)" \
        "vhold      hold 0 0"           "vhold      hold 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)" \
        "vinject    inject 0 0"         "vinject    inject 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.5u {vdd} 3.501u 0)"] \
        [string map [code_levels $code] [slicer_fixture $vm_level]]]
    set half [expr {$vdd / 2}]
    return [run_deck delays "$deck
vinp       inp vm pwl(0 0.2 5u 0.2 [expr {5e-6 + $ramp}] -0.2 6.5u -0.2 [expr {6.5e-6 + $ramp}] 0.2)
.include $cells

.control
set num_threads=1
save v(data) v(vm) v(xslicer.inm) v(xslicer.held) v(xslicer.decision) v(xslicer.ramp)
tran 1n 9.2u 0 1n
let trial = v(xslicer.inm) - v(xslicer.held)
meas tran inject_step find trial at=3.45u
echo \"inject_step = \$&inject_step\"
meas tran decision_fall when v(xslicer.decision)=$half fall=1 td=4.5u
meas tran data_fall when v(data)=$half fall=1 td=4.5u
let fall_delay = data_fall - decision_fall
echo \"fall_delay = \$&fall_delay\"
meas tran decision_rise when v(xslicer.decision)=$half rise=1 td=6u
meas tran data_rise when v(data)=$half rise=1 td=6u
let ramp_delay = data_rise - decision_rise
let ramp_early_at = 0.2 * ramp_delay
let ramp_late_at = 0.7 * ramp_delay
let early_time = decision_rise + ramp_early_at
let late_time = decision_rise + ramp_late_at
meas tran ramp_early find v(xslicer.ramp) at=\$&early_time
meas tran ramp_late find v(xslicer.ramp) at=\$&late_time
echo \"ramp_delay = \$&ramp_delay\"
echo \"ramp_early_at = \$&ramp_early_at\"
echo \"ramp_late_at = \$&ramp_late_at\"
echo \"ramp_early = \$&ramp_early\"
echo \"ramp_late = \$&ramp_late\"
meas tran inm_before find v(xslicer.inm) at=7.99u
meas tran inm_after find v(xslicer.inm) at=9.001u
echo \"inm_rise = \$&inm_after\"
echo \"inm_start = \$&inm_before\"
.endc
" {inject_step fall_delay ramp_delay ramp_early_at ramp_late_at ramp_early ramp_late inm_rise inm_start}]
}

# ----------------------------------------------------------------------------
# Droop bench: the detector's decks and the model's droop
# ----------------------------------------------------------------------------

# the band-pass deck gives the ladder's input resistance
if {$mode eq "droop"} {
    set figures [vm_deck]
    set figures [dict merge $figures [follower_deck] [droop_deck [dict get $figures vm_nominal]] \
                     [bandpass_deck [dict get $figures vm_nominal]]]
    if {[catch {
        set droop [model_fit::droop [model_fit::detector_parameters $figures]]
    } message]} {
        fail "parameters: $message"
    }
    puts [format "droop_mv_per_ns = %.3f" [expr {$droop * 1e-6}]]
    puts [format "droop_block_mv_per_ns = %.3f" [expr {[dict get $figures droop_rate] * 1e-6}]]
    exit 0
}

# ----------------------------------------------------------------------------
# Transistor runs and block benches
# ----------------------------------------------------------------------------

if {[catch {
    exec iverilog -g2012 -o ravask_cal [file join $root rtl ravask_cal.sv] 2>@1
    exec tclsh [file join $root scripts frame.tcl] -depth 0.15 $frame_15 2>@1
} message]} {
    fail "build: $message"
}
start_transistors transistor $frame_25

set figures [vm_deck]
set vm [dict get $figures vm_nominal]
set figures [dict merge $figures [divider_deck] [carrier_deck $vm] [follower_deck] [droop_deck $vm] [bandpass_deck $vm]]
set figures [dict merge $figures [floor_deck $vm [dict get $figures floor_ratio]] [threshold_decks $vm]]
set code [nominal_code $figures]
dict set figures rates_code $code
set figures [dict merge $figures [rates_deck $figures $code] [delays_deck $figures $code]]

# At tt the transistors also run the 15% frame. It starts once the block
# decks are done, so that no more than two ngspice runs share the corner.
set depth_run [expr {$corner eq "tt"}]
if {$depth_run} { start_transistors transistor_15 $frame_15 }

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_VREF SIGNOFF_IBIAS} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} { fail "$name is not set to a number" }
}
if {[catch {
    set parameters [model_fit::parameters $figures $vdd $env(SIGNOFF_VREF) $env(SIGNOFF_IBIAS)]
    model_fit::write parameters.txt $parameters "written by benches/model.tcl from its block benches at [expr {$corner ne {} ? $corner : {one corner}}]"
} message]} {
    fail "parameters: $message"
}

# ----------------------------------------------------------------------------
# Model runs: the prbs frame and the same frame at 15% depth
# ----------------------------------------------------------------------------

if {[catch {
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

set transistor_log [wait_transistors transistor]
if {$depth_run} { set transistor_15_log [wait_transistors transistor_15] }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# each run's chip-width errors and bit errors against its frame
proc measured {data frame} {
    set framing [frame_read $frame]
    return [manchester::measure [manchester::read_columns $data 2] [frame_threshold] \
        [dict get $framing bits] [dict get $framing start] [dict get $framing chip]]
}

if {[catch {
    set measured(transistor) [measured transistor_data.txt $frame_25]
    set measured(model_25) [measured model_25.txt $frame_25]
    set measured(model_15) [measured model_15.txt $frame_15]
    lassign [model_fit::agreement [dict get $measured(model_25) width_errors] \
                 [dict get $measured(transistor) width_errors]] gap pulse_difference
    if {$depth_run} {
        set measured(transistor_15) [measured transistor_15_data.txt $frame_15]
        lassign [model_fit::agreement [dict get $measured(model_15) width_errors] \
                     [dict get $measured(transistor_15) width_errors]] gap_15 pulse_difference_15
    }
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

set trim_code [dict get $model_log(model_25) trim_code]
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
if {$depth_run} {
    set errors_15 [dict get $measured(transistor_15) bit_errors]
    figure "transistor_bit_errors_15pct = $errors_15"
    figure "bit_error_difference_15pct = [expr {abs([dict get $measured(model_15) bit_errors] - $errors_15)}]"
    figure [format "pulse_difference_15pct_ns = %.2f" [expr {$pulse_difference_15 * 1e9}]]
}
figure "trim_code = $trim_code"
figure "transistor_trim_code = [dict get $transistor_log trim_code]"
figure [format "threshold_mv = %.2f" [expr {[dict get $parameters threshold_falling_$trim_code] * 1e3}]]
figure [format "droop_mv_per_ns = %.3f" [expr {[model_fit::droop $parameters] * 1e-6}]]
figure [format "droop_block_mv_per_ns = %.3f" [expr {[dict get $figures droop_rate] * 1e-6}]]
figure [format "valid_us = %.2f" [expr {([dict get $model_log(model_25) valid_at_ns] - 1000.5) * 1e-3}]]
close $summary
