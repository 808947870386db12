# =============================================================================
# config.mk  OpenROAD flow settings for maelin_logic
# =============================================================================

LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = maelin_logic
export DESIGN_NICKNAME    = maelin_logic
export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/maelin_logic.sv
export SDC_FILE           = $(LOGIC_ROOT)/flow/maelin_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The stock flow repairs a single corner unless both are named here.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Decap cells break the kit's Metal1 rules in KLayout, so plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

export MAKE_TRACKS   = $(LOGIC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl
export USE_FILL      = 1
