# test_controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_controller
export PLATFORM = sky130hd

# Read the RTL with slang, as the project's own synthesis does. It defines SYNTHESIS, which places
# the clock buffer cell.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/test_controller.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners for repair and reports
# The kit's slowest Liberty is 1.28 V at -40 C, which is 80 mV above the lowest VDD of 1.2 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fixed die, wide enough for one met4 and one met5 strap of the grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4
