# report: the routed layout timed afresh at each corner, for bench/flow.tcl
# run by the stock flow's `make run` with the corners of CORNERS; writes FLOW_REPORT: the
# derates as the timer holds them, worst setup and hold slack (ns) and the logic's power (W) at
# each corner
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/5_route.odb

# wires from the routed shapes (the platform's one rule set serves every corner)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef [file join $::env(RESULTS_DIR) 5_route_flow.spef]
write_spef $spef

# the committed SDC, after the tree; loads set after the wires are read back again
set ::clock_tree_built 1
source $::env(ADPLL_SDC)
read_spef $spef

set sdc [file join $::env(RESULTS_DIR) 5_route_flow.sdc]
write_sdc -no_timestamp $sdc
set fh [open $sdc]; set held [split [read $fh] \n]; close $fh

set out [open $::env(FLOW_REPORT) w]
foreach line $held {
    if {[string match "set_timing_derate *" $line]} { puts $out $line }
}
foreach corner $::env(CORNERS) {
    puts $out "setup $corner [format %.4f [expr {[worst_slack -corner $corner -max] / 1000.0}]]"
    puts $out "hold $corner [format %.4f [expr {[worst_slack -corner $corner -min] / 1000.0}]]"
}
# power with the timer's default activity (inputs toggling at 0.1 a cycle, propagated); the
# whole table beside the report
foreach corner $::env(CORNERS) {
    set table [file join [file dirname $::env(FLOW_REPORT)] flow_power_$corner.txt]
    report_power -corner $corner > $table
    set fh [open $table]; set text [read $fh]; close $fh
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
        error "report: no total in the power report at $corner"
    }
    puts $out "power $corner $total"
}
close $out
