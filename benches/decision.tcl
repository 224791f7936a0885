#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# decision.tcl    comparator decision time and its input pole
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts netlist_words.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "decision.tcl: $name is not set"
        exit 2
    }
}
cd $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Netlist copy without the pole
# ----------------------------------------------------------------------------

# The pole's resistor runs from inp to inpf, maybe in several bars. Every
# resistor on the resistor-only path between the two nets becomes 1 Ohm, so
# the step reaches the input gate through the bench's own source alone.
proc short_pole {text} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set inside 0
    set resistors {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "comparator"}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            lassign [device_terminals $words] nodes model
            if {[string match -nocase *res_high_po* $model]} {
                lappend resistors [list $index [lindex $nodes 0] [lindex $nodes 1]]
            }
        }
        incr index
    }

    # breadth-first from inp over resistors, never through a port but inpf
    set ports {vdd vss ib_cmp vm vref settle hold inject itrim data en}
    set reached(inp) {}
    set queue [list inp]
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {$net eq "inpf"} break
        foreach resistor $resistors {
            lassign $resistor line_index a b
            foreach {from to} [list $a $b $b $a] {
                if {$from eq $net && ![info exists reached($to)] && $to ni $ports} {
                    set reached($to) [concat $reached($net) $line_index]
                    lappend queue $to
                }
            }
        }
    }
    if {![info exists reached(inpf)]} { error "no resistor path from inp to inpf in the comparator" }

    foreach line_index $reached(inpf) {
        set words [regexp -all -inline {\S+} [lindex $lines $line_index]]
        lassign [device_terminals $words] nodes
        lset lines $line_index "rpole_short_$line_index [lindex $nodes 0] [lindex $nodes 1] 1"
    }
    return [join $lines \n]
}

if {[catch {
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    set handle [open no_pole.spice w]
    puts $handle [short_pole $text]
    close $handle
} message]} {
    puts stderr "decision.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Thresholds first, from ramps at 1 mV/us near the expected trip points,
# then 5 mV steps past each from 20 mV on its other side. The pole's delay
# is the lag of inpf behind a 50 mV/us ramp, read on the netlist as drawn.
proc write_deck {path netlist stimulus control} {
    global env root
    set deck [open $path w]
    puts $deck "ravask decision: comparator decision time at a small overdrive"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $netlist"
    puts $deck ".param code=16 vmid=0.9 vreference=1.2"
    puts $deck ".include $root/benches/slicer.inc"
    puts $deck "
vsettle    settle_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rsettle    settle_src settle 1k
vhold      hold_src 0 0
rhold      hold_src hold 1k
vinject    inject_src 0 0
rinject    inject_src inject 1k
$stimulus
rinp       inp_src inp 10k
cinp       inp 0 0.45p
.options reltol=1e-4
.control
set num_threads=1
$control
.endc
.end"
    close $deck
}

proc run_deck {name} {
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        puts stderr "decision.tcl: ngspice failed on $name.sp: $message (see $name.log)"
        exit 1
    }
    set handle [open $name.log]
    set log [read $handle]
    close $handle
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+(e[-+]?[0-9]+)?)$} [string trim $line] -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc need {values key name} {
    if {![dict exists $values $key]} {
        puts stderr "decision.tcl: $name printed no $key"
        exit 1
    }
    return [dict get $values $key]
}

# ---- thresholds, no pole ----
write_deck thresholds.sp no_pole.spice \
    "vramp      inp_src vm_src pwl(0 0 6u 0 7u -0.07 10u -0.09 50u -0.13 52u -0.09 54u -0.095 79u -0.07 81u -0.05 90u -0.05)" {
save v(inp) v(vm) v(xc.decision) v(vdd)
tran 2n 90u 0 5n
let half = v(vdd)[0] / 2
meas tran t_fall when v(xc.decision)=$&half fall=1
meas tran t_rise when v(xc.decision)=$&half rise=1
meas tran inp_fall find v(inp) at=t_fall
meas tran vm_fall find v(vm) at=t_fall
meas tran inp_rise find v(inp) at=t_rise
meas tran vm_rise find v(vm) at=t_rise
let falling_mv = 1000 * (inp_fall - vm_fall)
let rising_mv = 1000 * (inp_rise - vm_rise)
echo "falling_mv = $&falling_mv"
echo "rising_mv = $&rising_mv"}
set values [run_deck thresholds]
set falling [expr {[need $values falling_mv thresholds] / 1000.0}]
set rising  [expr {[need $values rising_mv thresholds] / 1000.0}]
if {$rising <= $falling} {
    puts stderr "decision.tcl: release $rising V not above the falling threshold $falling V"
    exit 1
}

# ---- 5 mV steps, no pole ----
set overdrive 0.005
set approach  0.020
set step_fall 10e-6
set step_rise 17e-6
set points [list 0 0 6u 0 7u [expr {$falling + $approach}] \
    $step_fall [expr {$falling + $approach}] [expr {$step_fall + 1e-9}] [expr {$falling - $overdrive}] \
    13u [expr {$falling - $overdrive}] 14u [expr {$rising - $approach}] \
    $step_rise [expr {$rising - $approach}] [expr {$step_rise + 1e-9}] [expr {$rising + $overdrive}] \
    20u [expr {$rising + $overdrive}]]
write_deck steps.sp no_pole.spice "vramp      inp_src vm_src pwl($points)" [subst -nocommands {
save v(xc.decision) v(vdd)
tran 1n 20u 0 1n
let half = v(vdd)[0] / 2
meas tran t_fall when v(xc.decision)=\$&half fall=1 td=$step_fall
meas tran t_rise when v(xc.decision)=\$&half rise=1 td=$step_rise
let decision_fall_ns = (t_fall - $step_fall - 1n) * 1e9
let decision_rise_ns = (t_rise - $step_rise - 1n) * 1e9
echo "decision_fall_ns = \$&decision_fall_ns"
echo "decision_rise_ns = \$&decision_rise_ns"}]
set values [run_deck steps]
set fall_ns [need $values decision_fall_ns steps]
set rise_ns [need $values decision_rise_ns steps]

# ---- the pole's lag behind a 50 mV/us ramp, as drawn ----
write_deck pole.sp $env(SIGNOFF_NETLIST) \
    "vramp      inp_src vm_src pwl(0 0 6u 0 8u -0.1 10u 0)" {
save v(inp) v(xc.inpf)
tran 0.5n 10u 0 0.5n
meas tran inp_at find v(inp) at=7.5u
meas tran inpf_at find v(xc.inpf) at=7.5u
let pole_delay_ns = (inpf_at - inp_at) / 50e3 * 1e9
echo "pole_delay_ns = $&pole_delay_ns"}
set values [run_deck pole]
set pole_ns [need $values pole_delay_ns pole]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "falling_mv = %.2f" [expr {$falling * 1e3}]]
puts [format "rising_mv = %.2f" [expr {$rising * 1e3}]]
puts [format "decision_fall_ns = %.1f" $fall_ns]
puts [format "decision_rise_ns = %.1f" $rise_ns]
puts [format "decision_ns = %.1f" [expr {max($fall_ns, $rise_ns)}]]
puts [format "pole_delay_ns = %.2f" $pole_ns]
