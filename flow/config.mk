# layout settings of the stock flow; synthesis settings in synth.mk
include $(ADPLL_ROOT)/flow/synth.mk

export SDC_FILE  = $(ADPLL_ROOT)/flow/constraints.sdc
# the same file for the step after the tree, where SDC_FILE is unset
export ADPLL_SDC = $(ADPLL_ROOT)/flow/constraints.sdc

# repair and timing at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# the typical corner, added for the report's power alone (bench/flow.tcl)
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
# a site of space each side of every cell: without it the router's pin access on the first
# metal, run once in global and once in detailed routing, took minutes each
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# pins placed with the floorplan, so placement runs once, with them
export IO_CONSTRAINTS    = $(ADPLL_ROOT)/flow/pins.tcl
# wirelength-driven placement: timing-driven placement repeated the resizer's buffering in
# each of its passes (over 8 minutes on this logic); the repair after the tree and after global
# routing times the placed wires
export GPL_TIMING_DRIVEN = 0

# timing is reported once, on the routed layout (flow/report.tcl); the flow's own per-stage
# reports took minutes each
export SKIP_REPORT_METRICS = 1

# hold repaired to 40 ps on estimated wires, so that the routed wires keep it above zero: the
# reset's removal checks lost 21 ps from estimated to routed wires at 20 (docs/failures.md)
export HOLD_SLACK_MARGIN      = 40
# setup repaired to 20 ps likewise
export SETUP_SLACK_MARGIN     = 20
# ports budgeted against the built tree before the repair: the repair runs after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ADPLL_ROOT)/flow/post_cts.tcl
