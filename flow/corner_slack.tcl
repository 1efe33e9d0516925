# Worst slack at each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $report "$corner $check [format %.4f $slack]"
  }
}
close $report
