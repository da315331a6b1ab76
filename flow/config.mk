# Halsum logic on sky130hd

HALSUM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
HALSUM_PKG := $(HALSUM_ROOT)/rtl/halsum_pkg.sv
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = halsum_logic
export PLATFORM = sky130hd

# Read the logic bench's RTL
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HALSUM_PKG) \
  $(filter-out $(HALSUM_PKG),$(sort $(wildcard $(HALSUM_ROOT)/rtl/*.sv)))
export SDC_FILE = $(HALSUM_ROOT)/flow/halsum_logic.sdc

# Leave adders to ABC
# The platform's full-adder cells turn the lag search's 127-bit agreement count into a
# ripple of 17 adders, 17 ns at the slow corner.
export ADDER_MAP_FILE :=

# Time slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Keep global routes off the pin layers
export FASTROUTE_TCL = $(HALSUM_ROOT)/flow/fastroute.tcl

# Report each corner after routing
export POST_FINAL_REPORT_TCL = $(HALSUM_ROOT)/flow/corner_slack.tcl
