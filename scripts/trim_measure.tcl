# ----------------------------------------------------------------------------
# trim_measure.tcl    trial steps, codes and trip points of trim runs
# ----------------------------------------------------------------------------

namespace eval trim {}

# ngspice wrdata with wr_singlescale, 14 columns:
# time data inp vm held inject valid trim4..trim0 decision inm

proc trim::load {path} {
    if {![file readable $path]} { error "ngspice wrote no $path" }
    set handle [open $path]
    gets $handle
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 14} { error "$path: unexpected line '$line'" }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 10} { error "$path holds too few samples" }
    return $rows
}

proc trim::code {rows vdd time} {
    set code 0
    foreach index {7 8 9 10 11} {
        set code [expr {2 * $code + ([threshold::sample_before $rows $index $time] > $vdd / 2)}]
    }
    return $code
}

# each trial: residue of the held gate against inm before inject, its step
# 30 ns after the edge and its largest excursion before the read
proc trim::trials {rows vdd} {
    set result {}
    set inject_high 0
    set previous {}
    foreach row $rows {
        lassign $row time data inp vm held inject
        set high [expr {$inject > $vdd / 2}]
        if {$high && !$inject_high} {
            set residue [expr {[lindex $previous 4] - [lindex $previous 13]}]
            set peak 0.0
            set edge $time
            set step {}
        }
        # the peak is taken up to the synchroniser's read, two clock periods
        # in, because settle's edge at the end of inject kicks held
        if {$high && $time <= $edge + 590e-9} {
            set excursion [expr {$held - $vm}]
            if {$excursion < $peak} { set peak $excursion }
        }
        if {$high} {
            set excursion [expr {$held - $vm}]
            if {$step eq "" && $time >= $edge + 30e-9} { set step $excursion }
        }
        if {!$high && $inject_high} {
            if {$step eq ""} { error "no sample 30 ns into the step at [format %.3g $edge] s" }
            lappend result [list $residue $step $peak]
        }
        set inject_high $high
        set previous $row
    }
    if {[llength $result] < 5 || [llength $result] > 6} {
        error "expected 5 or 6 trials, found [llength $result]"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Ramp plan and slow windows
# ----------------------------------------------------------------------------

# inp - vm leaves 0 V at start and runs through legs {level rate}, rates in
# V/s; the result is the pwl's corners {time level}
proc trim::ramp_points {start legs} {
    if {[llength $legs] == 0} { error "a ramp needs at least one leg" }
    set time $start
    set level 0.0
    set points [list [list $time $level]]
    foreach leg $legs {
        lassign $leg target rate
        if {[llength $leg] != 2 || ![string is double -strict $target] || ![string is double -strict $rate]} {
            error "ramp leg '$leg' is not {level rate}"
        }
        if {$rate <= 0 || $target == $level} { error "ramp leg '$leg' does not move" }
        set time [expr {$time + abs($target - $level) / $rate}]
        set level $target
        lappend points [list $time $level]
    }
    return $points
}

# {begin end} of every unbroken run of legs at rate
proc trim::windows {start legs rate} {
    set points [trim::ramp_points $start $legs]
    set windows {}
    set open 0
    foreach leg $legs corner [lrange $points 1 end] previous [lrange $points 0 end-1] {
        set matches [expr {abs([lindex $leg 1] - $rate) <= 1e-9 * $rate}]
        if {$matches && !$open} {
            lappend windows [list [lindex $previous 0] [lindex $corner 0]]
        } elseif {$matches} {
            lset windows end 1 [lindex $corner 0]
        }
        set open $matches
    }
    if {[llength $windows] == 0} { error "no leg at [format %g [expr {$rate * 1e-3}]] mV/us" }
    return $windows
}

# The offset of a trip edge {time offset}. An edge earlier than guard into
# a window may come from a crossing at the rate before it, and one after the
# window's end was not crossed at its rate, so both fail.
proc trim::read_in_window {edge windows guard name} {
    lassign $edge time offset
    foreach window $windows {
        lassign $window begin end
        if {$time >= $begin + $guard && $time <= $end} { return $offset }
    }
    set spans {}
    foreach window $windows {
        lappend spans [format "%.3f to %.3f us" [expr {([lindex $window 0] + $guard) * 1e6}] [expr {[lindex $window 1] * 1e6}]]
    }
    error [format "%s at %.2f mV came at %.3f us, outside its slow windows (%s)" \
               $name [expr {$offset * 1e3}] [expr {$time * 1e6}] [join $spans ", "]]
}

# Trip offsets of one output column (1 data, 12 decision) over a planned
# ramp, each read inside a window at rate. names label the falling edge
# and, where given, the rising one after it.
proc trim::windowed_trips {rows start legs rate column logic_threshold guard names} {
    if {[llength $names] < 1 || [llength $names] > 2} { error "expected one or two edge names, got '$names'" }
    set windows [trim::windows $start $legs $rate]
    set wanted [lrange {fall rise} 0 [llength $names]-1]
    set edges [threshold::trip_edges [trim::ramp_rows $rows $start $column] $logic_threshold $wanted]
    set result {}
    foreach edge $edges name $names {
        lappend result [trim::read_in_window $edge $windows $guard $name]
    }
    return $result
}

# {time output inp vm} from the ramp start, the output being data (column 1)
# or the undelayed decision (column 12)
proc trim::ramp_rows {rows start {output 1}} {
    set result {}
    foreach row $rows {
        if {[lindex $row 0] >= $start} {
            lappend result [list [lindex $row 0] [lindex $row $output] [lindex $row 2] [lindex $row 3]]
        }
    }
    return $result
}

proc trim::valid_time {rows vdd} {
    foreach row $rows {
        if {[lindex $row 6] > $vdd / 2} { return [lindex $row 0] }
    }
    error "valid never rose"
}

# a figure that a run echoed as "name = value" into its log
proc trim::log_figure {path name} {
    if {![file readable $path]} { error "no log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value] && $key eq $name} {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} { error "$path: $name is '$value'" }
            set found $value
        }
    }
    if {$found eq ""} { error "$path holds no $name" }
    return $found
}

# Margin of the hysteresis read at two ramp rates (mV/us) against the input
# pole's share, 2 (rate_fast - rate_slow) delay, plus 2 mV; delay in ns.
proc trim::rate_margin {hysteresis_slow hysteresis_fast rate_slow rate_fast delay_ns} {
    if {$rate_fast <= $rate_slow} { error "fast rate $rate_fast not above slow rate $rate_slow" }
    if {$delay_ns < 0} { error "negative pole delay $delay_ns ns" }
    set share [expr {2.0 * ($rate_fast - $rate_slow) * $delay_ns * 1e-3}]
    return [expr {$share + 2.0 - abs($hysteresis_fast - $hysteresis_slow)}]
}
