# ============================================================================
# config.mk  OpenROAD flow settings of scitherm_logic
# ============================================================================

# Every file is read from the folder of this config, which the flow script
# fills with copies, so a run never reaches back into the work tree.
FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = scitherm_logic
export DESIGN_NICKNAME    = scitherm_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_FILES)/scitherm_logic.sv
export SDC_FILE           = $(FLOW_FILES)/scitherm_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's Liberty is a later release than the platform's copy, and the
# figures are judged with it, so the flow repairs against it too
PDK_ROOT                 ?= /opt/pdk
KIT_LIBERTY               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The power ring sits in the 20 um between core and die edge. The 59
# registers fill a 100 um core to 70%, above the placer's density target,
# so the core is 120 um.
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 20 20 140 140

# Tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS        = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_FILES)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty limits every driver to a fanout of 8, the tree's leaves too. With
# buffers 100 um apart the root drove all 16 leaf buffers, so they are 50 um
# apart, which puts a level of four between them.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------

# No decap cells in the filler, which goes in after detailed routing where
# their shapes are not clean
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED            = 1
export NUM_CORES          = 2
