# ----------------------------------------------------------------------------
# corner_slack.tcl    worst slack of each corner after extraction
# ----------------------------------------------------------------------------

# The stock final report gives the worst of both corners only.
set slack_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $slack_report w]
set_cmd_units -time ns

foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set command [list report_checks -scenes $corner -path_delay $side -format slack_only]
        set handle [open $slack_report a]
        puts $handle "\n$command"
        close $handle
        {*}$command -digits 4 >> $slack_report
    }
}
