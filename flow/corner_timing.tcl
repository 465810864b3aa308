# CORNER SLACK
# The session holds both corners, and ORFS reports only the worst of them, so
# every check is reported again for one scene at a time.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $slack_report w]
close [open $path_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $slack_report

    set channel [open $path_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $path_report
  }
}
