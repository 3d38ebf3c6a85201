# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of sar_cal
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------ design

export DESIGN_NAME        = sar_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE           = $(FLOW_DIR)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners

# Nearest characterised supply on the safe side of ss_cold (1.71 V, -40 C)
# and ff_hot (1.89 V, 105 C), at the temperature of each.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------ floorplan

export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5.52 5.44 54.28 54.4

# ------------------------------------------------------------------ repair

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
