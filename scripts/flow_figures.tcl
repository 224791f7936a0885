#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_figures.tcl    slack and route violations of a flow run
# ----------------------------------------------------------------------------

namespace eval flow_figures {}

proc flow_figures::read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Slack tables
# ----------------------------------------------------------------------------

# {group slack ...} of the slack_only table printed under the title line
proc flow_figures::group_slacks {text title} {
    set lines [lmap line [split $text "\n"] {string trim $line}]
    set at [lsearch -all -exact $lines $title]
    if {[llength $at] != 1} { error "[llength $at] sections titled '$title'" }

    set rows [lrange $lines [expr {$at + 1}] end]
    if {![regexp {^Group\s+Slack$} [lindex $rows 0]] || ![regexp {^-+$} [lindex $rows 1]]} {
        error "no slack table under '$title'"
    }

    set result {}
    foreach row [lrange $rows 2 end] {
        if {$row eq ""} break
        if {![regexp {^(\S.*?)\s+(-?\d+\.\d+)$} $row -> group slack]} {
            error "unreadable row '$row' under '$title'"
        }
        dict set result $group $slack
    }
    if {[dict size $result] == 0} { error "empty slack table under '$title'" }
    return $result
}

proc flow_figures::worst {values} {
    if {[llength $values] == 0} { error "no slack to take the worst of" }
    return [tcl::mathfunc::min {*}$values]
}

# worst slack of one corner, side max (setup) or min (hold)
proc flow_figures::corner_slack {text corner side} {
    set title "report_checks -scenes $corner -path_delay $side -format slack_only"
    return [worst [dict values [group_slacks $text $title]]]
}

# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------

# flat metrics object of ORFS; a key given twice keeps its last value
proc flow_figures::metrics {text} {
    set body [string trim $text]
    if {[string index $body 0] ne "\{" || [string index $body end] ne "\}"} {
        error "metrics are not a JSON object"
    }
    set result {}
    foreach line [split [string range $body 1 end-1] "\n"] {
        set line [string trim [string trimright [string trim $line] ,]]
        if {$line eq ""} continue
        if {![regexp {^"([^"]+)"\s*:\s*(.+)$} $line -> key value]} {
            error "unreadable metric '$line'"
        }
        dict set result $key [string trim $value {"}]
    }
    return $result
}

proc flow_figures::count {metrics key} {
    if {![dict exists $metrics $key]} { error "no metric $key" }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "metric $key is '$value', not a count"
    }
    return $value
}

# detailed-route DRC markers plus nets that break the antenna rule
proc flow_figures::route_violations {text} {
    set metrics [metrics $text]
    return [expr {[count $metrics detailedroute__route__drc_errors] +
                  [count $metrics detailedroute__antenna__violating__nets]}]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: flow_figures.tcl CORNER_SLACK_REPORT ROUTE_METRICS"
        exit 2
    }
    lassign $argv slack_path route_path

    if {[catch {
        set slacks [flow_figures::read_text $slack_path]
        set setup [flow_figures::corner_slack $slacks slow max]
        set hold [flow_figures::corner_slack $slacks fast min]
        set violations [flow_figures::route_violations [flow_figures::read_text $route_path]]
    } message]} {
        puts stderr "flow_figures.tcl: $message"
        exit 1
    }

    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
    puts "route_violations = $violations"
}
