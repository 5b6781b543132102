# CORNER SLACK
# The flow's own report gives one worst slack over both corners, so each corner is written apart.
set corner_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $corner_file "corner $corner"
  puts $corner_file "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 2]"
  puts $corner_file "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 2]"
}
close $corner_file
