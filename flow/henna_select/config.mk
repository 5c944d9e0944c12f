# ============================================================================
# config.mk   ORFS design settings of the element-select logic
# ============================================================================

HENNA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HENNA_ROOT     := $(abspath $(HENNA_FLOW_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = henna_select
export DESIGN_NICKNAME    = henna_select
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(HENNA_ROOT)/rtl/henna_select.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HENNA_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset after synthesis, so the post-CTS and report hooks
# read the committed SDC under a name of their own.
export HENNA_SDC          = $(HENNA_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(HENNA_FLOW_DIR)/tracks.tcl

# Pins are kept off the left and right edges, where the ring's via stacks
# to every row lie within a track of the die edge and the router spent
# minutes on one spacing violation beside the clock pin.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 60
export CTS_BUF_DISTANCE       = 100

# The tree is built without its wider spacing rule. With it, the router spent
# minutes in stubborn iterations on the clock nets' spacing, and a 5 MHz
# clock gains nothing from it.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets \
                                -distance_between_buffers $(CTS_BUF_DISTANCE) \
                                -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                                -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) \
                                -apply_ndr none

# Timing is repaired in the hook, once the SDC has been read again against
# the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HENNA_FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Route, fill and reports
# ----------------------------------------------------------------------------
export FASTROUTE_TCL          = $(HENNA_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, and the fill is placed ahead of
# detailed routing, which then routes clean around it.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(HENNA_FLOW_DIR)/pre_route.tcl

export POST_FINAL_REPORT_TCL  = $(HENNA_FLOW_DIR)/corners.tcl
