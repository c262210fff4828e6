# mudsit_cal through the stock flow on sky130hd
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mudsit_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/mudsit_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/mudsit_cal.sdc

# The post-CTS step sources the SDC again, and SDC_FILE is unset by then
export MUDSIT_SDC = $(FLOW_DESIGN_DIR)/mudsit_cal.sdc

# Slow and fast corners of the whole supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Registers that synthesis keeps for their keep attribute would go in the floorplan's dead-logic
# removal, with the logic that feeds them, so they are held there.
export PRE_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)/keep_registers.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)/release_registers.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Timing is repaired once, after the SDC is read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
