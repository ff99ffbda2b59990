# lobbyclock logic on sky130hd

LOBBYCLOCK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOBBYCLOCK_ROOT := $(abspath $(LOBBYCLOCK_FLOW)/..)

export DESIGN_NAME     = lobbyclock_logic
export DESIGN_NICKNAME = lobbyclock_logic
export PLATFORM        = sky130hd

# Design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(LOBBYCLOCK_ROOT)/,$(shell cat $(LOBBYCLOCK_ROOT)/rtl/sources.f))
export SDC_FILE      = $(LOBBYCLOCK_FLOW)/lobbyclock_logic.sdc

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100
