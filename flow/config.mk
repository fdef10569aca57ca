# ORFS configuration of namtick_cal on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = namtick_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/namtick_cal.sv)
export VERILOG_TOP_PARAMS = START 1024 SETTLE 16 WINDOW 64
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Yosys's own reader stops at the conditional expression returned by distance(), so slang
# reads the RTL.
export SYNTH_HDL_FRONTEND = slang

# ABC maps for the VCO domain, the faster clock. ORFS would otherwise take the first period
# it finds in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 12500

# Timing corners
# vddd runs from 1.5 to 1.95 V between -40 and 85 C. ss_n40C_1v44 lies below the lowest supply,
# so it bounds the slow end with some room. At so low a supply the cells are slower cold than
# hot, so ss_100C_1v40 is the milder of the two. ff_n40C_1v95 sits at the highest supply and
# the coldest temperature, where the cells are fastest and hold is tightest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Power is read at the typical corner by flow/run.py, outside ORFS.
export NAMTICK_TYPICAL_LIB = $(SKY130HD_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Timing repair
# The stock repair after the tree is skipped and redone in post_cts.tcl, after the constraints
# have been read again with clock_tree_built set, so that it sees the propagated clocks. ORFS
# clears SDC_FILE before that step, so the path travels as NAMTICK_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export NAMTICK_SDC = $(SDC_FILE)

# Hold is repaired to 0.2 ns because the routed parasitics took about 0.1 ns off the removal
# slack at the release of rst_ref_n, against the estimate that the repair works from.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
