# ltadc_seq on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ltadc_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ltadc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock rule would read the SDC's 250 (ns) as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50
# Padding leaves the router room at the pins, so detailed routing converges sooner.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Pin access takes most of the detailed routing time on a block this small, and one access
# point for each pin is enough at this density. These arguments replace the stock ones.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -min_access_points 1

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Port budgets count from the built tree, so timing is repaired after CTS by our own hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQ_SDC_FILE = $(SDC_FILE)
