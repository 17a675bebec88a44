# ===========================================================================
# config.mk  stock-flow design settings of the controller
# ===========================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME   = controller
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE      = $(FLOW_DIR)/controller.sdc

# DONT_USE_CELLS stays the platform's, so no tool picks sg13g2_lgcp_1 on its
# own. The RTL's u_wake_clock_gate passes synthesis as a Liberty cell and no
# other cell shares its footprint, so the resizer keeps it. flow.py checks
# that exactly one is left in 6_final.v.

# ---------------------------------------------------------------------------
# Liberty corners
# ---------------------------------------------------------------------------
# The kit's Liberty replaces the platform's older copy (revision 0.1.3).
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES         = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells. The fill goes in after detailed routing, so the router never
# checks the decaps' own metal against the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
