# WORST SLACK AT EACH CORNER
# Written after the final extraction, on the routed design with its SPEF.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set heading "corner $corner $check"
    set file [open $corner_report a]
    puts $file "== $heading"
    close $file
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $corner_report
  }
}
