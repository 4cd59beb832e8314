# The logic through the stock OpenROAD flow to a routed layout, timed at both corners
# (bench/flow.tcl): make flow; its picture: make flow-image
#   FLOW_OUT  work folder (default build/layout), emptied by each run
.PHONY: flow flow-image
FLOW_OUT ?= $(BUILD)/layout

flow:
	tclsh bench/flow.tcl $(FLOW_OUT)

flow-image:
	tclsh flow/image.tcl $(FLOW_OUT) docs/logic_layout.png
