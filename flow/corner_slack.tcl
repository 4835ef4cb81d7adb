# worst setup and hold slack at each corner, on the extracted parasitics
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $slack_file [format "corner %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $slack_file [format "corner %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $slack_file
