# ---------------------------------------------------------------------------
# corner_slack.tcl   Worst setup and hold paths at each corner
# ---------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_finish_corners.rpt

file delete $report

foreach corner $::env(CORNERS) {
    set channel [open $report a]
    puts $channel "Corner: $corner"
    close $channel

    report_checks -path_delay max -scenes $corner -format end -digits 3 >> $report
    report_checks -path_delay min -scenes $corner -format end -digits 3 >> $report
}
