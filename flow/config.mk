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

# The ports drive and are driven straight, because the stock port buffers
# were delay cells that drew about 0.05 mW at the default activity.
export DONT_BUFFER_PORTS = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Small clock buffers, and a tree on clk alone. The stock list gave clkbuf_16
# throughout, which drew 0.175 of the 0.64 mW at the typical library. Each
# clock gate drives its flops without buffers, because the stock tree put
# three clkbuf_4 on every gated net, and neither dummy loads nor delay
# buffers are added to balance the gates against the free-running flops.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS     = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) \
                      -clk_nets clk -dont_use_dummy_load -no_insertion_delay
