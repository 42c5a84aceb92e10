FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
# DESIGN_NAME and VERILOG_FILES are given by benches/flow.py, which holds the one copy of the top
export PLATFORM = sky130hd
export SDC_FILE = $(FLOW_CONFIG_DIR)powtick.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps on the platform's typical library, and every later step times both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTE
export OR_SEED = 7

export NUM_CORES ?= $(shell nproc)
