# Tests of tcl/spice.tcl: crossings, the wrdata reader and the corner environment.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl spice.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# A 4 GHz square-ish ramp: rises through 0.35 V at 50 ps and 300 ps, falls at 175 ps.
set t {0 100e-12 125e-12 225e-12 250e-12 350e-12}
set v {0 0.7 0.7 0 0 0.7}
test crossings-rise {rising crossings at a known time} -body {
    lmap x [spice::crossings $t $v 0.35 rise] {format %.1f [expr {$x*1e12}]}
} -result {50.0 300.0}
test crossings-fall {falling crossing is not a rising one} -body {
    lmap x [spice::crossings $t $v 0.35 fall] {format %.1f [expr {$x*1e12}]}
} -result {175.0}
test crossings-both {both directions, in time order} -body {
    llength [spice::crossings $t $v 0.35 both]
} -result 3
test crossings-level {a level of half the value moves the crossing: catches a factor of 2} -body {
    format %.1f [expr {1e12*[lindex [spice::crossings $t $v 0.175 rise] 0]}]
} -result 25.0
test crossings-unequal {unequal lists fail} -body {
    spice::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 times, 2 values*}
test crossings-baddir {an unknown direction fails} -body {
    spice::crossings $t $v 0.35 up
} -returnCodes error -match glob -result {*not rise, fall or both*}

test wrdata-ok {reads names and columns} -body {
    set d [spice::read_wrdata [file join $cases wrdata_ok.dat]]
    list [dict keys $d] [lindex [dict get $d v(b)] 1]
} -result {{time v(a) v(b)} 0.0e+00}
test wrdata-garbled {a field that is not a number fails} -body {
    spice::read_wrdata [file join $cases wrdata_garbled.dat]
} -returnCodes error -match glob -result {*'nan' is not a number*}
test wrdata-short {a short row fails} -body {
    spice::read_wrdata [file join $cases wrdata_short.dat]
} -returnCodes error -match glob -result {*has 2 fields, not 3*}
test wrdata-missing {a missing file fails} -body {
    spice::read_wrdata [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*is missing*}

test corner-unset {the corner fails when signoff did not set it} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
} -body {
    spice::corner
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}
test corner-nokit {a process the kit doesn't have fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} {CORNER tt PROCESS nokit VDD 0.7 TEMP 25 RSCALE 1 CSCALE 1 CW 1.5e-16 AVT1 0.015 MC_SAMPLES 10} {
        set ::env(SIGNOFF_$k) $v
    }
} -body {
    spice::corner
} -cleanup {
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
} -returnCodes error -match glob -result {*'nokit' is not one of the kit's*}
test figure-nan {a figure that is not a number fails} -body {
    spice::figure x nan
} -returnCodes error -match glob -result {*is not a number*}

test cpu-sum {children's times are summed in seconds} -setup {
    set spice::cpu 0.0
    set f [file join [makeDirectory cpu] a.cpu]
    set fh [open $f w]; puts $fh "0m0.010s 0m0.002s\n1m2.500s 0m0.500s"; close $fh
} -body {
    spice::add_cpu $f
} -cleanup { set spice::cpu 0.0 } -result 63.0
test cpu-garbled {a times line that doesn't parse fails} -setup {
    set f [file join [makeDirectory cpu] b.cpu]
    set fh [open $f w]; puts $fh "0m0.010s 0m0.002s\nsoon"; close $fh
} -body {
    spice::add_cpu $f
} -returnCodes error -match glob -result {*is not a time*}

# A deck whose run prints an error line and goes on (a vector that doesn't exist).
set baddeck "* bad deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvec\nprint v(a)\n.endc\n.end\n"
test run-error {an error line in ngspice's log fails the run} -setup {
    set d [makeDirectory run-error]
} -body {
    spice::run $d bad $baddeck
} -cleanup { removeDirectory run-error } -returnCodes error -match glob -result {*rror*}
test run-allow {a line the caller allows (and must count itself) does not fail the run} -setup {
    set d [makeDirectory run-allow]
} -body {
    string match {*v(a) = 1*} [spice::run $d bad $baddeck {} {RHS "nosuchvec" invalid}]
} -cleanup { removeDirectory run-allow } -result 1
test run-missing-output {a data file the deck does not write fails the run} -setup {
    set d [makeDirectory run-out]
} -body {
    spice::run $d ok "* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n" {out.dat}
} -cleanup { removeDirectory run-out } -returnCodes error -match glob -result {*wrote no out.dat*}

proc with_jobs {v script} {
    set had [info exists ::env(BENCH_JOBS)]
    if {$had} { set old $::env(BENCH_JOBS) }
    if {$v eq "unset"} { unset -nocomplain ::env(BENCH_JOBS) } else { set ::env(BENCH_JOBS) $v }
    set code [catch {uplevel 1 $script} r]
    if {$had} { set ::env(BENCH_JOBS) $old } else { unset -nocomplain ::env(BENCH_JOBS) }
    return -code $code $r
}
test jobs-default {without BENCH_JOBS a bench keeps its own count} -body {
    with_jobs unset { spice::jobs 4 }
} -result 4
test jobs-fewer {BENCH_JOBS lowers the count, never raises it} -body {
    list [with_jobs 1 { spice::jobs 4 }] [with_jobs 2 { spice::jobs 4 }] [with_jobs 8 { spice::jobs 4 }]
} -result {1 2 4}
test jobs-garbled {a BENCH_JOBS that is not a count of 1 or more fails} -body {
    list [catch {with_jobs 0 { spice::jobs 4 }}] [catch {with_jobs two { spice::jobs 4 }} m] $m
} -result {1 1 {spice::jobs: BENCH_JOBS = 'two' is not a count of 1 or more}}

cleanupTests
