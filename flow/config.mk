export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = ihp-sg13g2

export CTRL_FLOW_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES   = $(CTRL_FLOW_DIR)/../rtl/pll_ctrl.sv
export SDC_FILE        = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners are timed and repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# a site of space beside each cell eases pin access on Metal2, so detailed routing converges sooner
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# the Liberty fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# tracks on the cell grid, and 30 % of each layer held back in global routing
export MAKE_TRACKS  = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/corner_slack.tcl
