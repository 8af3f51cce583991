# Worst setup and hold path at each corner

set corner_report $::env(REPORTS_DIR)/6_corner_timing.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded -digits 3 \
      >> $corner_report
  }
}
