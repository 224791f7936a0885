# ----------------------------------------------------------------------------
# frame_read.tcl    reads the frame line of a stimulus file
# ----------------------------------------------------------------------------

proc frame_read {path} {
    if {![file readable $path]} { error "no readable frame file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\* frame start=(\S+) chip=(\S+) bits=([01]+) depth=(\S+) disturb=(\S+)$} \
              $text -> start chip bits depth disturb]} {
        error "$path has no frame line"
    }
    foreach value [list $start $chip $depth $disturb] {
        if {![string is double -strict $value]} { error "$path: '$value' is not a number" }
    }
    return [dict create start $start chip $chip bits [split $bits ""] depth $depth disturb $disturb]
}

proc frame_threshold {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to a number"
    }
    return [expr {$::env(SIGNOFF_VDD) / 2.0}]
}

# FRAME ?DATA?, the data file defaulting to data.txt in the run folder
proc post_arguments {script arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: $script FRAME ?DATA?"
        exit 2
    }
    if {[llength $arguments] == 2} {
        return $arguments
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$script: no data file and no SIGNOFF_DIR"
        exit 2
    }
    return [list [lindex $arguments 0] [file join $::env(SIGNOFF_DIR) data.txt]]
}
