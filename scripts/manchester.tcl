# ----------------------------------------------------------------------------
# manchester.tcl    frame patterns and output edge measures
# ----------------------------------------------------------------------------

namespace eval manchester {}

# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

# PRBS7 (x^7 + x^6 + 1), seed 1111111
proc manchester::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# PRBS15 (x^15 + x^14 + 1), seed all ones, for payloads longer than 127 bits
proc manchester::prbs15 {count} {
    set state 0x7fff
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 14) ^ ($state >> 13)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7fff}]
        lappend bits $bit
    }
    return $bits
}

proc manchester::preamble {} {
    return {1 0 1 0 1 0 1 0}
}

# a 1 is sent as full carrier then dip, a 0 as dip then full carrier
proc manchester::chips {bits} {
    set chips {}
    foreach bit $bits {
        if {$bit ni {0 1}} { error "bit '$bit' is not 0 or 1" }
        lappend chips $bit [expr {1 - $bit}]
    }
    return $chips
}

# sent transitions {time direction} of a frame that starts at start, with
# idle full carrier before and after it
proc manchester::transitions {chips start chip} {
    set result {}
    set level 1
    set index 0
    foreach value [concat $chips 1] {
        if {$value != $level} {
            lappend result [list [expr {$start + $index * $chip}] [expr {$value ? "rise" : "fall"}]]
            set level $value
        }
        incr index
    }
    return $result
}

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

# ngspice wrdata with wr_singlescale: a header line, then time and values
proc manchester::read_columns {path count} {
    if {![file readable $path]} { error "no readable file $path" }
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$number == 1 && ![string is double -strict [lindex $line 0]]} continue
        if {[llength $line] != $count} {
            close $handle
            error "$path line $number: expected $count columns, got '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} { error "$path holds fewer than two samples" }
    return $rows
}

# threshold crossings {time direction}, linearly interpolated
proc manchester::edges {rows threshold} {
    set result {}
    lassign [lindex $rows 0] last_time last_value
    foreach row [lrange $rows 1 end] {
        lassign $row time value
        if {$time < $last_time} { error "time goes backwards at $time" }
        set before [expr {$last_value >= $threshold}]
        set after  [expr {$value >= $threshold}]
        if {$before != $after} {
            set crossing [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            lappend result [list $crossing [expr {$after ? "rise" : "fall"}]]
        }
        set last_time $time
        set last_value $value
    }
    return $result
}

proc manchester::level_at {rows threshold when} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$when < [lindex $rows 0 0] || $when > [lindex $rows $high 0]} {
        error "no sample at [format %.3g $when] s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $when} { set low $middle } else { set high $middle }
    }
    return [expr {[lindex $rows $low 1] >= $threshold}]
}

proc manchester::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} { error "median of nothing" }
    if {$count % 2} { return [lindex $sorted [expr {$count / 2}]] }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# ----------------------------------------------------------------------------
# Frame measures
# ----------------------------------------------------------------------------

# latency of the output from the preamble's last four transitions
proc manchester::latency {edges sent chip} {
    set delays {}
    foreach transition $sent {
        lassign $transition time direction
        foreach edge $edges {
            lassign $edge edge_time edge_direction
            if {$edge_time >= $time && $edge_time < $time + 2 * $chip && $edge_direction eq $direction} {
                lappend delays [expr {$edge_time - $time}]
                break
            }
        }
    }
    if {[llength $delays] < 4} { error "fewer than four preamble transitions reached the output" }
    return [median [lrange $delays end-3 end]]
}

# Output edges are paired in order with the sent transitions of the payload,
# and each pulse is compared with the sent one.
proc manchester::measure {rows threshold bits start chip} {
    set payload_start [expr {$start + 16 * $chip}]
    set all_chips [chips [concat [preamble] $bits]]
    set sent [transitions $all_chips $start $chip]
    set edges [edges $rows $threshold]

    set preamble_sent {}
    set payload_sent {}
    foreach transition $sent {
        if {[lindex $transition 0] < $payload_start - 1e-12} {
            lappend preamble_sent $transition
        } else {
            lappend payload_sent $transition
        }
    }
    set delay [latency $edges $preamble_sent $chip]

    # output edges of the payload, in order
    set first [expr {[lindex $payload_sent 0 0] + $delay - $chip / 2.0}]
    set last  [expr {[lindex $payload_sent end 0] + $delay + $chip}]
    set payload_edges {}
    foreach edge $edges {
        if {[lindex $edge 0] > $first && [lindex $edge 0] < $last} { lappend payload_edges $edge }
    }

    set in_order [expr {[llength $payload_edges] == [llength $payload_sent]}]
    if {$in_order} {
        foreach edge $payload_edges transition $payload_sent {
            if {[lindex $edge 1] ne [lindex $transition 1]} { set in_order 0 }
        }
    }

    set errors {}
    set missing 0
    set extra 0
    if {$in_order} {
        for {set k 0} {$k < [llength $payload_sent] - 1} {incr k} {
            set out_width  [expr {[lindex $payload_edges $k+1 0] - [lindex $payload_edges $k 0]}]
            set sent_width [expr {[lindex $payload_sent $k+1 0] - [lindex $payload_sent $k 0]}]
            lappend errors [expr {$out_width - $sent_width}]
        }
    } else {
        # Edges missing or extra: each sent pulse runs from its nearest
        # matching output edge (or its expected time) to the next output
        # edge of either direction, so a runt or a lost edge gives a large
        # width error.
        set used {}
        set matched {}
        foreach transition $payload_sent {
            lassign $transition time direction
            set expected [expr {$time + $delay}]
            set best -1
            set best_distance [expr {$chip / 2.0}]
            set index 0
            foreach edge $edges {
                lassign $edge edge_time edge_direction
                set distance [expr {abs($edge_time - $expected)}]
                if {$edge_direction eq $direction && $distance < $best_distance && $index ni $used} {
                    set best $index
                    set best_distance $distance
                }
                incr index
            }
            if {$best < 0} {
                incr missing
                lappend matched $expected
            } else {
                lappend used $best
                lappend matched [lindex $edges $best 0]
            }
        }
        set extra [expr {[llength $payload_edges] - ([llength $payload_sent] - $missing)}]

        set record_end [lindex $rows end 0]
        for {set k 0} {$k < [llength $payload_sent] - 1} {incr k} {
            set begin [lindex $matched $k]
            set sent_width [expr {[lindex $payload_sent $k+1 0] - [lindex $payload_sent $k 0]}]
            set end $record_end
            foreach edge $edges {
                if {[lindex $edge 0] > $begin + 1e-12} { set end [lindex $edge 0]; break }
            }
            lappend errors [expr {$end - $begin - $sent_width}]
        }
    }

    # bits from the output sampled mid-chip
    set bit_errors 0
    set index 0
    foreach bit $bits {
        set bit_start [expr {$payload_start + 2 * $index * $chip + $delay}]
        if {[catch {
            set first_chip  [level_at $rows $threshold [expr {$bit_start + 0.5 * $chip}]]
            set second_chip [level_at $rows $threshold [expr {$bit_start + 1.5 * $chip}]]
        }]} {
            incr bit_errors
        } elseif {$first_chip == $second_chip || $first_chip != $bit} {
            incr bit_errors
        }
        incr index
    }

    # class of each pulse: sent width, level, and whether it starts within
    # the first eight payload bits
    set early_end [expr {$payload_start + 16 * $chip - 1e-12}]
    set classes {}
    for {set k 0} {$k < [llength $payload_sent] - 1} {incr k} {
        lassign [lindex $payload_sent $k] time direction
        set sent_width [expr {[lindex $payload_sent $k+1 0] - $time}]
        set width_ns [expr {round($sent_width * 1e9)}]
        set level [expr {$direction eq "rise" ? "high" : "low"}]
        if {$time < $early_end} {
            lappend classes first8
        } else {
            lappend classes ${width_ns}_$level
        }
    }

    return [dict create bit_errors $bit_errors width_errors $errors latency $delay \
                missing $missing extra $extra classes $classes]
}

# worst (largest magnitude, sign kept) width error of each pulse class
proc manchester::class_worst {errors classes} {
    if {[llength $errors] != [llength $classes]} {
        error "[llength $errors] width errors against [llength $classes] classes"
    }
    set worst [dict create]
    foreach error $errors class $classes {
        if {![dict exists $worst $class] || abs($error) > abs([dict get $worst $class])} {
            dict set worst $class $error
        }
    }
    return $worst
}

proc manchester::range {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}
