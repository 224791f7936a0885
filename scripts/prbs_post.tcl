#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# prbs_post.tcl    bit errors and chip widths of a prbs run
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here manchester.tcl]
source [file join $here frame_read.tcl]

lassign [post_arguments prbs_post.tcl $argv] frame_path data_path

if {[catch {
    set frame [frame_read $frame_path]
    set rows [manchester::read_columns $data_path 2]
    set result [manchester::measure $rows [frame_threshold] [dict get $frame bits] \
                    [dict get $frame start] [dict get $frame chip]]
} message]} {
    puts stderr "prbs_post.tcl: $message"
    exit 1
}

lassign [manchester::range [dict get $result width_errors]] least greatest
puts "bit_errors = [dict get $result bit_errors]"
puts [format "chip_width_error_ns = %.2f" [expr {$least * 1e9}]]
puts [format "chip_width_error_ns = %.2f" [expr {$greatest * 1e9}]]
puts [format "latency_ns = %.2f" [expr {[dict get $result latency] * 1e9}]]
puts "missing_edges = [dict get $result missing]"
puts "extra_edges = [dict get $result extra]"

# chip classes of a 1 Mb/s or 2 Mb/s frame
set chip_ns [expr {round([dict get $frame chip] * 1e9)}]
set worst [manchester::class_worst [dict get $result width_errors] [dict get $result classes]]
foreach class [list ${chip_ns}_low ${chip_ns}_high [expr {2 * $chip_ns}]_low [expr {2 * $chip_ns}]_high first8] {
    if {![dict exists $worst $class]} {
        puts stderr "prbs_post.tcl: the payload has no pulse of class $class"
        exit 1
    }
    puts [format "chip_error_%s_ns = %.2f" $class [expr {[dict get $worst $class] * 1e9}]]
}
