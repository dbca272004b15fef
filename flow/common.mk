# Settings shared by both tops

# Corners
# The kit's ss logic at 1.60 V is slower at -40 C than at 100 C, so a cold ss corner is repaired
# and reported beside the stock slow one.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The kit's full-adder and majority cells ripple at about 1 ns a bit at the slow corner, so adders
# are left to ABC and the majority cells are kept out of its mapping. ABC maps with the typical
# Liberty, which is about three times faster than ss at 1.60 V, so its target is a quarter of the
# slow word clock.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4
export ABC_CLOCK_PERIOD_IN_PS = 2500
export SYNTH_CANONICALIZE_TCL = $(BENILO_ROOT)/flow/keep.tcl

# Placement
export GPL_TIMING_DRIVEN = 0
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair
# Setup is repaired 0.3 ns past zero on the global route's estimate, because the extracted
# routing of benilo_rx came out 0.6 ns slower than that estimate at the cold corner.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_LAST_GASP = 1

# Routing
export FASTROUTE_TCL = $(BENILO_ROOT)/flow/fastroute.tcl

# Port budgets follow the tree, so timing is repaired once the SDC is read again after it is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BENILO_ROOT)/flow/post_cts.tcl

# Keep conb_1 apart from its neighbours at every legalisation
export PRE_DETAIL_PLACE_TCL = $(BENILO_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(BENILO_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BENILO_ROOT)/flow/padding.tcl

# Per-corner slack at the end, the fast corner at its own word-clock period
export POST_FINAL_REPORT_TCL = $(BENILO_ROOT)/flow/corners.tcl
