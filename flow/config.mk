# testctl in the stock OpenROAD flow, sky130hd
FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = testctl
export DESIGN_NICKNAME = testctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/testctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)constraint.sdc

# both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)cts_setup.tcl

# synthesis, with ABC started afresh for each call (flow/synth.tcl)
export SYNTH_SCRIPT = $(FLOW_DESIGN_DIR)synth.tcl
