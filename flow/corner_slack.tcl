# Worst setup and hold slack at each library corner, after extraction, for bench/flow.py
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}
