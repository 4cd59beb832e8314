# Tests of the loop bench's own procedures (bench/loop.tcl): presets, the logic's log and the
# count of the logic's backsteps in an ngspice log.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root bench loop.tcl]
set cases [file join $root tests cases]

test presets-tt {the tt presets parse and hold every name the bench needs} -body {
    set p [loop::read_presets [file join $root bench loop_tt.txt] [concat $loop::logic_keys $loop::run_keys]]
    list [dict get $p FCW] [dict get $p N_CYCLES]
} -result {16 40}
test presets-garbled {a line that is not NAME = number fails} -body {
    loop::read_presets [file join $cases loop_presets_garbled.txt] {FCW}
} -returnCodes error -match glob -result {*not NAME = number*BAND = fifty*}
test presets-missing-name {a required name that is missing fails} -body {
    loop::read_presets [file join $root bench loop_tt.txt] {FCW NO_SUCH_NAME}
} -returnCodes error -match glob -result {*has no NO_SUCH_NAME*}
test presets-missing-file {a missing file fails} -body {
    loop::read_presets [file join $cases nokit.txt] {FCW}
} -returnCodes error -match glob -result {*is missing*}

test rezero-phase {the phase error at the re-zero cycle is read from the logic's log} -body {
    loop::phase_at_rezero [file join $cases loop_logic_cycles.log] 2
} -result 0.219482
test rezero-other-cycle {another cycle gives another value: the cycle is not ignored} -body {
    loop::phase_at_rezero [file join $cases loop_logic_cycles.log] 3
} -result -0.1
test rezero-absent {a cycle the log lacks fails} -body {
    loop::phase_at_rezero [file join $cases loop_logic_cycles.log] 9
} -returnCodes error -match glob -result {*no line for cycle 9*}
test rezero-garbled {a short line fails} -body {
    loop::phase_at_rezero [file join $cases wrdata_short.dat] 0
} -returnCodes error -match glob -result {*fields, not 8*}

set twolog "x\nError: time reversal (1.1012e-08->1.101141529e-08) in Icarus Shim VPI!\ny\nError: time reversal (2.0e-08->1.99999e-08) in Icarus Shim VPI!\n"
test backsteps-count {backsteps are counted and the largest is taken, in either order} -body {
    lassign [loop::backsteps $twolog] n mx
    list $n [format %.3f [expr {$mx * 1e12}]]
} -result {2 0.585}
test backsteps-order {the largest is found whichever comes first} -body {
    set rev [join [lreverse [split $twolog \n]] \n]
    lassign [loop::backsteps $rev] n mx
    list $n [format %.3f [expr {$mx * 1e12}]]
} -result {2 0.585}
test backsteps-none {a log without backsteps gives zero of them} -body {
    loop::backsteps "No. of Data Rows : 5\n"
} -result {0 0.0}

test bus-order {bus names are listed MSB first} -body {
    loop::bus qr 3
} -result {qr3 qr2 qr1 qr0}
cleanupTests
