# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the wake-up sequencer
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = olibuf_seq
export DESIGN_NICKNAME    = olibuf_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/olibuf_seq.sv
export SDC_FILE           = $(FLOW_DIR)/olibuf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# DVDD runs from 1.60 V to 1.95 V over -40 C to 85 C. At 1.60 V the cells
# are slower cold than hot (temperature inversion), so the slow view is
# 1.60 V at -40 C. The fast view is 1.95 V at -40 C.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan, placement and repair
# ---------------------------------------------------------------------------
# The core is kept wider than two met4 and met5 strap pitches of the
# platform's grid.

export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.50
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export NUM_CORES          = 2
