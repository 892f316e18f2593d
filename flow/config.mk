# dtm_cal on sky130_fd_sc_hd

FLOW_DIR := $(dir $(DESIGN_CONFIG))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dtm_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/dtm_cal.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# Keep the 3-bit state register as written: Yosys would otherwise re-encode it into four flops.
export SYNTH_ARGS = -nofsm

# time both ends of the cell library, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

export NUM_CORES = 2
