# Worst slack of each corner on the extracted parasitics, in ps, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_${corner}_ps = [format %.3f [sta::worst_slack -corner $corner -max]]"
  puts $report "hold_slack_${corner}_ps = [format %.3f [sta::worst_slack -corner $corner -min]]"
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}
