# ==============================================================================
# config.mk  DWA logic in the stock flow on sg13g2_stdcell
# ==============================================================================

DWA_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT    := $(abspath $(DWA_DIR)/../..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = dwa
export DESIGN_NICKNAME    = dwa
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT)/rtl/dwa.sv
export SDC_FILE           = $(DWA_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES serve the two corners.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The platform's TopMetal straps need a core of more than 54 um a side.
export DIE_AREA      = 0 0 115 115
export CORE_AREA     = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
