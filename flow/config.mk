# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the test sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME        = test_sequencer
export DESIGN_NICKNAME    = test_sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/test_sequencer.sv
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/test_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The core ring and its TopMetal stripes need about 17 um on each side.
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 20 20 90 90
export PLACE_DENSITY      = 0.45

# ----------------------------------------------------------------------------
# Clock tree and routing
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Tracks on the cells' grid, since the platform's miss it
export MAKE_TRACKS        = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# No decap cells as filler.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
