# ----------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of llapso_cal
# ----------------------------------------------------------------------------

export DESIGN_NAME        = llapso_cal
export DESIGN_NICKNAME    = llapso_cal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(LLAPSO_ROOT)/rtl/llapso_cal.sv
export SDC_FILE           = $(LLAPSO_FLOW_DIR)/constraint.sdc
export LLAPSO_SDC         = $(LLAPSO_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners and timing repair
# ============================================================================

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LLAPSO_FLOW_DIR)/post_cts.tcl

# The fastest logic after the first prescaler stage is the counter at
# CAL_CLK / 16, so ABC maps for that rather than for 0.8 ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ============================================================================
# Floorplan, clock tree and routing
# ============================================================================

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# Liberty's fanout limit of 8 binds the tree's leaves and its root
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

export MAKE_TRACKS        = $(LLAPSO_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(LLAPSO_FLOW_DIR)/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
