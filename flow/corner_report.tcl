# ============================================================================
# corner_report.tcl -- routed slack and power, one corner at a time
# ============================================================================
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  set out [open $report a]
  puts $out "==== corner $corner"
  close $out
  report_checks -path_delay max -scenes $corner -group_path_count 1 -format end -digits 3 >> $report
  report_checks -path_delay min -scenes $corner -group_path_count 1 -format end -digits 3 >> $report
  report_power -scene $corner -digits 4 >> $report
}
