# WORST PATHS AT EACH CORNER
# The stock reports give the worst over both corners only. This one lists the worst path of
# every group (clk, and asynchronous for recovery and removal) at each corner, on the
# extracted parasitics of the final stage.
set sta_recovery_removal_checks_enabled 1
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -corner $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}
