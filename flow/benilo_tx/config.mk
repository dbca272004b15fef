# benilo_tx on sky130hd

export DESIGN_NAME = benilo_tx
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(BENILO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BENILO_ROOT)/flow/benilo_tx/constraint.sdc
export BENILO_SDC = $(SDC_FILE)
# Word-clock period of the fast corner's own mode
export BENILO_FAST_PERIOD = 13.333

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

include $(BENILO_ROOT)/flow/common.mk
