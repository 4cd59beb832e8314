# Synthesis of the logic and static timing at the slow corner (flow/sta.tcl): make sta
#   STA_OUT  run folder (default build/flow)
.PHONY: sta
STA_OUT ?= $(BUILD)/flow

sta: $(sort $(wildcard rtl/*.sv)) flow/sta.tcl flow/timing.tcl flow/constraints.sdc
	tclsh flow/sta.tcl $(STA_OUT)
