# The logic through the stock OpenROAD flow to a routed layout, timed at both corners
# (bench/flow.tcl): make flow; its picture: make flow-image
#   FLOW_OUT  work folder (default build/layout), emptied by each run
#   FLOW_RTL  the logic's sources (default rtl/*.sv)
.PHONY: flow flow-image
FLOW_OUT ?= $(BUILD)/layout
FLOW_RTL ?=

flow:
	tclsh bench/flow.tcl $(FLOW_OUT) $(FLOW_RTL)

flow-image:
	tclsh flow/image.tcl $(FLOW_OUT) docs/logic_layout.png
