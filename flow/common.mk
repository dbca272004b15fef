# Settings shared by both tops

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The kit's full-adder cells ripple at about 1 ns a bit at the slow corner, so adders are left to
# ABC. ABC maps with the typical Liberty, so it is given half the slow corner's 6.0 ns word clock.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Placement
export GPL_TIMING_DRIVEN = 0
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

# Port budgets follow the tree, so timing is repaired once the SDC is read again after it is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BENILO_ROOT)/flow/post_cts.tcl

# Keep conb_1 apart from its neighbours at every legalisation
export PRE_DETAIL_PLACE_TCL = $(BENILO_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(BENILO_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BENILO_ROOT)/flow/padding.tcl

# Per-corner slack at the end
export POST_FINAL_REPORT_TCL = $(BENILO_ROOT)/flow/corners.tcl
