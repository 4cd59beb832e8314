# Tests of bench/flow.tcl: its stages and the derate check before them (on a stub make), the
# router's violation count and the report's figures (tests/cases/flow_*)
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench flow.tcl]
set cases [file join $here cases]
proc case {name} { set fh [open [file join $::cases $name]]; set t [read $fh]; close $fh; return $t }

# a project of stand-in inputs, and a make that writes each stage's products and logs its targets
proc stub_project {dir} {
    foreach f {rtl/a.sv flow/constraints.sdc} {
        file mkdir [file dirname [file join $dir $f]]
        set fh [open [file join $dir $f] w]; puts $fh "$f 1"; close $fh
    }
    set flow::root $dir
    set ::made {}
    set ::held {{set_timing_derate -early 0.9500} {set_timing_derate -late 1.0500}}
}
proc touch_text {dir f text} { set fh [open [file join $dir $f] w]; puts -nonewline $fh $text; close $fh }
set flow::saved_root $flow::root
rename flow::readback flow::readback_real
proc flow::readback {work} { lappend ::made readback; return $::held }
rename flow::make flow::make_real
proc flow::make {work log targets {vars {}}} {
    lappend ::made $targets
    if {[info exists ::fail_make]} { error "flow: make [join $targets] failed; see $log" }
    if {$targets eq "run"} {
        # the report step: the known report into FLOW_REPORT
        set ::report_corners [lsearch -inline -glob $vars CORNERS=*]
        set rpt [lindex [lsearch -inline -glob $vars FLOW_REPORT=*] 0]
        set fh [open [string range $rpt 12 end] w]; puts -nonewline $fh [case flow_report.txt]; close $fh
        return
    }
    set res [dict get [flow::dirs $work] results]
    if {[string match do-* [lindex $targets 0]]} {
        set fh [open [file join [dict get [flow::dirs $work] logs] 5_2_route.log] w]
        puts -nonewline $fh [case flow_route.log]; close $fh
    }
    set stage [expr {[string match *1_2_yosys.v [lindex $targets 0]] ? "synth" : "layout"}]
    foreach p [dict get $flow::products $stage] { set fh [open [file join $res $p] w]; puts $fh $stage; close $fh }
    # an intermediate step's database
    set fh [open [file join $res [expr {$stage eq "synth" ? "1_synth.odb" : "4_cts.odb"}]] w]; close $fh
}
proc restore {} { set flow::root $flow::saved_root; set flow::sources {}; unset -nocomplain ::fail_make }

test threads-cores {the router's threads count the cores, not OMP_NUM_THREADS (signoff sets it to 1)} -body {
    set n [exec env OMP_NUM_THREADS=1 tclsh << "source [list [file join $here .. bench flow.tcl]]; puts \$flow::threads"]
    expr {$n == min(8, [exec nproc --all]) && $n > [exec env OMP_NUM_THREADS=1 nproc] - 1}
} -result 1

test build-fresh {every run builds both stages afresh, whatever an earlier run left} -setup {
    set d [makeDirectory buildproj]; stub_project $d
} -body {
    set w [file join $d work]
    set r1 [flow::build $w]
    set old [file join [dict get [flow::dirs $w] logs] 4_1_cts.log]
    set fh [open $old w]; puts $fh old; close $fh
    set r2 [flow::build $w]
    list $r1 $r2 [llength $::made] [file exists $old]
} -cleanup { restore; removeDirectory buildproj } -result {{synth layout} {synth layout} 4 0}
test build-failed {a stage that fails stops the build with its log named} -setup {
    set d [makeDirectory buildproj]; stub_project $d
} -body {
    set ::fail_make 1
    flow::build [file join $d work]
} -cleanup { restore; removeDirectory buildproj } -returnCodes error -match glob -result {*failed; see*synth.log*}
test build-prune {a finished stage leaves only the stages' products among the databases} -setup {
    set d [makeDirectory buildproj]; stub_project $d
} -body {
    set w [file join $d work]
    flow::build $w
    lsort [lmap f [glob -directory [dict get [flow::dirs $w] results] *.odb] { file tail $f }]
} -cleanup { restore; removeDirectory buildproj } -result 5_route.odb

test main-figures {the bench prints every row's figure by the locked names, the power at tt and both corners, then its costs; the report step gets the three corners} -setup {
    set d [makeDirectory mainproj]; stub_project $d
} -body {
    set out [makeFile {} main.out]
    set fh [open $out w]
    set old [chan configure stdout -buffering]
    # the figures as printed, captured by redirecting the bench's puts
    rename puts puts_real
    proc puts {args} { if {[llength $args] == 1} { puts_real $::mainfh [lindex $args 0] } else { puts_real {*}$args } }
    set ::mainfh $fh
    catch {flow::main [file join $d work]} err
    rename puts {}; rename puts_real puts
    close $fh
    set fh [open $out]; set t [read $fh]; close $fh
    list $err [lmap l [split [string trim $t] \n] { expr {[regexp {^(\S+) = } $l -> k] ? $k : [continue]} }] \
        [regexp -line {^derate_pct = 5.00$} $t] [regexp -line {^hold_slack_fast_ns = 0.0123$} $t] \
        [regexp -line {^logic_power_mw = 2.100$} $t] $::report_corners
} -cleanup { restore; removeDirectory mainproj } -result {{} {router_violations derate_pct setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns logic_power_mw logic_power_slow_mw logic_power_fast_mw cpu_min wall_min} 1 1 1 {CORNERS=slow fast typical}}
test main-no-report {a report step that wrote nothing fails the bench} -setup {
    set d [makeDirectory mainproj]; stub_project $d
    rename flow::make flow::make_stub
    proc flow::make {work log targets {vars {}}} { if {$targets ne "run"} { flow::make_stub $work $log $targets $vars } }
} -body {
    flow::main [file join $d work]
} -cleanup {
    rename flow::make {}; rename flow::make_stub flow::make; restore; removeDirectory mainproj
} -returnCodes error -match glob -result {*flow_report.txt is missing*}
test main-derate-stop {a derate below 5% read back first: its figure printed, no stage of the flow run} -setup {
    set d [makeDirectory mainproj]; stub_project $d
    set ::held {{set_timing_derate -early 0.9500} {set_timing_derate -late 1.0050}}
} -body {
    set out [makeFile {} main.out]
    set fh [open $out w]
    rename puts puts_real
    proc puts {args} { if {[llength $args] == 1} { puts_real $::mainfh [lindex $args 0] } else { puts_real {*}$args } }
    set ::mainfh $fh
    catch {flow::main [file join $d work]} err
    rename puts {}; rename puts_real puts
    close $fh
    set fh [open $out]; set t [read $fh]; close $fh
    list $err $::made [regexp -line {^derate_pct = 0.50$} $t] [regexp -line {^router_violations} $t] \
        [regexp {below the specification's 5%} $t]
} -cleanup { restore; removeDirectory mainproj } -result {{} readback 1 0 1}
test main-readback-fails {a derate read-back that fails stops the bench} -setup {
    set d [makeDirectory mainproj]; stub_project $d
    set ::held {}
} -body {
    flow::main [file join $d work]
} -cleanup { restore; removeDirectory mainproj } -returnCodes error -match glob -result {*derate in the report*}
test readback-committed {the committed SDC, read by the timer on the top's ports, holds 5% early and late} -setup {
    set d [makeDirectory rbwork]
} -body {
    set flow::root $flow::saved_root
    flow::use_sources {}
    flow::derate_pct [flow::readback_real $d]
} -cleanup { restore; removeDirectory rbwork } -result 5.00
test readback-fault {the layout fault's patch reads back as 0.5%, before any stage of the flow} -setup {
    set d [makeDirectory rbproj]
    file copy [file join $flow::saved_root rtl] [file join $d rtl]
    file mkdir [file join $d flow]
    file copy [file join $flow::saved_root flow constraints.sdc] [file join $d flow constraints.sdc]
    exec patch -s -d $d -p1 < [file join $flow::saved_root tests faults flow_derate_typed.patch]
} -body {
    set flow::root $d
    flow::use_sources {}
    flow::derate_pct [flow::readback_real [file join $d work]]
} -cleanup { restore; removeDirectory rbproj } -result 0.50

test sources-default {no sources given: the project's rtl/*.sv, sorted, as full paths} -setup {
    set d [makeDirectory srcproj]
    file mkdir [file join $d rtl]
    foreach f {b.sv a.sv c.v} { set fh [open [file join $d rtl $f] w]; close $fh }
} -body {
    set flow::root $d
    lmap f [flow::use_sources {}] { string range $f [string length $d] end }
} -cleanup { restore; removeDirectory srcproj } -result {/rtl/a.sv /rtl/b.sv}
test sources-given {sources given replace the project's, in their order} -setup {
    set d [makeDirectory srcproj]
    file mkdir [file join $d rtl] [file join $d other]
    foreach f {rtl/a.sv other/z.sv other/y.sv} { set fh [open [file join $d $f] w]; close $fh }
} -body {
    set flow::root $d
    flow::use_sources [list [file join $d other z.sv] [file join $d other y.sv]]
    lmap f $flow::sources { file tail $f }
} -cleanup { restore; removeDirectory srcproj } -result {z.sv y.sv}
test sources-missing {a source given that is not there fails} -setup {
    set d [makeDirectory srcproj]
} -body {
    flow::use_sources [list [file join $d none.sv]]
} -cleanup { restore; removeDirectory srcproj } -returnCodes error -match glob -result {*none.sv is missing*}
test sources-none {a project without rtl sources fails} -setup {
    set d [makeDirectory srcproj]
} -body {
    set flow::root $d
    flow::use_sources {}
} -cleanup { restore; removeDirectory srcproj } -returnCodes error -result {flow: no sources of the logic}
test sources-readback-unset {the derate read-back with no sources chosen fails} -setup {
    set d [makeDirectory srcproj]
} -body {
    flow::readback_real $d
} -cleanup { restore; removeDirectory srcproj } -returnCodes error -result {flow: no sources of the logic}
test sources-to-flow {the stock flow's make gets the sources, and the settings make them its VERILOG_FILES} -setup {
    set d [makeDirectory srcproj]
    file mkdir [file join $d rtl] [file join $d flowhome] [file join $d work]
    foreach f {rtl/a.sv rtl/b.sv stand.sv} { set fh [open [file join $d $f] w]; close $fh }
    # a stock flow that prints what the settings make of the sources
    set fh [open [file join $d flowhome Makefile] w]
    puts $fh "include \$(DESIGN_CONFIG)\nshow:\n\t@echo \"files \$(VERILOG_FILES)\""
    close $fh
    set saved_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set ::env(FLOW_HOME) [file join $d flowhome]
    rename flow::make flow::make_stub
    rename flow::make_real flow::make
} -body {
    # the project's settings; a project's sources or a stand-in
    set out {}
    foreach given [list {} [list [file join $d stand.sv]]] {
        set flow::root $d
        flow::use_sources $given
        set flow::root $flow::saved_root
        set log [file join $d work show.log]
        flow::make [file join $d work] $log show
        # make run from make adds its directory lines
        set fh [open $log]; regexp -line {^files (.*)$} [read $fh] -> t; close $fh
        lappend out [lmap f $t { string range $f [string length $d] end }]
    }
    set out
} -cleanup {
    rename flow::make flow::make_real
    rename flow::make_stub flow::make
    set ::env(FLOW_HOME) $saved_home
    restore; removeDirectory srcproj
} -result {{/rtl/a.sv /rtl/b.sv} /stand.sv}

test route-known {the router's last count, after it finished} -body {
    flow::parse_route [case flow_route.log]
} -result 0
test route-left {violations left at the end are counted, not an earlier iteration's} -body {
    flow::parse_route [string map {"Number of violations = 0." "Number of violations = 3."} [case flow_route.log]]
} -result 3
test route-unfinished {a log that stops before the router finished fails} -body {
    flow::parse_route [join [lrange [split [case flow_route.log] \n] 0 end-2] \n]
} -returnCodes error -match glob -result {*does not show the router finishing*}
test route-missing {a log without a count fails} -body {
    flow::parse_route "\[ERROR GRT-0116\] Global routing finished with congestion.\n"
} -returnCodes error -match glob -result {*no violation count*}

test report-known {derate, slack at each corner and power in mW, as the report gives them} -body {
    set d [flow::parse_report [case flow_report.txt]]
    lmap k {derate_pct setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
        logic_power_slow_mw logic_power_fast_mw logic_power_typical_mw} { dict get $d $k }
} -result {5.00 0.1234 0.0311 1.2345 0.0123 1.230 3.450 2.100}
test report-typical-missing {a report without the typical corner's power fails} -body {
    flow::parse_report [join [lsearch -all -inline -not [split [case flow_report.txt] \n] {power typical *}] \n]
} -returnCodes error -match glob -result {*no logic_power_typical_mw*}
test report-derate-late {a late derate typed as 1.005 gives 0.5%, whatever the early one} -body {
    dict get [flow::parse_report [string map {"-late 1.0500" "-late 1.0050"} [case flow_report.txt]]] derate_pct
} -result 0.50
test report-derate-early {the early side counts alike, in either order of the lines} -body {
    set t [string map {"-early 0.9500" "-early 0.9800"} [case flow_report.txt]]
    set u [join [lreverse [split [string trim $t] \n]] \n]
    list [dict get [flow::parse_report $t] derate_pct] [dict get [flow::parse_report $u] derate_pct]
} -result {2.00 2.00}
test report-derate-cells-only {a derate on cell delays alone leaves nets underated, which fails} -body {
    flow::parse_report [string map {"set_timing_derate -late" "set_timing_derate -cell_delay -late"} [case flow_report.txt]]
} -returnCodes error -match glob -result {*no late,net_delay derate*}
test report-derate-split {derates given per kind count per kind, the least of them} -body {
    set t [string map {"set_timing_derate -late 1.0500" "set_timing_derate -cell_delay -late 1.0600\nset_timing_derate -net_delay -late 1.0400"} [case flow_report.txt]]
    dict get [flow::parse_report $t] derate_pct
} -result 4.00
test report-derate-missing {no derate at all fails} -body {
    flow::parse_report [join [lsearch -all -inline -not [split [case flow_report.txt] \n] set_timing_derate*] \n]
} -returnCodes error -match glob -result {*derate in the report*}
test report-corner-missing {a corner without its hold slack (a crashed timer) fails} -body {
    flow::parse_report [join [lsearch -all -inline -not [split [case flow_report.txt] \n] {hold fast *}] \n]
} -returnCodes error -match glob -result {*no hold_slack_fast_ns*}
test report-slack-inf {a slack of a corner with no path (infinite) fails} -body {
    flow::parse_report [string map {"setup fast 1.2345" "setup fast 1000000000000000019884624838656.0000"} [case flow_report.txt]]
} -returnCodes error -match glob -result {*is not a slack*}
test report-slack-garbled {a slack that is not a number fails} -body {
    flow::parse_report [string map {"hold slow 0.0311" "hold slow -nan"} [case flow_report.txt]]
} -returnCodes error -match glob -result {*hold slack at slow = '-nan'*}
test report-negative {a negative slack is a figure, not an error} -body {
    dict get [flow::parse_report [string map {"hold fast 0.0123" "hold fast -0.0150"} [case flow_report.txt]]] hold_slack_fast_ns
} -result -0.0150
test report-power-zero {a power of zero (nothing annotated) fails} -body {
    flow::parse_report [string map {"power fast 3.45e-03" "power fast 0.0"} [case flow_report.txt]]
} -returnCodes error -match glob -result {*power at fast = '0.0'*}
test report-unparsed {a line the report should not hold fails} -body {
    flow::parse_report "[case flow_report.txt]Error: cts.tcl, 90 no such variable\n"
} -returnCodes error -match glob -result {*does not parse*}
test report-empty {an empty report fails} -body {
    flow::parse_report ""
} -returnCodes error -match glob -result {*derate in the report*}

cleanupTests
