FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_sar.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# CLOCK TREE
# Port delays count from the tree's mean arrival, so the SDC is read again once the tree is
# built and timing is repaired there instead of inside the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ROUTING
export OR_SEED = 7
