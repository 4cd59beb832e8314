# Tests of bench/model_loop.tcl: parameter file, initial phase, dt series, settling, frequency
# error and the logic's cycle log.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. bench model_loop.tcl]
set cases [file join $here cases]

test params-ok {reads names and numbers} -body {
    set p [model_loop::read_params [file join $cases params_ok.txt]]
    list [dict get $p FCW] [dict get $p K_CF] [dict get $p T_S]
} -result {16 4.36 24.0}
test params-garbled {a value that is not a number fails} -body {
    model_loop::read_params [file join $cases params_garbled.txt]
} -returnCodes error -match glob -result {*not NAME = number*}
test params-missing {a missing name fails} -body {
    model_loop::read_params [file join $cases params_missing.txt]
} -returnCodes error -match glob -result {*has no T_LAG}
test params-twice {a name given twice fails} -body {
    model_loop::read_params [file join $cases params_twice.txt]
} -returnCodes error -match glob -result {*FCW given twice}
test params-nofile {a missing file fails} -body {
    model_loop::read_params [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*is missing}

test pflags {one -P flag a name, for the named top} -body {
    model_loop::pflags {FCW 16 K_CF 4.36 X 1} top {FCW K_CF}
} -result {-Ptop.FCW=16 -Ptop.K_CF=4.36}

# 4.0 GHz at the presets, T_RT = T_START: lock at dt = 125 ps; 0.25 UI late: dt0 = 187.5 ps at
# the REF edge of cycle 2 (9.01 ns): ph0 = frac(-4e9 * 9.1975e-9) = frac(-36.79) = 0.21.
test ph0-known {initial phase of a known case} -body {
    set p [model_loop::read_params [file join $cases params_ok.txt]]
    dict set p F_MID 4.0e9; dict set p T_RT 20.0; dict set p T_START 20.0
    format %.4f [model_loop::ph0 $p]
} -result 0.2100
test ph0-sign {a later start (0.30 UI) needs less initial phase: sign of the error} -body {
    set p [model_loop::read_params [file join $cases params_ok.txt]]
    dict set p F_MID 4.0e9; dict set p T_RT 20.0; dict set p T_START 20.0; dict set p PHASE_ERR_UI 0.30
    format %.4f [model_loop::ph0 $p]
} -result 0.1600

test dt-known {REF edge to the next DCO edge} -body {
    lmap x [model_loop::dt_series {1e-9 5e-9} {0.9e-9 1.1e-9 1.35e-9 5.2e-9}] {format %.0f [expr {$x * 1e12}]}
} -result {100 200}
test dt-noedge {a REF edge with no DCO edge after it fails} -body {
    model_loop::dt_series {1e-9 5e-9} {1.1e-9 1.35e-9}
} -returnCodes error -match glob -result {*no DCO edge after*}

# Settling: last 8 at 100 ps; a 20 ps miss at cycle 3 then settled from 4; and the same miss
# placed late (cycle 9) must move the answer to 10, whichever order the misses come in.
set base [lrepeat 20 100e-12]
test settle-early {settled after an early miss} -body {
    lindex [model_loop::settle [lreplace $base 3 3 120e-12] 10e-12] 0
} -result 4
test settle-late {a late miss decides, not an early one} -body {
    lindex [model_loop::settle [lreplace [lreplace $base 3 3 120e-12] 9 9 85e-12] 10e-12] 0
} -result 10
test settle-order {the late miss decides in the other order too} -body {
    lindex [model_loop::settle [lreplace [lreplace $base 3 3 85e-12] 9 9 120e-12] 10e-12] 0
} -result 10
test settle-tol {a 10 ps tolerance and not 20: a 15 ps miss counts} -body {
    lindex [model_loop::settle [lreplace $base 5 5 115e-12] 10e-12] 0
} -result 6
test settle-short {fewer than 8 cycles fail} -body {
    model_loop::settle {1 2 3} 10e-12
} -returnCodes error -match glob -result {*fewer than 8*}

proc edges {f n} { set e {}; for {set i 0} {$i < $n} {incr i} { lappend e [expr {1e-9 + $i / $f}] }; return $e }
test freq-plus {+100 ppm} -body {
    format %.1f [model_loop::freq_err_ppm [edges 4.0004e9 40] 0 1 4e9]
} -result 100.0
test freq-minus {-100 ppm: sign} -body {
    format %.1f [model_loop::freq_err_ppm [edges 3.9996e9 40] 0 1 4e9]
} -result -100.0
test freq-few {too few edges in the window fail} -body {
    model_loop::freq_err_ppm [edges 4e9 5] 0 1 4e9
} -returnCodes error -match glob -result {*DCO edges in the window*}

test log-ok {cycle log fields} -body {
    lindex [model_loop::read_log [file join $cases cycles_ok.log]] 2
} -result {2 11012.5 0.25 32 1 0}
test log-garbled {a field that is not a number fails} -body {
    model_loop::read_log [file join $cases cycles_garbled.log]
} -returnCodes error -match glob -result {*'x' is not a number*}
test log-short {a short line fails} -body {
    model_loop::read_log [file join $cases cycles_short.log]
} -returnCodes error -match glob -result {*:2 has 5 fields, not 8}
test log-empty {an empty log fails} -body {
    model_loop::read_log [file join $cases cycles_empty.log]
} -returnCodes error -match glob -result {*is empty}
test log-missing {a missing log fails} -body {
    model_loop::read_log [file join $cases none.log]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
