# ---------------------------------------------------------------------------
# corner_slack.tcl  Worst setup and hold slack at each corner
# ---------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_${corner}_ns = [sta::worst_slack -max -corner $corner]"
  puts $report "hold_slack_${corner}_ns = [sta::worst_slack -min -corner $corner]"
}
close $report
