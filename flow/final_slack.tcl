# ------------------------------------------------------------------------------
# final_slack.tcl    Worst setup and hold path at each corner
# ------------------------------------------------------------------------------

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set report [open $path a]
        puts $report "==== $corner $delay"
        close $report
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded >> $path
    }
}
