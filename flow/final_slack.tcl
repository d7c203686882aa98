# Worst slack of each corner

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $slack_report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $slack_report
  }
}
