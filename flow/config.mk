# ============================================================================
# config.mk   ORFS configuration of the logic
# ============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# Design
export DESIGN_NAME          = pll_logic
export DESIGN_NICKNAME      = pll_logic
export PLATFORM             = ihp-sg13g2
export VERILOG_FILES        = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(ROOT_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/pll_logic.sdc

# Corners
# The flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Delay cells kept from synthesis on
export POST_SYNTH_TCL = $(FLOW_DIR)/keep.tcl

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Tracks on the cells' grid, and 30 % of each layer held back in global
# routing, so the detailed router converges in a few iterations
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and its root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Port delays count from the tree's mean arrival, so the SDC is read again
# once the tree is built and the repair runs after that.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export FLOW_SDC               = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
