# Worst slack of every path group at each corner, after the final extraction

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $path a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $path
  }
}
