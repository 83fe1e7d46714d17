# ==============================================================================
# config.mk  Stock-flow settings of the flebit controller
# ==============================================================================

FLEBIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLEBIT_ROOT := $(abspath $(FLEBIT_FLOW)/../..)

export DESIGN_NAME     = flebit_ctrl
export DESIGN_NICKNAME = flebit_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLEBIT_ROOT)/rtl/flebit_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLEBIT_FLOW)/constraint.sdc
export FLEBIT_SDC         = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Outputs are driven by their registers and phase gates directly, because an
# output buffer cost D_R 0.14 ns of its 1.2 ns window.
export BUFFER_PORTS_ARGS = -inputs

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(FLEBIT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(FLEBIT_FLOW)/fastroute.tcl

# Phase chain held as placed from the floorplan on
export PRE_FLOORPLAN_TCL = $(FLEBIT_FLOW)/phase_chain.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The data clock is buffered by hand and CLK is held as synthesised ahead of
# the tree builder, which then finds no net left to build. Rooted at CLK, it
# walked into the phase chain and crashed (signal 11).
export PRE_CTS_TCL = $(FLEBIT_FLOW)/clock_split.tcl
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets \
                     -distance_between_buffers $(CTS_BUF_DISTANCE) \
                     -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets data_clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLEBIT_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
