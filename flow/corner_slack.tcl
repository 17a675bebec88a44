# ===========================================================================
# corner_slack.tcl  worst setup and hold slack of each corner
# ===========================================================================

# The flow's own report gives only the worst over both corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

proc append_line { file text } {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    append_line $report "corner $corner $check"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
