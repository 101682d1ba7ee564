FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bidstep_logic
export DESIGN_NICKNAME = bidstep_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bidstep_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_ARGS = -noabc

# repair and report at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# run settings
export NUM_CORES = 2
export OR_SEED = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
