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

# Map without a222oi
# Its six inputs lie too close on li1 for access from met1. After the detailed router's
# second iteration its 144 instances carried a third to a half of the violations, three or
# four a cell, against under one for every other cell type with more than 20 instances.
export DONT_USE_CELLS = sky130_fd_sc_hd__a222oi_1

# Size the floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Keep a site free beside every cell
# Pin access matches the access patterns of every pair of abutting cells, which took 70 %
# of each of its three runs. A free site leaves each cell on its own and also moves
# neighbouring pins apart on met1.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Place for wire length and timing only
# The routability loop ran 16 to 22 rounds against a congestion that global routing never
# sees (no overflow on any layer), and placement took twice as long.
export GPL_ROUTABILITY_DRIVEN = 0

# Keep global routes off the pin layers
export FASTROUTE_TCL = $(HALSUM_ROOT)/flow/fastroute.tcl

# Repair antennas with diodes
export PRE_GLOBAL_ROUTE_TCL = $(HALSUM_ROOT)/flow/grt_antenna.tcl

# Report each corner after routing
export POST_FINAL_REPORT_TCL = $(HALSUM_ROOT)/flow/corner_slack.tcl
