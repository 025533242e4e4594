# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for zarect_search
# ----------------------------------------------------------------------------

export DESIGN_NAME        = zarect_search
export DESIGN_NICKNAME    = zarect_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ZARECT_ROOT)/rtl/zarect_search.sv
export SDC_FILE           = $(ZARECT_ROOT)/flow/zarect_search.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless it is given both.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.65

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing
export MAKE_TRACKS        = $(ZARECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(ZARECT_ROOT)/flow/fastroute.tcl
