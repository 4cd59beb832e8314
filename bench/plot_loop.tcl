# plot_loop.tcl -- the lock transient of a transistor loop run as a small PNG (ImageMagick).
#
#   tclsh bench/plot_loop.tcl RUN_FOLDER OUT.png "title" ?START_CYC?
#
# RUN_FOLDER is a loop bench's run folder (loop.dat, logic_cycles.log, header.spice), e.g.
# build/signoff/adpll.sim.loop/spec/loop/tt. Top panel: the logic's phase error phi_E per REF
# cycle (UI); bottom: dt_n - dt_final at the pins (REF pin to the next clk_out rising edge, ps),
# from the re-zero cycle on, as tcl/lock.tcl measures it.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl lock.tcl]
source [file join $here model_loop.tcl]
source [file join $here loop.tcl]

namespace eval plot_loop {}
proc plot_loop::main {argv} {
    if {[llength $argv] ni {3 4}} { error "usage: tclsh bench/plot_loop.tcl RUN_FOLDER OUT.png title ?START_CYC?" }
    lassign $argv dir png title start
    if {$start eq ""} { set start 2 }
    set hdr [file join $dir header.spice]
    if {![file exists $hdr]} { error "plot_loop: $hdr is missing" }
    set fh [open $hdr r]; set h [read $fh]; close $fh
    if {![regexp -line {^\.param vdd=(\S+)} $h -> vdd]} { error "plot_loop: no vdd in $hdr" }
    set w [spice::read_wrdata [file join $dir loop.dat]]
    set t [dict get $w time]
    set refe [spice::crossings $t [dict get $w v(ref_in)] [expr {$vdd / 2}] rise]
    set clke [spice::crossings $t [dict get $w v(clk_out)] [expr {$vdd / 2}] rise]
    set log [model_loop::read_log [file join $dir logic_cycles.log]]
    # the run's cycles start at the logic's re-zero (REF edge START_CYC)
    set refe [lrange $refe $start end]
    set u [lock::unwrap $refe $clke]
    set n [llength $u]
    set fin 0.0
    foreach x [lrange $u end-7 end] { set fin [expr {$fin + $x / 8.0}] }
    set dtc {}; set dterr {}; set i 0
    foreach x $u { lappend dtc $i; lappend dterr [expr {($x - $fin) * 1e12}]; incr i }
    set cyc {}; set phi {}
    foreach r $log { if {[lindex $r 0] >= $start} { lappend cyc [expr {[lindex $r 0] - $start}]; lappend phi [lindex $r 2] } }
    model_loop::plot $png $cyc $phi $dtc $dterr $title
}
if {[catch {plot_loop::main $argv} msg]} { puts stderr $msg; exit 1 }
