# ----------------------------------------------------------------------------
# test_flow.tcl    tests of the flow figures
# ----------------------------------------------------------------------------

source [file join $root scripts flow_figures.tcl]

set flow_script [file join $root scripts flow_figures.tcl]
set flow_slack_path [file join $root tests cases flow_corner_slack.rpt]
set flow_route_path [file join $root tests cases flow_route.json]

proc flow_write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the value of script, or the error it raised, so that a broken parser fails
# its checks and not the whole run
proc flow_try {script} {
    if {[catch {uplevel 1 $script} result]} { return "error: $result" }
    return $result
}

proc flow_near {value expected} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= 1e-4}]
}

proc flow_table {corner side rows} {
    set text "report_checks -scenes $corner -path_delay $side -format slack_only\n"
    append text "Group                                    Slack\n"
    append text "----------------------------------------------\n"
    foreach {group slack} $rows { append text [format "%-30s %15s\n" $group $slack] }
    return "$text\n"
}

set flow_slacks [flow_try { flow_figures::read_text $flow_slack_path }]

# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------

# slow setup 9.5316 and fast hold 0.1028; the other corner gives 9.8445 and 0.1652
set setup [flow_try { flow_figures::corner_slack $flow_slacks slow max }]
set hold [flow_try { flow_figures::corner_slack $flow_slacks fast min }]
check "flow: setup slack at the slow corner 9.5316 ns" {[flow_near $setup 9.5316]} $setup
check "flow: hold slack at the fast corner 0.1028 ns" {[flow_near $hold 0.1028]} $hold
set value [flow_try { flow_figures::corner_slack $flow_slacks fast max }]
check "flow: fast setup is 9.8445 ns, apart from slow" {[flow_near $value 9.8445]} $value
set value [flow_try { flow_figures::corner_slack $flow_slacks slow min }]
check "flow: slow hold is 0.1652 ns, apart from fast" {[flow_near $value 0.1652]} $value
set value [flow_try { dict get [flow_figures::group_slacks $flow_slacks \
    "report_checks -scenes slow -path_delay max -format slack_only"] "path delay" }]
check "flow: group slacks keep a name with a space" {[flow_near $value 9.5316]} $value

set negative [flow_table fast min {asynchronous 0.2500 clk -0.0421}]
set value [flow_try { flow_figures::corner_slack $negative fast min }]
check "flow: negative hold slack keeps its sign" {[flow_near $value -0.0421]} $value

set ascending [flow_table slow max {asynchronous 1.5000 clk 0.7500}]
set descending [flow_table slow max {asynchronous 0.7500 clk 1.5000}]
set value [flow_try { flow_figures::corner_slack $ascending slow max }]
check "flow: worst of groups, larger first" {[flow_near $value 0.75]} $value
set value [flow_try { flow_figures::corner_slack $descending slow max }]
check "flow: worst of groups, smaller first" {[flow_near $value 0.75]} $value
set value [flow_try { flow_figures::worst {-0.2 0.1} }]
check "flow: worst of -0.2 and 0.1 in one order" {[flow_near $value -0.2]} $value
set value [flow_try { flow_figures::worst {0.1 -0.2} }]
check "flow: worst of -0.2 and 0.1 in the other order" {[flow_near $value -0.2]} $value

fails "flow: a corner that is not reported fails" { flow_figures::corner_slack $flow_slacks typical max }
fails "flow: an empty slack table fails" { flow_figures::corner_slack [flow_table slow max {}] slow max }
fails "flow: a slack that is not a number fails" {
    flow_figures::corner_slack [flow_table slow max {clk INF}] slow max
}
fails "flow: a table without its header fails" {
    flow_figures::corner_slack "report_checks -scenes slow -path_delay max -format slack_only\nclk 1.0\n" slow max
}
fails "flow: a section given twice fails" {
    flow_figures::corner_slack [string repeat [flow_table slow max {clk 1.0}] 2] slow max
}
fails "flow: a missing report fails" { flow_figures::read_text [file join $scratch flow_none.rpt] }

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

# 3 DRC markers and 2 antenna nets, after an earlier antenna count of 7
set route_text [flow_try { flow_figures::read_text $flow_route_path }]
set violations [flow_try { flow_figures::route_violations $route_text }]
check "flow: route violations 3 + 2 = 5" {$violations eq "5"} $violations
fails "flow: metrics without the DRC count fail" {
    flow_figures::route_violations [regsub {\s*"detailedroute__route__drc_errors": 3,} $route_text ""]
}
fails "flow: metrics without the antenna count fail" {
    flow_figures::route_violations [regsub -all {\s*"detailedroute__antenna__violating__nets": \d+,} $route_text ""]
}
fails "flow: a count that is not an integer fails" {
    flow_figures::route_violations [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": "N/A"}} $route_text]
}
fails "flow: truncated metrics fail" { flow_figures::route_violations [string range $route_text 0 200] }

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

set output [flow_try { exec tclsh $flow_script $flow_slack_path $flow_route_path }]
check "flow: command prints the three figures" {$output eq "setup_slack_ns = 9.532\nhold_slack_ns = 0.103\nroute_violations = 5"} $output

set garbled [flow_write flow_garbled.rpt [string map {9.5316 9.53x6} $flow_slacks]]
foreach {name slack_path route_path} [list \
        "missing slack report" [file join $scratch flow_none.rpt] $flow_route_path \
        "missing route metrics" $flow_slack_path [file join $scratch flow_none.json] \
        "garbled slack report" $garbled $flow_route_path] {
    set code [catch {exec tclsh $flow_script $slack_path $route_path} output]
    check "flow: command with a $name fails" {$code != 0 && ![string match "*= *" $output]} $output
}
