check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log

# worst slack by corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report "$corner $check [format %.4f [worst_slack -corner $corner -$side]]"
  }
}
close $report
