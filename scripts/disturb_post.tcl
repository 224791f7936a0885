#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# disturb_post.tcl    idle transitions under a disturbance, then a burst
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here manchester.tcl]
source [file join $here frame_read.tcl]

set window 30e-6

lassign [post_arguments disturb_post.tcl $argv] frame_path data_path

proc column {rows index} {
    set result {}
    foreach row $rows { lappend result [list [lindex $row 0] [lindex $row $index]] }
    return $result
}

if {[catch {
    set frame [frame_read $frame_path]
    set threshold [frame_threshold]
    set rows [manchester::read_columns $data_path 4]

    # columns: time, data, valid, v(inp) - v(vm)
    set valid_edges [manchester::edges [column $rows 2] $threshold]
    if {[llength $valid_edges] == 0 || [lindex $valid_edges 0 1] ne "rise"} {
        error "valid never rises"
    }
    set open_time [lindex $valid_edges 0 0]
    set close_time [expr {$open_time + $window}]
    if {$close_time > [dict get $frame start]} {
        error "the burst starts inside the idle window"
    }

    set transitions 0
    foreach edge [manchester::edges [column $rows 1] $threshold] {
        set time [lindex $edge 0]
        if {$time >= $open_time && $time <= $close_time} { incr transitions }
    }
    set lowest {}
    foreach row $rows {
        lassign $row time data valid offset
        if {$time >= $open_time && $time <= $close_time && ($lowest eq "" || $offset < $lowest)} {
            set lowest $offset
        }
    }

    set burst [manchester::measure [column $rows 1] $threshold [dict get $frame bits] \
                   [dict get $frame start] [dict get $frame chip]]
} message]} {
    puts stderr "disturb_post.tcl: $message"
    exit 1
}

puts [format "lowest_inp_mv = %.2f" [expr {$lowest * 1e3}]]
puts "burst_bit_errors = [dict get $burst bit_errors]"
if {[dict get $burst bit_errors] == 0 && [dict get $burst missing] == 0 && [dict get $burst extra] == 0} {
    puts "transitions = $transitions"
} else {
    puts stderr "disturb_post.tcl: the burst was not decoded, so transitions are not printed"
}
