# logic_reset: the logic's reset test in Icarus
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] logic.tcl]

proc logicbench::reset_main {} {
    lassign [logicbench::run [logicbench::dir logic_reset] tb_reset 300] out cpu
    foreach line [split $out \n] { if {[string match "unknown: *" $line]} { puts $line } }
    set f [logicbench::parse $out {unknown_outputs samples}]
    if {[dict get $f samples] == 0} { error "logic_reset: no output was sampled" }
    foreach k {unknown_outputs samples} { puts "$k = [dict get $f $k]" }
    puts "cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
}

if {[catch {logicbench::reset_main} msg]} { puts stderr $msg; exit 1 }
