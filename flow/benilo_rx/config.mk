# benilo_rx on sky130hd

export DESIGN_NAME = benilo_rx
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(BENILO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BENILO_ROOT)/flow/benilo_rx/constraint.sdc
export BENILO_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

include $(BENILO_ROOT)/flow/common.mk
