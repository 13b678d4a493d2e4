# ------------------------------------------------------------------------------
# config.mk  ORFS design settings of the sequencer
# ------------------------------------------------------------------------------

export DESIGN_NAME   = rx_sequencer
export PLATFORM      = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/rx_sequencer.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/rx_sequencer.sdc
export SEQ_SDC_FILE  = $(SDC_FILE)

export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after the tree is replaced by post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl

# Liberty allows a fanout of 8, which the clock tree must keep too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's tracks are off the cells' grid, which slows the router.
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# supply grid sized to the block
export PDN_TCL       = $(SEQ_ROOT)/flow/pdn.tcl

# filler only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
