# PER-CORNER SLACK
# The flow's metrics keep the worst over all corners only: write each corner's setup and hold
# slack (ns, with the SDC's derate) beside the final report.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $side] * 1e9}]
    puts $report [format "%s %s %.4f" $corner $check $slack]
  }
}
close $report
