# ---------------------------------------------------------------------------
# config.mk    ORFS configuration of the gain register
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = gain_reg
export DESIGN_NICKNAME    = gain_reg
export PLATFORM           = sky130hd

# The register is read through slang, as in the project's own synthesis.
export VERILOG_FILES      = $(ROOT_DIR)/rtl/gain_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/gain_reg.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and repair
# ---------------------------------------------------------------------------

export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10 10 60 60
export PLACE_DENSITY      = 0.45
export HOLD_SLACK_MARGIN  = 0.1
export OR_SEED            = 1
