# worst slack of each corner in ns, one line each: CORNER setup|hold SLACK
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report [format "%s setup %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $report [format "%s hold %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $report
