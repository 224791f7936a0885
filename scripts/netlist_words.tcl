# ----------------------------------------------------------------------------
# netlist_words.tcl    nodes and model of a netlist device line
# ----------------------------------------------------------------------------

# words of an instance line, up to its first parameter: nodes, then model
proc device_terminals {words} {
    set terminals {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend terminals $word
    }
    return [list [lrange $terminals 0 end-1] [lindex $terminals end]]
}
