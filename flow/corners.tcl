# Worst slack at the slow and cold corners

# Summary lines for the bench, then the worst path of each check for the reader; the fast corner
# is timed at its own word-clock period by fast_corner.tcl
source $::env(BENILO_ROOT)/flow/slack.tcl
set report $::env(REPORTS_DIR)/6_corners.rpt
set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
set file [open $report w]
foreach corner {slow cold} {
  foreach {side check} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] $side]]
    write_slack $file $corner $check $side $slack
  }
}
close $file

close [open $paths w]
foreach corner {slow cold} {
  foreach side {max min} {
    report_checks -scenes $corner -path_delay $side -fields {slew cap fanout} -digits 3 >> $paths
  }
}
