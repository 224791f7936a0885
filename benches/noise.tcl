#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl    input-referred noise at the falling threshold
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "noise.tcl: $name is not set"
        exit 2
    }
}
set vdd  $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
source [file join [file dirname [file normalize [info script]]] .. scripts netlist_words.tcl]
cd $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# The calibration steps the held gate 100 mV below V_m and keeps the lowest
# code that trips there.
set target     -0.100
set bracket_low  -0.200
set bracket_high  0.0
set bisections    20

# A 4,096-bit frame lasts about 4 ms, so noise down to 100 Hz is counted as
# noise and slower drift is left to the calibration.
set noise_start 100
set noise_stop  1e9

# Ten points a decade read the total within 0.2% of twenty, and twenty with
# a summary of every device took ngspice minutes instead of seconds.
set noise_points 10

# The detector recharges near the crest only, so its output resistance is
# taken as n kT/q over the 6 uA sink (n = 1.5), the limit of a follower in
# weak inversion. Its thermal noise stands for the follower's shot noise
# and reads high by about 2n.
set detector_sink 6e-6
set detector_n    1.5
set detector_hold 0.8e-12
set detector_res  [expr {$detector_n * 1.380649e-23 * ($temp + 273.15) / 1.602177e-19 / $detector_sink}]

# ----------------------------------------------------------------------------
# Netlist copy with the loop opened
# ----------------------------------------------------------------------------

# The steering pfets join feedback to the mirror (gate decision_n) or to the
# dump (gate decision_b). Above the falling threshold the decision is high,
# so their gates are held at vss and vdd, and the 11 units stay on the inp
# side while the threshold is crossed.
#
# At the trip point the second stage and the decision have a gain of 1e3 to
# 1e4, and their femtofarads of wiring to inpg and inm become picofarads of
# Miller capacitance that narrow itrim to a few kHz. A real crossing slews
# through that region, so the second stage's output (the drain of the pfet
# gated by itrim) is shorted to vss for AC by 1 F. The DC sweeps ignore it.
#
# The pair's lvt nfets are listed by their gates for the noise shares.
proc open_loop {text} {
    global pair
    set lines [split [string map {"\n+" " "} $text] \n]
    set inside 0
    set held(decision_n) 0
    set held(decision_b) 0
    set pair {}
    set second {}
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "comparator"}]
        } elseif {$first eq ".ends" && $inside} {
            lappend out "vsteer_n steer_n vss 0"
            lappend out "vsteer_b steer_b vdd 0"
            if {[llength $second] != 1} { error "found [llength $second] pfets with their gate on itrim, expected 1" }
            lappend out "csecond_ac [lindex $second 0] vss 1"
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            lassign [device_terminals $words] nodes model
            lassign $nodes drain gate source
            set model [string tolower $model]
            if {[llength $nodes] == 4 && [string match *pfet* $model]
                    && "feedback" in [list $drain $source]
                    && $gate in {decision_n decision_b}} {
                incr held($gate)
                set words [lreplace $words 2 2 [string map {decision_ steer_} $gate]]
                set line [join $words " "]
            }
            if {[llength $nodes] == 4 && [string match *pfet* $model] && $gate eq "itrim"} {
                lappend second [expr {$drain eq "vdd" ? $source : $drain}]
            }
            if {[llength $nodes] == 4 && [string match *nfet_01v8_lvt* $model] && $gate in {inpg inm}} {
                lappend pair $first
            }
        }
        lappend out $line
    }
    foreach gate {decision_n decision_b} {
        if {$held($gate) != 1} { error "found $held($gate) steering pfets with their gate on $gate, expected 1" }
    }
    if {[llength $pair] != 13} { error "found [llength $pair] pair units on inpg and inm, expected 11 and 2" }
    return [join $out \n]
}

if {[catch {
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    set handle [open open_loop.spice w]
    puts $handle [open_loop $text]
    close $handle
} message]} {
    puts stderr "noise.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# vtrip sits between the band-pass output and the comparator's inp. It
# holds inp at the trip point, because C_HP keeps the band-pass output at
# V_m, and it is the input to which the noise is referred.
set handle [open noise.sp w]
puts $handle "ravask noise: slicer noise at the falling threshold, loop open
.include $env(SIGNOFF_HEADER)
.include open_loop.spice
* KLU breaks .noise, so Sparse 1.3 is used
.options sparse

* supplies, reference, bias
vsupply    vdd 0 {vdd}
vground    vss 0 0
ibench     vdd ibias {ibias}
vreference vref 0 {vref}
venable    en 0 {vdd}
vsettle    settle 0 0
vhold      hold 0 0
vinject    inject 0 0
vclamp     clamp 0 0
* ib_pd would feed the detector's sink diode
vdetector_bias ib_pd 0 0.7

* detector output, level and source impedance
vdetector  env_source 0 0.9
rdetector  env_source env [format %.1f $detector_res]
cdetector  env 0 $detector_hold

* trim code, set by the control block
vtrim0     trim0 0 0
vtrim1     trim1 0 0
vtrim2     trim2 0 0
vtrim3     trim3 0 0
vtrim4     trim4 0 0

* signal path and slicer
xfilter    vdd vss env clamp vm inp_filter ib_bp bandpass
xvm        vdd vss en ib_vm vm vm_buffer
vtrip      inp inp_filter dc $target ac 1
xslicer    vdd vss ib_cmp inp vm vref settle hold inject itrim data en comparator
xtrim      vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim trim_dac
xbias      vdd vss en ibias ib_pd ib_vm ib_cmp ib_dac ib_bp bias
cdata      data 0 20f

.control
set num_threads=1
set half = [expr {$vdd / 2}]

* ---- trim search, as the calibration does it ----
* A trial keeps its bit unless the comparator trips. The search ends on the
* highest code that holds and adds one, or tries code 0 on its own when
* every trial tripped.
set code = 0
foreach weight 16 8 4 2 1
  let trial = \$code + \$weight
  let bits = trial
  foreach bit 0 1 2 3 4
    let level = $vdd * (bits - 2 * floor(bits / 2))
    alter vtrim\$bit dc = \$&level
    let bits = floor(bits / 2)
  end
  op
  if v(xslicer.decision) > \$half
    let code = trial
    set code = \"\$&code\"
  end
end
if \$code = 0
  foreach bit 0 1 2 3 4
    alter vtrim\$bit dc = 0
  end
  op
  if v(xslicer.decision) > \$half
    set code = 1
  end
else
  let code = min(\$code + 1, 31)
  set code = \"\$&code\"
end
let bits = \$code
foreach bit 0 1 2 3 4
  let level = $vdd * (bits - 2 * floor(bits / 2))
  alter vtrim\$bit dc = \$&level
  let bits = floor(bits / 2)
end
echo \"trim_code = \$code\"

* ---- trip point by bisection ----
* The decision is low at the bracket's foot and high at its top; each step
* halves the bracket with one operating point. Shell variables carry the
* bracket, because every op starts a plot that hides the last one's vectors.
set under = $bracket_low
set over = $bracket_high
alter vtrip dc = \$under
op
let foot = v(xslicer.decision)
echo \"bracket_foot_v = \$&foot\"
alter vtrip dc = \$over
op
let top = v(xslicer.decision)
echo \"bracket_top_v = \$&top\"
repeat $bisections
  let middle = (\$under + \$over) / 2
  set middle = \"\$&middle\"
  alter vtrip dc = \$middle
  op
  if v(xslicer.decision) > \$half
    set over = \"\$middle\"
  else
    set under = \"\$middle\"
  end
end
let trip = (\$under + \$over) / 2
let trip_mv = trip * 1000
echo \"trip_mv = \$&trip_mv\"

* ---- gain and noise at itrim ----
alter vtrip dc = \$&trip
op
let itrim_trip = v(itrim)
echo \"itrim_v = \$&itrim_trip\"
ac lin 1 $noise_start $noise_start
let gain = abs(v(itrim))
echo \"gain = \$&gain\"
noise v(itrim) vtrip dec $noise_points $noise_start $noise_stop 1
print all
.endc
.end"
close $handle

if {[catch {exec ngspice -b noise.sp >& noise.log} message]} {
    puts stderr "noise.tcl: ngspice failed on noise.sp: $message (see noise.log)"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set handle [open noise.log]
set log [read $handle]
close $handle

set figures {}
set entries {}
foreach line [split $log \n] {
    set line [string trim $line]
    if {[regexp {^Error} $line] || [regexp {^meas.*failed} $line]} {
        puts stderr "noise.tcl: ngspice reported \"$line\" (see noise.log)"
        exit 1
    }
    if {[regexp {^onoise_total[._](\S+) = (\S+)$} $line -> device value]} {
        dict set entries [string tolower $device] $value
    } elseif {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
        dict set figures $key $value
    }
}
foreach key {trim_code bracket_foot_v bracket_top_v trip_mv itrim_v gain onoise_total} {
    if {![dict exists $figures $key]} {
        puts stderr "noise.tcl: noise.log has no $key"
        exit 1
    }
}
if {[dict get $figures bracket_foot_v] >= $vdd / 2 || [dict get $figures bracket_top_v] <= $vdd / 2} {
    puts stderr "noise.tcl: the decision does not change across the bracket ($bracket_low to $bracket_high V)"
    exit 1
}
set gain [dict get $figures gain]
if {$gain <= 1} {
    puts stderr "noise.tcl: gain to itrim is only $gain at the trip point"
    exit 1
}

# Every noise source gets its own entry (onoise_total.m.xslicer.x19.msky130_...
# with .id and .1overf beneath it, onoise_total_r.xfilter.x0.x0.rbody with
# _thermal beneath it). An entry is a device when no shorter entry is its
# prefix.
proc parent {name entries} {
    set cuts [regexp -all -indices -inline {[._]} $name]
    foreach cut $cuts {
        if {[dict exists $entries [string range $name 0 [expr {[lindex $cut 0] - 1}]]]} { return 1 }
    }
    return 0
}

set groups {detector bandpass bandpass_poly vm pair comparator comparator_poly trim bias}
foreach group $groups { set power($group) 0.0 }
set summed 0.0
foreach {device value} $entries {
    if {[parent $device $entries]} continue
    if {![regexp {^[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
        puts stderr "noise.tcl: $device has noise $value"
        exit 1
    }
    set square [expr {$value * $value}]
    set summed [expr {$summed + $square}]
    set path [split $device .]
    set kind [lindex $path 0]
    switch -- [lindex $path 1] {
        xfilter {
            set power(bandpass) [expr {$power(bandpass) + $square}]
            if {$kind eq "r"} { set power(bandpass_poly) [expr {$power(bandpass_poly) + $square}] }
        }
        xvm     { set power(vm) [expr {$power(vm) + $square}] }
        xslicer {
            if {$kind eq "m" && [lindex $path 2] in $pair} {
                set power(pair) [expr {$power(pair) + $square}]
            } else {
                set power(comparator) [expr {$power(comparator) + $square}]
                if {$kind eq "r"} { set power(comparator_poly) [expr {$power(comparator_poly) + $square}] }
            }
        }
        xtrim   { set power(trim) [expr {$power(trim) + $square}] }
        xbias   { set power(bias) [expr {$power(bias) + $square}] }
        default {
            if {$device eq "rdetector"} {
                set power(detector) [expr {$power(detector) + $square}]
            } else {
                puts stderr "noise.tcl: no group for $device"
                exit 1
            }
        }
    }
}

# The device entries must make up the total, and the poly resistors must be
# among them, because a silent resistor model would read low unnoticed.
set total [dict get $figures onoise_total]
if {abs(sqrt($summed) - $total) > 0.01 * $total} {
    puts stderr "noise.tcl: devices sum to [expr {sqrt($summed)}] V against $total V in total"
    exit 1
}
foreach group {bandpass_poly comparator_poly} {
    if {$power($group) <= 0} {
        puts stderr "noise.tcl: the $group resistors make no noise"
        exit 1
    }
}

puts [format "trim_code = %d" [dict get $figures trim_code]]
puts [format "trip_mv = %.2f" [dict get $figures trip_mv]]
puts [format "itrim_v = %.4f" [dict get $figures itrim_v]]
puts [format "gain = %.2f" $gain]
puts [format "noise_rms_mv = %.4f" [expr {$total / $gain * 1e3}]]
foreach group $groups {
    puts [format "noise_%s_uv = %.2f" $group [expr {sqrt($power($group)) / $gain * 1e6}]]
}
