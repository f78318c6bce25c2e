# ------------------------------------------------------------------------------
# config.mk    Stock flow settings of the sinc3 decimator
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sinc3_decimator
export DESIGN_NICKNAME    = sinc3_decimator
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/decimator.sdc
export DECIMATOR_SDC      = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well as the data nets.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.5

# Port budgets follow the built tree, so timing is repaired only after the SDC
# has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing, fill and reports
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(PROJECT_ROOT)/flow/fill_before_route.tcl
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/final_slack.tcl
