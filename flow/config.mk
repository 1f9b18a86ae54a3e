# ---------------------------------------------------------------------------
# config.mk  stage 1 controller design for the stock flow
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME            = stage1_ctrl
export DESIGN_NICKNAME        = stage1_ctrl
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(FLOW_DIR)/../rtl/stage1_ctrl.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# The SDC computes its period, which the flow's own scan of it cannot read
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ===========================================================================
# Floorplan and placement
# ===========================================================================
export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.55

export CONTROLLER_PADDING     = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL   = $(CONTROLLER_PADDING)
export PRE_CTS_TCL            = $(CONTROLLER_PADDING)
export PRE_GLOBAL_ROUTE_TCL   = $(CONTROLLER_PADDING)

# ===========================================================================
# Corners and timing repair
# ===========================================================================
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired on estimated parasitics, so it is repaired 0.1 ns past
# zero to stay positive on the final extraction.
export HOLD_SLACK_MARGIN      = 0.1

# Port budgets count from the built tree, so timing is repaired only after
# post_cts.tcl reads the SDC again. The flow drops SDC_FILE before that
# step, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)
