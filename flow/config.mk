# =============================================================================
# config.mk   Stock OpenROAD flow settings for range_ctrl
# =============================================================================

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = range_ctrl
export DESIGN_NICKNAME = range_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(realpath $(FLOW_DIR)/../rtl/range_ctrl.sv)
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# The RTL keeps the pin name strong under `begin_keywords, which yosys's own
# reader does not take
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# A core sized by utilisation is narrower than the platform's TopMetal1
# straps, and the power grid then fails (PDN-0185).

export DIE_AREA        = 0 0 150 150
export CORE_AREA       = 20 20 130 130
export PLACE_DENSITY   = 0.60

# -----------------------------------------------------------------------------
# Corners and repair
# -----------------------------------------------------------------------------
# Repair at the default margins left the slow corner's counter paths about
# 30 ps after routing, so setup is repaired to 0.2 ns.

export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# Liberty limits fanout to 8, which binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# -----------------------------------------------------------------------------
# Finish
# -----------------------------------------------------------------------------
# The final report gives only the worst slack over both corners and no count
# of unrouted nets, so a hook adds both to the metrics.

export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

export OR_SEED         = 42
export NUM_CORES      ?= 2
