#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# wiring.tcl    inter-cell wiring capacitance from the top's extraction
# ----------------------------------------------------------------------------

namespace eval wiring {}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# lines of a SPICE file with continuations joined and comments dropped
proc wiring::lines {path} {
    if {![file readable $path]} { error "wiring: cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set joined {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} { error "wiring: continuation before any line in $path" }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# add farads to a pair's sum
proc wiring::add {name key farads} {
    upvar 1 $name sums
    if {[dict exists $sums $key]} { set farads [expr {[dict get $sums $key] + $farads}] }
    dict set sums $key $farads
}

# SPICE value with an optional scale suffix, in farads
proc wiring::value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $word -> number suffix] && [string is double -strict $number]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "wiring: '$word' is not a capacitance"
}

# Capacitors of the first .subckt in a file, as a dict of sorted node pairs
# to farads, and the subcircuit's ports. A file without a .subckt or with
# no capacitor fails, because an extraction always has both.
proc wiring::capacitors {path} {
    set ports {}
    set found 0
    set pairs [dict create]
    set count 0
    foreach line [wiring::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$found} break
            set found 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            if {$found} break
        } elseif {$found && [string match c* $first]} {
            if {[llength $words] < 4} { error "wiring: short capacitor line in $path: $line" }
            lassign $words name a b word
            set farads [wiring::value $word]
            if {$a eq $b} continue
            set key [lsort [list $a $b]]
            wiring::add pairs $key $farads
            incr count
        }
    }
    if {!$found} { error "wiring: no .subckt in $path" }
    if {$count == 0} { error "wiring: no capacitor in $path" }
    return [list $ports $pairs]
}

# instances of the upper level: name, cell and nets in port order
proc wiring::instances {path top} {
    set inside 0
    set result {}
    foreach line [wiring::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $top}]
            if {$inside} { set ports [lrange $words 2 end] }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            lappend result [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    if {[llength $result] == 0} { error "wiring: no instance of $top in $path" }
    return [list $ports $result]
}

# ----------------------------------------------------------------------------
# Wiring of the upper level
# ----------------------------------------------------------------------------

# Class of a node of the flat extraction: an upper-level net keeps its name,
# a leaf's inner net or an unnamed one becomes "other".
proc wiring::class {node nets} {
    if {$node in $nets} { return $node }
    return other
}

# Top extraction less the leaves' own, for each pair of upper-level nets and
# for each upper-level net against everything else (returned against
# ground). Leaves are {instance cell nets}; leaf_caps maps a cell to its
# {ports pairs}.
proc wiring::difference {top_pairs upper_nets leaves leaf_caps ground} {
    set sum [dict create]
    dict for {pair farads} $top_pairs {
        lassign $pair a b
        set key [lsort [list [wiring::class $a $upper_nets] [wiring::class $b $upper_nets]]]
        wiring::add sum $key $farads
    }
    foreach leaf $leaves {
        lassign $leaf instance cell nets
        if {![dict exists $leaf_caps $cell]} { error "wiring: no extraction of $cell" }
        lassign [dict get $leaf_caps $cell] ports pairs
        if {[llength $ports] != [llength $nets]} {
            error "wiring: $instance has [llength $nets] nets, $cell [llength $ports] ports"
        }
        foreach port $ports net $nets { set map($port) $net }
        dict for {pair farads} $pairs {
            set mapped {}
            foreach node $pair {
                lappend mapped [expr {[info exists map($node)] ? [wiring::class $map($node) $upper_nets] : "other"}]
            }
            set key [lsort $mapped]
            wiring::add sum $key [expr {-$farads}]
        }
        array unset map
    }

    # everything that is not an upper-level net is taken as ground
    set result [dict create]
    dict for {pair farads} $sum {
        lassign $pair a b
        if {$a eq "other" && $b eq "other"} continue
        if {$a eq "other"} { set a $ground }
        if {$b eq "other"} { set b $ground }
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        wiring::add result $key $farads
    }
    return $result
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc wiring::main {argv} {
    set usage "usage: wiring.tcl -top EXTRACTED -upper UPPER -leaves DIR -out FILE"
    if {[llength $argv] % 2 != 0} { error $usage }
    array set option $argv
    foreach key {-top -upper -leaves -out} {
        if {![info exists option($key)]} { error $usage }
    }

    lassign [wiring::capacitors $option(-top)] top_ports top_pairs
    lassign [wiring::instances $option(-upper) ravask] upper_ports leaves
    set upper_nets $upper_ports
    foreach leaf $leaves {
        foreach net [lindex $leaf 2] {
            if {$net ni $upper_nets} { lappend upper_nets $net }
        }
    }
    set leaf_caps [dict create]
    foreach leaf $leaves {
        set cell [lindex $leaf 1]
        if {![dict exists $leaf_caps $cell]} {
            dict set leaf_caps $cell [wiring::capacitors [file join $option(-leaves) $cell.spice]]
        }
    }
    set wiring [wiring::difference $top_pairs $upper_nets $leaves $leaf_caps vss]

    # Capacitors under 0.05 fF are left out. A negative difference means the
    # top shields a leaf's own coupling; it is reported and left out too.
    set lines {}
    set dropped {}
    set index 0
    foreach pair [lsort [dict keys $wiring]] {
        set farads [dict get $wiring $pair]
        if {$farads < -0.05e-15} {
            lappend dropped [format "%s %s %.3f fF" {*}$pair [expr {$farads * 1e15}]]
            continue
        }
        if {$farads < 0.05e-15} continue
        lappend lines [format "cwire%-3d %-10s %-10s %8.3ff" $index {*}$pair [expr {$farads * 1e15}]]
        incr index
    }
    set handle [open $option(-out) w]
    puts $handle "* Generated by make wiring (scripts/wiring.tcl): wiring of the inter-cell nets,"
    puts $handle "* the extraction of the top cell (signoff extract signoff/block.toml ravask)"
    puts $handle "* less its leaves' own (signoff extract signoff/ravask.toml), capacitance only."
    foreach line $lines { puts $handle $line }
    close $handle
    foreach entry $dropped { puts "negative, left out: $entry" }
    puts "[llength $lines] capacitors written to $option(-out)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
