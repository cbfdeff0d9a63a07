# The project's root, from this file's place, so that ORFS can be run on it by hand too
export PDH_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = pdh_cal
export DESIGN_NICKNAME = pdh_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PDH_ROOT)/rtl/pdh_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PDH_ROOT)/flow/pdh_cal.sdc

# Timing corners
# The flow repairs setup at the slow corner and hold at the fast one, with a hold margin, so that
# both Liberty corners are closed by the flow itself and not only reported.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
