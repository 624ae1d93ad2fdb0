# ============================================================================
# corner_slack.tcl  -  Worst setup and hold slack of each corner
# ============================================================================
# Runs after the final report, on the extracted parasitics. The flow's own
# worst slack is taken over all corners at once.

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "Time unit: [sta::unit_scale_abbrev_suffix time]"

foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  puts $report [format "worst slack max %.4f" [sta::worst_slack -corner $corner -max]]
  puts $report [format "worst slack min %.4f" [sta::worst_slack -corner $corner -min]]
}

close $report
