# ============================================================================
# config.mk  Stock OpenROAD flow settings of the match-trim search
# ============================================================================

export DESIGN_NAME     = match_search
export DESIGN_NICKNAME = match_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RIVWAKE_ROOT)/rtl/match_search.sv
export SDC_FILE           = $(RIVWAKE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Both corners are repaired in one run; the lists come from the platform
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The library's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# Decap cells placed ahead of detailed routing leave violations
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export MAKE_TRACKS   = $(RIVWAKE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RIVWAKE_ROOT)/flow/fastroute.tcl
