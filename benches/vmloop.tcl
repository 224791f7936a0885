#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# vmloop.tcl    V_m loop gain on a netlist copy with the loop cut
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "vmloop.tcl: $name is not set"
        exit 2
    }
}
cd $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Netlist copy with the probe
# ----------------------------------------------------------------------------

# The shunt device is the only nfet whose gate is on x. Its gate moves to g2
# and a 0 V source joins x to g2, so the probe exists in this copy alone.
proc cut_loop {text} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set inside 0
    set cut 0
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "vm_buffer"}]
        } elseif {$first eq ".ends" && $inside} {
            lappend out "vloop x g2 0"
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set terminals {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend terminals $word
            }
            set model [lindex $terminals end]
            set nodes [lrange $terminals 0 end-1]
            if {[llength $nodes] == 4 && [string match -nocase *nfet* $model] && [lindex $nodes 1] eq "x"} {
                set words [lreplace $words 2 2 g2]
                set line [join $words " "]
                incr cut
            }
        }
        lappend out $line
    }
    if {$cut != 1} { error "found $cut nfets with their gate on x in vm_buffer, expected 1" }
    return [join $out \n]
}

if {[catch {
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    set handle [open loop_netlist.spice w]
    puts $handle [cut_loop $text]
    close $handle
} message]} {
    puts stderr "vmloop.tcl: $message"
    exit 1
}

set handle [open loop.inc w]
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include loop_netlist.spice"
close $handle

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

if {[catch {exec ngspice -b [file join $root benches vmloop.sp] >& vmloop.log} message]} {
    puts stderr "vmloop.tcl: ngspice failed: $message (see vmloop.log)"
    exit 1
}
set handle [open vmloop.log]
set log [read $handle]
close $handle

set found 0
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (-?[0-9.]+(e[-+]?[0-9]+)?)$} [string trim $line] -> name value]} {
        puts "$name = $value"
        if {$name eq "phase_margin_deg"} { set found 1 }
    }
}
if {!$found} {
    puts stderr "vmloop.tcl: no phase margin in vmloop.log"
    exit 1
}
