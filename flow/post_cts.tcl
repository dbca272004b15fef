# Timing repair after the clock tree

# Read the constraints again so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(BENILO_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
source $::env(BENILO_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
