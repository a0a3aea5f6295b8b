# ============================================================================
# config.mk  -  stock OpenROAD flow settings for dll_ctrl
# ============================================================================

FLOW_SOURCE  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = dll_ctrl
export DESIGN_NICKNAME    = dll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/dll_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 1

# Small clock buffers for a tree of 39 flops. The stock list gave clkbuf_16
# throughout, which drew 0.175 of the 0.64 mW at the typical library.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
