# ==============================================================================
# habit_ctrl.mk  OpenROAD flow settings for the control logic
# ==============================================================================

HABIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HABIT_ROOT := $(abspath $(HABIT_FLOW)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME           = habit_ctrl
export DESIGN_NICKNAME       = habit_ctrl
export PLATFORM              = ihp-sg13g2

export VERILOG_FILES         = $(HABIT_ROOT)/rtl/habit_ctrl.sv
export SDC_FILE              = $(HABIT_FLOW)/habit_ctrl.sdc
export NUM_CORES             = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN     = 0.1
export SETUP_SLACK_MARGIN    = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.60
export MAKE_TRACKS           = $(HABIT_FLOW)/tracks.tcl

# The hand-placed clock gates and the DEN delay line are kept out of resizing
# and buffer removal, because they must reach the layout as written.
export PRE_FLOORPLAN_TCL     = $(HABIT_FLOW)/preserve.tcl
export PRE_PDN_TCL           = $(HABIT_FLOW)/pdn_before.tcl
export POST_PDN_TCL          = $(HABIT_FLOW)/preserve.tcl

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# The library's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

# Timing is repaired after the tree, when the phase clocks exist.
export SKIP_CTS_REPAIR_TIMING= 1
export HABIT_SDC             = $(HABIT_FLOW)/habit_ctrl.sdc
export PRE_CTS_TCL           = $(HABIT_FLOW)/cts_before.tcl
export POST_CTS_TCL          = $(HABIT_FLOW)/cts_after.tcl

export FASTROUTE_TCL         = $(HABIT_FLOW)/fastroute.tcl
