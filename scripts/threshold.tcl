# ----------------------------------------------------------------------------
# threshold.tcl    comparator trip points from a slow ramp
# ----------------------------------------------------------------------------

namespace eval threshold {}

# rows {time data inp vm}: the first falling output edge, then the first
# rising one after it, each as {time offset} with the offset v(inp) - v(vm)
# interpolated at the edge; wanted "fall" stops after the falling edge
proc threshold::trip_edges {rows logic_threshold {wanted {fall rise}}} {
    if {$wanted ni {fall {fall rise}}} { error "unknown edges '$wanted'" }
    set result {}
    set next fall
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous time_a data_a inp_a vm_a
        lassign $row time_b data_b inp_b vm_b
        set above_a [expr {$data_a >= $logic_threshold}]
        set above_b [expr {$data_b >= $logic_threshold}]
        if {$above_a != $above_b && ($above_b ? "rise" : "fall") eq $next} {
            set share [expr {($logic_threshold - $data_a) / ($data_b - $data_a)}]
            set time [expr {$time_a + $share * ($time_b - $time_a)}]
            set offset [expr {($inp_a - $vm_a) + $share * (($inp_b - $vm_b) - ($inp_a - $vm_a))}]
            lappend result [list $time $offset]
            if {[llength $result] == [llength $wanted]} { return $result }
            set next rise
        }
        set previous $row
    }
    error "the output did not [expr {$next eq "fall" ? "fall" : "rise again"}] during the ramp"
}

# offsets of the falling and the rising edge
proc threshold::trip_points {rows logic_threshold} {
    set result {}
    foreach edge [threshold::trip_edges $rows $logic_threshold] {
        lappend result [lindex $edge 1]
    }
    return $result
}

# value of column index at the last sample before time
proc threshold::sample_before {rows index time} {
    set value {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} break
        set value [lindex $row $index]
    }
    if {$value eq ""} { error "no sample before [format %.3g $time] s" }
    return $value
}
