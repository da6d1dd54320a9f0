# sar_controller on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sar_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/sar_controller.sdc
export CONTROLLER_SDC = $(SDC_FILE)

# The SDC gives the period in ns, which the flow's own scan of it would read as ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

# Small fixed die
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.45

# Time the slow and the fast corner together
# The kit's nearest views are ss at 1.60 V and 100 C, beyond the slow extreme
# of 1.62 V and 85 C, and ff at 1.95 V and -40 C, as it has none at 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree against port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# Pad the tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl

export NUM_CORES ?= 2
