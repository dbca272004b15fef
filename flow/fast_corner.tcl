# Fast corner at its own word-clock period

# The flow repairs at the slow period only, and OpenSTA here crashes when a clock is made again
# in the flow's session, so the routed design is timed again in a session of its own.
foreach library $::env(FAST_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
set ::word_period $::env(BENILO_FAST_PERIOD)
read_sdc $::env(BENILO_SDC)

# Summary lines for the bench, then the worst paths for the reader
source $::env(BENILO_ROOT)/flow/slack.tcl
set file [open $::env(REPORTS_DIR)/6_fast.rpt w]
foreach {side check} {max setup min hold} {
  write_slack $file fast $check $side [sta::time_sta_ui [sta::worst_slack_cmd $side]]
}
close $file

# Record the periods timed here, which the bench checks against the fast corner's own
set file [open $::env(REPORTS_DIR)/6_fast_clocks.rpt w]
foreach clock [all_clocks] {
  puts $file "clock [get_name $clock] [format %.4f [get_property $clock period]]"
}
close $file

report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/6_fast_paths.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(REPORTS_DIR)/6_fast_paths.rpt
