#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_tests.tcl    tests of the measurement scripts
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts manchester.tcl]
source [file join $root scripts frame_read.tcl]
source [file join $root scripts threshold.tcl]
source [file join $root scripts trim_measure.tcl]

set passed 0
set failed 0
set misses {}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ravask_tests_[pid]]
file mkdir $scratch
set env(SIGNOFF_VDD) 1.8

proc check {name condition {detail ""}} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        lappend ::misses $name
        puts "FAIL  $name $detail"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# expects a Tcl error from script
proc fails {name script} {
    if {[catch {uplevel 1 $script}]} { check $name 1 } else { check $name 0 "(no error)" }
}

# ----------------------------------------------------------------------------
# Synthetic receiver outputs
# ----------------------------------------------------------------------------

set start 26e-6
set chip 500e-9
set bits [manchester::prbs7 32]

# output levels {time level} with 2 ns edges, from sent transitions moved by
# latency, falling edges by fall_shift and rising edges by rise_shift
proc waveform {transitions latency fall_shift rise_shift {end 70e-6}} {
    set rows [list [list 0.0 1.8]]
    set level 1.8
    foreach transition $transitions {
        lassign $transition time direction
        set at [expr {$time + $latency + ($direction eq "rise" ? $rise_shift : $fall_shift)}]
        set next [expr {$direction eq "rise" ? 1.8 : 0.0}]
        lappend rows [list $at $level] [list [expr {$at + 2e-9}] $next]
        set level $next
    }
    lappend rows [list $end $level]
    return $rows
}

proc frame_transitions {bits start chip} {
    return [manchester::transitions [manchester::chips [concat [manchester::preamble] $bits]] $start $chip]
}

proc write_rows {path rows} {
    set handle [open $path w]
    puts $handle "time v(data)"
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

check "prbs7 starts 0000001 from the all-ones seed" {[join [lrange [manchester::prbs7 8] 0 6] ""] eq "0000001"}
set long [manchester::prbs7 254]
check "prbs7 repeats after 127 bits" {[lrange $long 0 126] eq [lrange $long 127 253]}
check "prbs7 has 64 ones in a period" {[tcl::mathop::+ {*}[lrange $long 0 126]] == 64}
check "a 1 is full carrier then dip" {[manchester::chips {1 0}] eq {1 0 0 1}}
fails "a bit that is not 0 or 1 fails" { manchester::chips {1 2} }
set sent [manchester::transitions {1 0 0 1} 0.0 1.0]
check "transitions of 1 0 0 1: fall at 1, rise at 3" {$sent eq {{1.0 fall} {3.0 rise}}}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

set edges [manchester::edges {{0 0} {1 1.8} {2 1.8} {3 0}} 0.9]
check "rising edge found first at 0.5" {[lindex $edges 0 1] eq "rise" && [near [lindex $edges 0 0] 0.5 1e-12]}
check "falling edge found second at 2.5" {[lindex $edges 1 1] eq "fall" && [near [lindex $edges 1 0] 2.5 1e-12]}
fails "time going backwards fails" { manchester::edges {{0 0} {2 1.8} {1 0}} 0.9 }
check "range picks least and greatest (ascending input)" {[manchester::range {-3 5 1}] eq {-3 5}}
check "range picks least and greatest (descending input)" {[manchester::range {5 1 -3}] eq {-3 5}}

# ----------------------------------------------------------------------------
# Frame measures
# ----------------------------------------------------------------------------

set transitions [frame_transitions $bits $start $chip]

set result [manchester::measure [waveform $transitions 300e-9 0 0] 0.9 $bits $start $chip]
lassign [manchester::range [dict get $result width_errors]] least greatest
check "clean output: no bit error" {[dict get $result bit_errors] == 0}
check "clean output: widths within 0.1 ns" {[near $least 0 1e-10] && [near $greatest 0 1e-10]}
check "clean output: latency 301 ns (mid-edge)" {[near [dict get $result latency] 301e-9 1e-10]} [dict get $result latency]

# low chips 100 ns short: falling edges 50 ns late, rising 50 ns early
set result [manchester::measure [waveform $transitions 300e-9 50e-9 -50e-9] 0.9 $bits $start $chip]
lassign [manchester::range [dict get $result width_errors]] least greatest
check "short low chips give -100 ns" {[near $least -100e-9 1e-9]} $least
check "long high chips give +100 ns" {[near $greatest 100e-9 1e-9]} $greatest
check "shifted edges: no bit error" {[dict get $result bit_errors] == 0}

# runt: a 110 ns high glitch in the middle of a 1000 ns low interval
set runt {}
set done 0
for {set k 0} {$k < [llength $transitions] - 1} {incr k} {
    lassign [lindex $transitions $k] time direction
    lappend runt [lindex $transitions $k]
    set next [lindex $transitions $k+1 0]
    if {!$done && $direction eq "fall" && $time > $start + 8e-6 && abs($next - $time - 1e-6) < 1e-12} {
        lappend runt [list [expr {$time + 445e-9}] rise] [list [expr {$time + 555e-9}] fall]
        set done 1
    }
}
lappend runt [lindex $transitions end]
set result [manchester::measure [waveform $runt 300e-9 0 0] 0.9 $bits $start $chip]
lassign [manchester::range [dict get $result width_errors]] least greatest
check "runt glitch shows as -555 ns" {[near $least -555e-9 2e-9]} $least
check "runt glitch counted as two extra edges" {[dict get $result extra] == 2} [dict get $result extra]

# a 500 ns chip stretched to 900 ns and its neighbour cut to 100 ns
set stretched {}
set done 0
for {set k 0} {$k < [llength $transitions]} {incr k} {
    lassign [lindex $transitions $k] time direction
    if {!$done && $k > 0 && $time > $start + 8e-6 && $k + 2 < [llength $transitions]} {
        set previous [lindex $transitions $k-1 0]
        set next [lindex $transitions $k+1 0]
        if {abs($time - $previous - 500e-9) < 1e-12 && abs($next - $time - 500e-9) < 1e-12} {
            lappend stretched [list [expr {$time + 400e-9}] $direction]
            set done 1
            continue
        }
    }
    lappend stretched [lindex $transitions $k]
}
set result [manchester::measure [waveform $stretched 300e-9 0 0] 0.9 $bits $start $chip]
lassign [manchester::range [dict get $result width_errors]] least greatest
check "stretched chip gives +400 ns" {[near $greatest 400e-9 2e-9]} $greatest
check "cut chip gives -400 ns" {[near $least -400e-9 2e-9]} $least

# one payload bit inverted
set flipped $bits
lset flipped 20 [expr {1 - [lindex $bits 20]}]
set result [manchester::measure [waveform [frame_transitions $flipped $start $chip] 300e-9 0 0] 0.9 $bits $start $chip]
check "one inverted bit gives one bit error" {[dict get $result bit_errors] == 1} [dict get $result bit_errors]

# output stuck high after the preamble
set stuck [waveform [lrange $transitions 0 7] 300e-9 0 0]
set result [manchester::measure $stuck 0.9 $bits $start $chip]
lassign [manchester::range [dict get $result width_errors]] least greatest
check "stuck output: every bit in error" {[dict get $result bit_errors] == 32} [dict get $result bit_errors]
check "stuck output: huge width error" {$greatest > 10e-6} $greatest

fails "no preamble at the output fails" { manchester::measure {{0 1.8} {70e-6 1.8}} 0.9 $bits $start $chip }

# chip classes: lows 60 ns long (rises late), highs 60 ns short
set result [manchester::measure [waveform $transitions 300e-9 0 60e-9] 0.9 $bits $start $chip]
set worst [manchester::class_worst [dict get $result width_errors] [dict get $result classes]]
check "classes: five classes in a PRBS7 frame" {[lsort [dict keys $worst]] eq {1000_high 1000_low 500_high 500_low first8}} [dict keys $worst]
check "classes: 500 ns lows +60 ns" {[near [dict get $worst 500_low] 60e-9 1e-9]} [dict get $worst 500_low]
check "classes: 1000 ns lows +60 ns" {[near [dict get $worst 1000_low] 60e-9 1e-9]} [dict get $worst 1000_low]
check "classes: 500 ns highs -60 ns" {[near [dict get $worst 500_high] -60e-9 1e-9]} [dict get $worst 500_high]
check "classes: 1000 ns highs -60 ns" {[near [dict get $worst 1000_high] -60e-9 1e-9]} [dict get $worst 1000_high]
set early 0
foreach transition $transitions {
    set at [expr {([lindex $transition 0] - $start) / $chip}]
    if {$at > 15.5 && $at < 31.5} { incr early }
}
set classes [dict get $result classes]
check "classes: the first eight bits' pulses are first8" {$early > 8 && [lsearch -all $classes first8] eq [lsearch -all [lrange $classes 0 [expr {$early - 1}]] *]} $early
check "classes: last pulse is not first8" {[lindex [dict get $result classes] end] ne "first8"}
check "class worst keeps sign, negative last" {[manchester::class_worst {10 -30} {a a}] eq {a -30}}
check "class worst keeps sign, negative first" {[manchester::class_worst {-30 10} {a a}] eq {a -30}}
check "class worst picks the positive one" {[manchester::class_worst {-10 30 5} {a a a}] eq {a 30}}
fails "class worst with unequal lists fails" { manchester::class_worst {1 2} {a} }

# ----------------------------------------------------------------------------
# Post scripts as commands
# ----------------------------------------------------------------------------

set frame [file join $root tests cases frame_1m.inc]
set good [file join $scratch good.txt]
write_rows $good [waveform $transitions 300e-9 20e-9 -20e-9]
set output [exec tclsh [file join $root scripts prbs_post.tcl] $frame $good]
check "prbs_post prints least -40 ns" {[regexp {chip_width_error_ns = (-40\.\d+)} $output]} $output
check "prbs_post prints greatest +40 ns" {[regexp {chip_width_error_ns = (40\.\d+)} $output]} $output
check "prbs_post prints zero bit errors" {[regexp {bit_errors = 0\n} $output]} $output
check "prbs_post prints the 500 ns low class at -40 ns" {[regexp {chip_error_500_low_ns = -40\.\d+} $output]} $output
check "prbs_post prints the 1000 ns high class at +40 ns" {[regexp {chip_error_1000_high_ns = 40\.\d+} $output]} $output

foreach {name data frame_file} [list \
        "missing data file fails"     [file join $scratch nothing.txt]            $frame \
        "garbled data file fails"     [file join $root tests cases garbled_data.txt] $frame \
        "short data row fails"        [file join $root tests cases short_row_data.txt] $frame \
        "frame without frame line fails" $good [file join $root tests cases no_frame_line.inc]] {
    check "prbs_post: $name" {[catch {exec tclsh [file join $root scripts prbs_post.tcl] $frame_file $data} ]}
}

unset env(SIGNOFF_VDD)
check "prbs_post without SIGNOFF_VDD fails" {[catch {exec tclsh [file join $root scripts prbs_post.tcl] $frame $good}]}
set env(SIGNOFF_VDD) 1.8

# disturb_post: idle window then a clean burst
proc disturb_rows {data_rows valid_at offset_low offset_at} {
    set rows {}
    foreach row $data_rows {
        lassign $row time value
        set valid [expr {$time >= $valid_at ? 1.8 : 0.0}]
        set offset [expr {abs($time - $offset_at) < 1e-12 ? $offset_low : -0.02}]
        lappend rows [list $time $value $valid $offset]
    }
    return $rows
}
set burst_frame [file join $root tests cases frame_burst.inc]
set burst_info [frame_read $burst_frame]
set burst_bits [dict get $burst_info bits]
set burst_start [dict get $burst_info start]
set burst_edges [frame_transitions $burst_bits $burst_start $chip]
set base [waveform $burst_edges 300e-9 0 0 [expr {$burst_start + 20e-6}]]
set base [linsert $base 1 {10e-6 1.8} {18e-6 1.8} {18.000001e-6 1.8} {30e-6 1.8}]
set rows [disturb_rows $base 18e-6 -0.084 30e-6]
set path [file join $scratch disturb.txt]
set handle [open $path w]
puts $handle "time v(data) v(valid) offset"
foreach row $rows { puts $handle [join $row " "] }
close $handle
set output [exec tclsh [file join $root scripts disturb_post.tcl] $burst_frame $path]
check "disturb_post: no transition in a quiet window" {[regexp {transitions = 0\n?} $output]} $output
check "disturb_post: lowest offset -84 mV" {[regexp {lowest_inp_mv = -84\.00} $output]} $output

# two glitches inside the window
set glitch [linsert $base 4 {25e-6 1.8} {25.002e-6 0.0} {25.2e-6 0.0} {25.202e-6 1.8}]
set rows [disturb_rows $glitch 18e-6 -0.120 25.1e-6]
set handle [open $path w]
puts $handle "time v(data) v(valid) offset"
foreach row $rows { puts $handle [join $row " "] }
close $handle
set output [exec tclsh [file join $root scripts disturb_post.tcl] $burst_frame $path]
check "disturb_post: a glitch counts as two transitions" {[regexp {transitions = 2} $output]} $output

# burst lost: transitions must not be printed
set dead [disturb_rows [list {0 1.8} {10e-6 1.8} [list [expr {$burst_start + 20e-6}] 1.8]] 18e-6 -0.05 30e-6]
set handle [open $path w]
puts $handle "time v(data) v(valid) offset"
foreach row $dead { puts $handle [join $row " "] }
close $handle
set code [catch {exec tclsh [file join $root scripts disturb_post.tcl] $burst_frame $path 2>@1} output]
check "disturb_post: no transitions line when the burst is lost" {![regexp {transitions =} $output]} $output

check "disturb_post: missing data file fails" {[catch {exec tclsh [file join $root scripts disturb_post.tcl] $burst_frame [file join $scratch none.txt]}]}

# ----------------------------------------------------------------------------
# Threshold crossings of the trim search
# ----------------------------------------------------------------------------

# inp ramps down then up around vm = 0.9 V; decision falls at -100 mV, rises at -62 mV
set rows {}
for {set i 0} {$i <= 300} {incr i} {
    set time [expr {$i * 1e-7}]
    if {$i <= 150} { set offset [expr {-0.001 * $i}] } else { set offset [expr {-0.150 + 0.001 * ($i - 150)}] }
    set decision [expr {$i <= 150 ? ($offset > -0.100 ? 1.8 : 0.0) : ($offset >= -0.062 ? 1.8 : 0.0)}]
    lappend rows [list $time $decision [expr {0.9 + $offset}] 0.9]
}
set trip [threshold::trip_points $rows 0.9]
check "falling threshold -100 mV" {[near [lindex $trip 0] -0.100 0.0011]} $trip
check "release -62 mV" {[near [lindex $trip 1] -0.062 0.0011]} $trip
check "hysteresis is release less falling threshold" {[near [expr {[lindex $trip 1] - [lindex $trip 0]}] 0.038 0.0015]}
fails "no output edge fails" { threshold::trip_points {{0 1.8 0.9 0.9} {1e-6 1.8 0.8 0.9}} 0.9 }

set edges [threshold::trip_edges $rows 0.9]
check "falling edge at 9.95 us" {[near [lindex $edges 0 0] 9.95e-6 1e-9]} $edges
check "rising edge at 23.75 us" {[near [lindex $edges 1 0] 23.75e-6 1e-9]} $edges
set edges [threshold::trip_edges $rows 0.9 fall]
check "falling edge alone" {[llength $edges] == 1 && [near [lindex $edges 0 1] -0.0995 1e-6]} $edges
fails "edges other than fall, rise fail" { threshold::trip_edges $rows 0.9 rise }

# ----------------------------------------------------------------------------
# Ramp plan and slow windows
# ----------------------------------------------------------------------------

set legs {{-0.080 50e3} {-0.120 5e3} {-0.035 5e3}}
set points [trim::ramp_points 24e-6 $legs]
check "ramp corners at 24, 25.6, 33.6 and 50.6 us" {[llength $points] == 4
    && [near [lindex $points 1 0] 25.6e-6 1e-12] && [near [lindex $points 2 0] 33.6e-6 1e-12]
    && [near [lindex $points 3 0] 50.6e-6 1e-12] && [lindex $points 3 1] == -0.035} $points
set windows [trim::windows 24e-6 $legs 5e3]
check "one slow window from 25.6 to 50.6 us" {[llength $windows] == 1
    && [near [lindex $windows 0 0] 25.6e-6 1e-12] && [near [lindex $windows 0 1] 50.6e-6 1e-12]} $windows
set windows [trim::windows 24e-6 {{-0.040 20e3} {-0.160 50e3} {-0.030 50e3}} 50e3]
check "fast window from 26 to 31 us" {[llength $windows] == 1
    && [near [lindex $windows 0 0] 26e-6 1e-12] && [near [lindex $windows 0 1] 31e-6 1e-12]} $windows
set windows [trim::windows 0 {{-0.010 5e3} {-0.020 50e3} {-0.030 5e3}} 5e3]
check "two slow windows about a fast leg" {[llength $windows] == 2
    && [near [lindex $windows 0 1] 2e-6 1e-12] && [near [lindex $windows 1 0] 2.2e-6 1e-12]
    && [near [lindex $windows 1 1] 4.2e-6 1e-12]} $windows
fails "no leg at the rate fails" { trim::windows 24e-6 $legs 20e3 }
fails "a leg that does not move fails" { trim::ramp_points 0 {{-0.040 5e3} {-0.040 5e3}} }
fails "a leg without a rate fails" { trim::ramp_points 0 {{-0.040}} }
fails "a garbled leg fails" { trim::ramp_points 0 {{-0.040 fast}} }
fails "a negative rate fails" { trim::ramp_points 0 {{-0.040 -5e3}} }
fails "an empty ramp fails" { trim::ramp_points 0 {} }

set windows {{25.6e-6 30e-6} {40e-6 50.6e-6}}
check "trip inside the first window read" {[trim::read_in_window {28e-6 -0.1} $windows 1e-6 test] == -0.1}
check "trip inside the second window read" {[trim::read_in_window {45e-6 -0.06} $windows 1e-6 test] == -0.06}
fails "trip before the guard fails" { trim::read_in_window {26.5e-6 -0.1} $windows 1e-6 test }
fails "trip between the windows fails" { trim::read_in_window {35e-6 -0.1} $windows 1e-6 test }
fails "trip inside the second window's guard fails" { trim::read_in_window {40.5e-6 -0.1} $windows 1e-6 test }
fails "trip after the last window fails" { trim::read_in_window {50.7e-6 -0.1} $windows 1e-6 test }

# trim rows every 20 ns over a planned ramp about vm = 0.9 V, the decision
# (column 12) falling at fall and rising at rise
proc planned_rows {start legs fall rise} {
    set points [trim::ramp_points $start $legs]
    set stop [expr {[lindex $points end 0] + 0.5e-6}]
    set rows {}
    set decision 1.8
    for {set i 0} {$i * 20e-9 <= $stop - $start} {incr i} {
        set time [expr {$start + $i * 20e-9}]
        set offset [lindex $points end 1]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            if {$time <= [lindex $to 0]} {
                set share [expr {($time - [lindex $from 0]) / ([lindex $to 0] - [lindex $from 0])}]
                set offset [expr {[lindex $from 1] + $share * ([lindex $to 1] - [lindex $from 1])}]
                break
            }
        }
        if {$decision > 0.9 && $offset <= $fall} { set decision 0.0 }
        if {$decision < 0.9 && $offset >= $rise} { set decision 1.8 }
        lappend rows [list $time $decision [expr {0.9 + $offset}] 0.9 0.9 0.0 1.8 1.8 0 0 0 0 $decision 0.9]
    }
    return $rows
}

set rows [planned_rows 24e-6 $legs -0.100 -0.062]
set trips [trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 {threshold release}]
check "windowed threshold -100 mV" {[near [lindex $trips 0] -0.100 0.0002]} $trips
check "windowed release -62 mV" {[near [lindex $trips 1] -0.062 0.0002]} $trips
set trips [trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 threshold]
check "windowed threshold alone" {[llength $trips] == 1 && [near [lindex $trips 0] -0.100 0.0002]} $trips
set rows [planned_rows 24e-6 $legs -0.078 -0.050]
fails "threshold crossed on the fast leg fails" { trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 {threshold release} }
set rows [planned_rows 24e-6 $legs -0.083 -0.050]
fails "threshold inside the guard fails" { trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 {threshold release} }
set rows [planned_rows 24e-6 $legs -0.100 -0.030]
fails "release above the window's top fails" { trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 {threshold release} }
set rows [planned_rows 24e-6 $legs -0.130 -0.050]
fails "threshold below the window's foot fails" { trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 threshold }
fails "three edge names fail" { trim::windowed_trips $rows 24e-6 $legs 5e3 12 0.9 1e-6 {a b c} }

# falling window, a fast leg up, then the release window
set split {{-0.050 50e3} {-0.110 5e3} {-0.070 50e3} {-0.015 5e3}}
set rows [planned_rows 9e-6 $split -0.080 -0.040]
set trips [trim::windowed_trips $rows 9e-6 $split 5e3 12 0.9 1e-6 {threshold release}]
check "split windows: threshold -80 mV, release -40 mV" {[near [lindex $trips 0] -0.080 0.0002]
    && [near [lindex $trips 1] -0.040 0.0002]} $trips
set rows [planned_rows 9e-6 $split -0.080 -0.090]
fails "split windows: release on the fast leg fails" { trim::windowed_trips $rows 9e-6 $split 5e3 12 0.9 1e-6 {threshold release} }

# ----------------------------------------------------------------------------
# Trim runs: trials and codes
# ----------------------------------------------------------------------------

# one row: time data inp vm held inject valid trim4..trim0 decision inm
proc trim_row {time held inject {code 16}} {
    set bits {}
    foreach bit {4 3 2 1 0} { lappend bits [expr {($code >> $bit) & 1 ? 1.8 : 0.0}] }
    return [list $time 1.8 0.9 0.9 $held $inject 0.0 {*}$bits 1.8 0.9]
}

# count trials: held 0.5 mV above inm before each, -100 mV 30 ns into the
# step, -102 mV at 200 ns, and a -117 mV kick at 1.1 us after the read
proc trial_rows {count} {
    set rows [list [trim_row 0.0 0.9 0.0]]
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {1e-6 + $k * 2e-6}]
        lappend rows [trim_row [expr {$edge - 10e-9}] 0.9005 0.0]
        lappend rows [trim_row $edge 0.9005 1.8]
        lappend rows [trim_row [expr {$edge + 30e-9}] 0.800 1.8]
        lappend rows [trim_row [expr {$edge + 200e-9}] 0.798 1.8]
        lappend rows [trim_row [expr {$edge + 1.1e-6}] 0.783 1.8]
        lappend rows [trim_row [expr {$edge + 1.18e-6}] 0.9 0.0]
    }
    return $rows
}

set trial_list [trim::trials [trial_rows 6] 1.8]
check "trim trials: six found" {[llength $trial_list] == 6} [llength $trial_list]
lassign [lindex $trial_list 0] residue step peak
check "trim trials: residue +0.5 mV against inm" {[near $residue 0.0005 1e-6]} $residue
check "trim trials: step -100 mV" {[near $step -0.100 1e-6]} $step
check "trim trials: peak -102 mV, the kick after the read left out" {[near $peak -0.102 1e-6]} $peak
fails "trim trials: four trials fail" { trim::trials [trial_rows 4] 1.8 }
set short_inject [trial_rows 5]
lappend short_inject [trim_row 11e-6 0.9 1.8] [trim_row 11.02e-6 0.8 1.8] [trim_row 11.025e-6 0.9 0.0]
fails "trim trials: an inject shorter than 30 ns fails" { trim::trials $short_inject 1.8 }

set code_rows [list [trim_row 0 0.9 0 21] [trim_row 1e-6 0.9 0 21] [trim_row 2e-6 0.9 0 10] [trim_row 3e-6 0.9 0 10]]
check "trim code 21 before the change" {[trim::code $code_rows 1.8 1.5e-6] == 21}
check "trim code 10 after the change" {[trim::code $code_rows 1.8 3.5e-6] == 10}
fails "trim code before any sample fails" { trim::code $code_rows 1.8 0.0 }

set path [file join $scratch trim.txt]
set handle [open $path w]
puts $handle "time columns"
foreach row [trial_rows 6] { puts $handle [join $row " "] }
close $handle
check "trim load reads every row" {[llength [trim::load $path]] == [llength [trial_rows 6]]}
fails "trim load of a missing file fails" { trim::load [file join $scratch none.txt] }
set handle [open $path a]
puts $handle "1e-5 1.8 0.9"
close $handle
fails "trim load of a short row fails" { trim::load $path }
fails "trim valid_time without valid fails" { trim::valid_time [trial_rows 6] 1.8 }

# pole share: 2 x 45 mV/us x 40 ns = 3.6 mV, plus 2 mV, less the 4 mV read
set margin [trim::rate_margin 37.0 41.0 5 50 40]
check "rate margin 1.6 mV" {[near $margin 1.6 1e-9]} $margin
set margin [trim::rate_margin 41.0 37.0 5 50 40]
check "rate margin the same with the hysteresis readings exchanged" {[near $margin 1.6 1e-9]} $margin
set margin [trim::rate_margin 37.0 47.0 5 50 20]
check "rate margin negative for a 10 mV difference and 20 ns" {[near $margin -6.2 1e-9]} $margin
fails "rate margin with the rates exchanged fails" { trim::rate_margin 37.0 41.0 50 5 40 }
fails "rate margin with a negative delay fails" { trim::rate_margin 37.0 41.0 5 50 -40 }

set path [file join $scratch fast.log]
set handle [open $path w]
puts $handle "Circuit: ravask trim\nlag_inp = 8.5e-01\npole_delay_ns = 4.2720e+01\ndone"
close $handle
set delay [trim::log_figure $path pole_delay_ns]
check "log figure read" {[near $delay 42.72 1e-9]} $delay
fails "log figure that is missing fails" { trim::log_figure $path hysteresis_mv }
fails "log figure of a missing log fails" { trim::log_figure [file join $scratch none.log] pole_delay_ns }
set handle [open $path a]
puts $handle "pole_delay_ns = nan"
close $handle
fails "log figure that is not a number fails" { trim::log_figure $path pole_delay_ns }

# ----------------------------------------------------------------------------

# tests of the model, logic and flow scripts, one file each
foreach path [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    source $path
}

file delete -force $scratch

# known misses are listed, one name a line, and do not fail the run
set known {}
set known_path [file join $root tests known_misses.txt]
if {[file exists $known_path]} {
    set handle [open $known_path]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} { lappend known [string trim $line] }
    }
    close $handle
}
set unexpected {}
foreach miss $misses {
    if {$miss in $known} { puts "known miss: $miss" } else { lappend unexpected $miss }
}
foreach name $unexpected { puts "unexpected miss: $name" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
