# Halsum logic flow

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
WORK ?= build/flow
# Four threads, fixed: signoff sets OMP_NUM_THREADS=1, so nproc reports one core under
# signoff run, and the flow is the longest bench of CI (doc/notes/flow-route-time.md)
NUM_CORES := 4
PYTHON ?= python3

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WORK_DIR := $(abspath $(WORK))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Map at the slow corner
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) \
  DESIGN_CONFIG=$(HERE)/config.mk WORK_HOME=$(WORK_DIR) PDK_ROOT=$(PDK_ROOT) \
  NUM_CORES=$(NUM_CORES) LIB_FILES=$(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib

.PHONY: all finish figures plot

all: figures

# Start from nothing
# The stock flow does not rerun a step when config.mk changes, so every run is whole.
finish:
	rm -rf $(addprefix $(WORK_DIR)/,logs objects reports results)
	@mkdir -p $(WORK_DIR)
	$(ORFS) finish

figures: finish
	$(PYTHON) $(HERE)/figures.py $(WORK_DIR)

# Picture of the routed metal for the datasheet
PYTHON_EXE ?= /opt/eda/bin/python3
PLOT ?= doc/plots/logic_layout.png

plot:
	$(PYTHON_EXE) $(HERE)/../layout/plot.py --routing --width 800 \
	  $(WORK_DIR)/results/sky130hd/halsum_logic/base/6_final.gds $(PLOT)
