# Tests of tcl/duty.tcl: duty at 50% crossings, settling, worst case, mean, count check.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl duty.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc wave {name} {
    set d [spice::read_wrdata [file join $::cases $name]]
    return [list [dict get $d time] [dict get $d v(out)]]
}

# 4 GHz trapezoids: high 100 ps of 250 (40%) and 150 ps of 250 (60%); a swapped edge reads 60 for 40.
test duty-40 {a 40% wave reads 40%, not 60%} -body {
    lassign [wave duty_40.dat] t v
    format %.2f [duty::mean [duty::cycles $t $v 0.35] 0 1]
} -result 40.00
test duty-60 {a 60% wave reads 60%} -body {
    lassign [wave duty_60.dat] t v
    format %.2f [duty::mean [duty::cycles $t $v 0.35] 0 1]
} -result 60.00
test duty-cycles {five whole cycles, each starting at its rising crossing} -body {
    lassign [wave duty_40.dat] t v
    set c [duty::cycles $t $v 0.35]
    list [llength $c] [format %.1f [expr {1e12 * [lindex $c 1 0]}]]
} -result {5 255.0}
test duty-level {at a level of 0.1 V the crossings move apart: 40% reads more} -body {
    lassign [wave duty_40.dat] t v
    expr {[duty::mean [duty::cycles $t $v 0.1] 0 1] > 40.5}
} -result 1
test duty-flat {a wave with no edge fails} -body {
    lassign [wave duty_flat.dat] t v
    duty::cycles $t $v 0.35
} -returnCodes error -match glob -result {*0 rising crossings*}
test duty-garbled {a garbled wave file fails} -body {
    wave duty_garbled.dat
} -returnCodes error -match glob -result {*'nan' is not a number*}
test duty-missing {a missing wave file fails} -body {
    wave duty_none.dat
} -returnCodes error -match glob -result {*is missing*}
test duty-window-empty {a window with no cycle fails} -body {
    lassign [wave duty_40.dat] t v
    duty::mean [duty::cycles $t $v 0.35] 1e-6 2e-6
} -returnCodes error -match glob -result {*no cycle starts*}

test extreme-order {worst over unequal values, in both orders} -body {
    list [duty::extreme min {49.1 50.7}] [duty::extreme min {50.7 49.1}] \
         [duty::extreme max {49.1 50.7}] [duty::extreme max {50.7 49.1}]
} -result {49.1 49.1 50.7 50.7}
test extreme-bad {an empty list or a non-number fails} -body {
    list [catch {duty::extreme min {}}] [catch {duty::extreme max {50 nan}}] [catch {duty::extreme mid {1 2}}]
} -result {1 1 1}

# A corrected duty: 45% for cycles before 10 ns, 50% from 10 ns on (one cycle every 0.5 ns).
set steps {}
for {set i 0} {$i < 40} {incr i} {
    set tr [expr {$i * 0.5e-9}]
    lappend steps [list $tr [expr {$tr < 10e-9 ? 45.0 : 50.0}]]
}
test settle-step {settles at the step, final 50, no change over the last window} -body {
    set s [duty::settle $steps 0 2e-9 0.5]
    list [format %.1f [expr {1e9 * [dict get $s settle]}]] [dict get $s final] [dict get $s change]
} -result {10.0 50.0 0.0}
test settle-short {a run shorter than two windows fails} -body {
    duty::settle $steps 15e-9 3e-9 0.5
} -returnCodes error -match glob -result {*too short*}

test average-known {mean of a ramp 0..2 over 0..1 is 1; half the window is not} -body {
    list [duty::average {0 0.5 1} {0 1 2} 0 1] [duty::average {0 0.5 1} {0 1 2} 0 0.5]
} -result {1.0 0.5}
test average-unequal {unequal lists fail} -body {
    duty::average {0 1} {0} 0 1
} -returnCodes error -match glob -result {*2 times, 1 values*}

test word-msb {the first waveform is the MSB} -body {
    duty::word {0 1} {{0.7 0.7} {0 0} {0 0}} 0.35 0.5
} -result 4

# Count check: a 5-bit count 29 30 31 0 1 2 3 with a capture at the third sample.
set smp {1 2 3 4 5 6 7}
set cnt {29 30 31 0 1 2 3}
test count-ok {a counter that wraps and a capture that holds: no error} -body {
    duty::count_errors $smp $cnt {7 7 7 31 31 31 31} {3} 5
} -result 0
test count-skip {a skipped count is an error} -body {
    duty::count_errors $smp {29 30 31 1 2 3 4} {7 7 7 31 31 31 31} {3} 5
} -result 1
test count-capture {a captured word that follows the count instead of holding: three errors} -body {
    duty::count_errors $smp $cnt {7 7 7 31 0 1 2} {3} 5
} -result 3
test count-nocapture {no capture at all fails} -body {
    duty::count_errors $smp $cnt {7 7 7 7 7 7 7} {} 5
} -returnCodes error -match glob -result {*no capture*}
test count-lengths {lists of unequal length fail} -body {
    duty::count_errors $smp {29 30} {7 7 7 31 31 31 31} {3} 5
} -returnCodes error -match glob -result {*7 samples, 2 counts*}

cleanupTests
