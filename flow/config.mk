FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# DESIGN
export PLATFORM        = asap7
export DESIGN_NAME     = slice_logic
export DESIGN_NICKNAME = julswingslice
export VERILOG_FILES   = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE        = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow corner, where the flow's default is the fast one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
# A site of padding on each side of every cell and a lower density ease the router's first pass,
# which left 4491 violations at 50% and 0.65 without padding, and 4026 with these settings.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 10

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
