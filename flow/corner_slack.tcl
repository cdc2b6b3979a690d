# SLACK AT EACH CORNER
# The stock report gives the worst setup slack over all corners and no hold
# slack, so each corner is written here from the same extracted session.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  puts $report [format "%s %.4f %.4f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
close $report
