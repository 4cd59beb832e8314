# The logic bench's reading of its Icarus output (bench/logic.tcl, logicbench::parse): a known
# run, a run that did not finish, a figure that disagrees with the FAIL lines, a garbled or
# doubled figure, a reset run with two unknown bits, and one without its figure.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. bench logic.tcl]
proc case {name} {
    set fh [open [file join $::here cases $name] r]; set t [read $fh]; close $fh
    return $t
}

test parse-ok {counts: one FAIL of three checks, two calibration failures} -body {
    set f [logicbench::parse [case logic_ok.log] {failures cal_fail_cases} failures]
    list [dict get $f failures] [dict get $f cal_fail_cases] [dict get $f checks]
} -result {1 2 3}
test parse-nodone {a run that did not finish fails} -body {
    logicbench::parse [case logic_nodone.log] {failures cal_fail_cases} failures
} -returnCodes error -match glob -result {*no DONE*}
test parse-mismatch {failures = 0 beside a FAIL line fails} -body {
    logicbench::parse [case logic_mismatch.log] {failures cal_fail_cases} failures
} -returnCodes error -match glob -result {*1 FAIL lines*}
test parse-garbled {a figure that is not a count fails} -body {
    logicbench::parse [case logic_garbled.log] {failures cal_fail_cases} failures
} -returnCodes error -match glob -result {*not a count*}
test parse-twice {a figure given twice fails} -body {
    logicbench::parse [case logic_twice.log] {failures cal_fail_cases} failures
} -returnCodes error -match glob -result {*twice*}
test parse-missing-file {a missing case is an error, not a pass} -body {
    logicbench::parse "" {failures cal_fail_cases} failures
} -returnCodes error -match glob -result {*no DONE*}
test reset-two {the reset run's figure: two unknown bits} -body {
    set f [logicbench::parse [case reset_two.log] {unknown_outputs samples}]
    list [dict get $f unknown_outputs] [dict get $f samples]
} -result {2 2673}
test reset-missing {a reset run without its figure fails} -body {
    logicbench::parse [case reset_short.log] {unknown_outputs samples}
} -returnCodes error -match glob -result {*no unknown_outputs*}

cleanupTests
