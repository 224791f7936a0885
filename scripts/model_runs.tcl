#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_runs.tcl    4,096-bit model runs with supply ripple
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts manchester.tcl]
source [file join $root scripts frame_read.tcl]
source [file join $root scripts model_fit.tcl]
package require cmdline

set options {
    {work.arg     build/model_runs "run folder"}
    {bits.arg     4096             "payload bits (PRBS15)"}
    {jobs.arg     4                "model runs at once"}
    {report.arg   doc/model_runs.md "report written"}
}
set usage "model_runs.tcl ?options? CORNER VDD PARAMETERS ?CORNER VDD PARAMETERS ...?"
set command_line "tclsh scripts/model_runs.tcl [join $argv { }]"
if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 2
}
if {[llength $argv] == 0 || [llength $argv] % 3} {
    puts stderr [cmdline::usage $options $usage]
    exit 2
}

# 4096 as 4,096
proc format_count {count} {
    return [regsub -all {(\d)(?=(\d{3})+$)} $count {\1,}]
}

proc fail {message} {
    puts stderr "model_runs.tcl: $message"
    exit 1
}

file mkdir $option(work)
set work [file normalize $option(work)]

# the sources that the runs are built from
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
set dirty ""
catch {if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} { set dirty " with local changes" }}

# ----------------------------------------------------------------------------
# Frames and model build
# ----------------------------------------------------------------------------

set depths   {0.25 0.15}
set ripples  {none 0 0 f100k 0.05 100e3 f1m 0.05 1e6}
foreach depth $depths {
    set frame($depth) [file join $work frame_[expr {round($depth * 100)}].inc]
    if {[catch {exec tclsh [file join $root scripts frame.tcl] -bits $option(bits) -pattern prbs15 \
                    -depth $depth $frame($depth) 2>@1} message]} {
        fail "frame: $message"
    }
}
if {[catch {exec iverilog -g2012 -o [file join $work model_tb] [file join $root benches model_tb.sv] \
                [file join $root model ravask_model.sv] [file join $root rtl ravask_cal.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
set stop_us [expr {([dict get [frame_read $frame(0.25)] start] + (8 + $option(bits)) * 2 * \
                    [dict get [frame_read $frame(0.25)] chip]) * 1e6 + 3}]

# ----------------------------------------------------------------------------
# Runs, a few at once
# ----------------------------------------------------------------------------

set runs {}
foreach {corner vdd parameters} $argv {
    if {![file readable $parameters]} { fail "no parameter file $parameters for $corner" }
    foreach depth $depths {
        foreach {ripple amplitude frequency} $ripples {
            set name ${corner}_[expr {round($depth * 100)}]_$ripple
            lappend runs [dict create name $name corner $corner vdd $vdd depth $depth ripple $ripple \
                amplitude $amplitude frequency $frequency parameters [file normalize $parameters]]
        }
    }
}

proc start {run} {
    global work frame stop_us
    set name [dict get $run name]
    file delete -force [file join $work $name.status]
    set command [list vvp -n [file join $work model_tb] +params=[dict get $run parameters] \
        +frame=$frame([dict get $run depth]) +data=[file join $work $name.txt] +stop_us=$stop_us \
        +vdd=[dict get $run vdd] +ripple=[dict get $run amplitude] +ripple_frequency=[dict get $run frequency]]
    exec sh -c "[join $command { }] > [file join $work $name.log] 2>&1; echo \$? > [file join $work $name.status]" &
}

proc finished {run} {
    global work
    set path [file join $work [dict get $run name].status]
    if {![file exists $path]} { return 0 }
    set handle [open $path]
    set status [string trim [read $handle]]
    close $handle
    return [expr {$status ne ""}]
}

set waiting $runs
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $running] < $option(jobs) && [llength $waiting]} {
        start [lindex $waiting 0]
        lappend running [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    after 1000
    set still {}
    foreach run $running {
        if {![finished $run]} { lappend still $run }
    }
    set running $still
}

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

set bin_ns   10
set shown_ns 300
set results {}
foreach run $runs {
    set name [dict get $run name]
    set handle [open [file join $work $name.status]]
    set status [string trim [read $handle]]
    close $handle
    set entry [dict merge $run [dict create status $status]]
    if {$status ne "0"} {
        dict set entry failure "vvp exited with $status"
    } elseif {[catch {
        set framing [frame_read $frame([dict get $run depth])]
        set rows [manchester::read_columns [file join $work $name.txt] 2]
        set measured [manchester::measure $rows [expr {[dict get $run vdd] / 2.0}] [dict get $framing bits] \
                          [dict get $framing start] [dict get $framing chip]]
    } message]} {
        dict set entry failure $message
    } else {
        lassign [manchester::range [dict get $measured width_errors]] least greatest
        dict set entry bit_errors [dict get $measured bit_errors]
        dict set entry least $least
        dict set entry greatest $greatest
        dict set entry missing [dict get $measured missing]
        dict set entry extra [dict get $measured extra]
        dict set entry histogram [model_fit::histogram [dict get $measured width_errors] [expr {$bin_ns * 1e-9}]]
    }
    lappend results $entry
}

# ----------------------------------------------------------------------------
# Report and histogram table
# ----------------------------------------------------------------------------

set handle [open [file join $work histogram.csv] w]
puts $handle "run,bin_ns,count"
foreach entry $results {
    if {[dict exists $entry histogram]} {
        foreach {bin count} [dict get $entry histogram] {
            puts $handle "[dict get $entry name],[expr {round($bin * 1e9)}],$count"
        }
    }
}
close $handle

set handle [open $option(report) w]
puts $handle "# ravask model runs"
puts $handle ""
puts $handle "Generated by `$command_line` on commit $commit$dirty. Each run is the real-number model"
puts $handle "(model/ravask_model.sv with rtl/ravask_cal.sv) in Icarus on a [format_count $option(bits)]-bit PRBS15 payload"
puts $handle "after the 8-bit preamble, through the bench tank, with the parameters that the model bench"
puts $handle "measured from its block benches at each corner. Ripple is 50 mV p-p on vdd."
puts $handle ""
puts $handle "## 1. Bit errors and chip widths"
puts $handle ""
puts $handle "The table below lists every run, failed runs included."
puts $handle ""
puts $handle "| Corner | Depth | Ripple | Bit errors | Least error (ns) | Greatest error (ns) | Missing edges | Extra edges |"
puts $handle "|---|---|---|---|---|---|---|---|"
foreach entry $results {
    set ripple [dict get {none none f100k {100 kHz} f1m {1 MHz}} [dict get $entry ripple]]
    set depth "[expr {round([dict get $entry depth] * 100)}]%"
    if {[dict exists $entry failure]} {
        puts $handle "| [dict get $entry corner] | $depth | $ripple | run failed: [dict get $entry failure] | | | | |"
    } else {
        puts $handle [format "| %s | %s | %s | %d | %.1f | %.1f | %d | %d |" [dict get $entry corner] $depth $ripple \
            [dict get $entry bit_errors] [expr {[dict get $entry least] * 1e9}] [expr {[dict get $entry greatest] * 1e9}] \
            [dict get $entry missing] [dict get $entry extra]]
    }
}
puts $handle ""
puts $handle "## 2. Chip-width error histograms"
puts $handle ""
puts $handle "The table below counts the payload pulses of each run in $bin_ns ns bins of chip-width error,"
puts $handle "each bin named by its lower edge, from -$shown_ns to +$shown_ns ns, with the pulses beyond"
puts $handle "counted at the two ends. The same counts, every bin, are in histogram.csv in the run folder."
puts $handle ""

# bins inside the shown span, pulses beyond it summed at each end
set shown [expr {$shown_ns * 1e-9}]
set bins {}
foreach entry $results {
    if {[dict exists $entry histogram]} {
        foreach {bin count} [dict get $entry histogram] {
            if {$bin >= -$shown - 1e-12 && $bin < $shown - 1e-12 && $bin ni $bins} { lappend bins $bin }
        }
    }
}
set bins [lsort -real $bins]
set filled {}
if {[llength $bins]} {
    for {set edge [lindex $bins 0]} {$edge <= [lindex $bins end] + 1e-12} {set edge [expr {$edge + $bin_ns * 1e-9}]} {
        lappend filled $edge
    }
}
set bins $filled
set header "| Run | below -$shown_ns |"
set rule "|---|---|"
foreach bin $bins {
    append header " [expr {round($bin * 1e9)}] |"
    append rule "---|"
}
append header " $shown_ns and above |"
append rule "---|"
puts $handle $header
puts $handle $rule
foreach entry $results {
    if {![dict exists $entry histogram]} continue
    set below 0
    set above 0
    foreach {b c} [dict get $entry histogram] {
        if {$b < -$shown - 1e-12} { incr below $c }
        if {$b >= $shown - 1e-12} { incr above $c }
    }
    set line "| [dict get $entry name] | $below |"
    foreach bin $bins {
        set count 0
        foreach {b c} [dict get $entry histogram] { if {abs($b - $bin) < 1e-12} { set count $c } }
        append line " $count |"
    }
    append line " $above |"
    puts $handle $line
}
close $handle

set failed 0
foreach entry $results {
    if {[dict exists $entry failure] || [dict get $entry bit_errors] > 0} { incr failed }
}
puts "model_runs.tcl: [llength $results] runs, $failed with a failure or bit errors; report in $option(report)"
