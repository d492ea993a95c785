# ==============================================================================
# config.mk  Stock-flow design configuration of the counter
# ==============================================================================

FLOW_DIR                      := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT                  := $(abspath $(FLOW_DIR)/..)
KIT_LIB                       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = acacia_counter
export DESIGN_NICKNAME        = acacia_counter
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/acacia_counter.sv
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_TOP_PARAMS     = W 14 SETTLE 256
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Libraries and corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast

# The kit's own Liberty, which is newer than the platform's copies
export SLOW_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES              = $(TYP_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05

# Repair runs after the constraints are read again on the built tree, so that
# port budgets count from the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ACACIA_SDC             = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Routing and finishing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_report.tcl
