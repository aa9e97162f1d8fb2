# ==============================================================================
# config.mk -- stock flow settings of the trim decoder
# ==============================================================================
export PROJECT_DIR     := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = trim_decoder
export DESIGN_NICKNAME = trim_decoder
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/trim_decoder.sv
export SDC_FILE        = $(PROJECT_DIR)/flow/trim_decoder.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# Every MOS of the decoder is simulated in every analog bench, so map for area
# and add no buffers on the ports. The ports drive static gates in the macro.
export ABC_AREA          = 1
export SYNTH_INSBUF      = 0
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# A smaller die leaves no room for the power grid's TopMetal1 straps.
export DIE_AREA      = 0 0 200 200
export CORE_AREA     = 40 40 160 160
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export DECODER_SDC            = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
