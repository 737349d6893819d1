# =============================================================================
# config.mk  ORFS design configuration for the March sequencer
# =============================================================================

FLOW_FOLDER  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export PLATFORM               = ihp-sg13g2
export DESIGN_NAME            = march_sequencer
export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/march_sequencer.sv
export SDC_FILE               = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# SDC_FILE is unset by the time POST_CTS_TCL reads the SDC again
export SEQUENCER_SDC          = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS                = slow fast

# Repair keeps 100 ps in hand, because sign-off times extracted RC one corner
# at a time and the flow repairs both corners together on estimates.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# At 40 % the core is about 270 um on a side, well over the 100 um that the
# power ring needs.
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL          = $(FLOW_FOLDER)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too, at the leaves by the cluster
# size and at the root by the buffer distance. Repair after the tree runs in
# POST_CTS_TCL instead, once the port budgets follow the tree.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl

# -----------------------------------------------------------------------------
# Route and finish
# -----------------------------------------------------------------------------

# Fixed router seed
export OR_SEED                = 7

# Decap cells are left out of the fill to keep the routed block clean
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
