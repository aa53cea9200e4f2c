# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sequencer
# ---------------------------------------------------------------------------

export DESIGN_NAME            = sequencer
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE               = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# Timing corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export ABC_CLOCK_PERIOD_IN_PS = 20000
export HOLD_SLACK_MARGIN      = 0.1

# Floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
# Both edges sit on the 0.48 um site and 3.78 um row grid.
export DIE_AREA               = 0 0 141.12 147.42
export CORE_AREA              = 20.16 22.68 120.96 124.74
export PLACE_DENSITY          = 0.5

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL               = 1
