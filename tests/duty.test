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

# Settling of a node: 0 until 3 ns, 1 from 4 ns; a second wave dips to 0.5 at 6 ns.
set ts {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9}
test settle-time-step {a step settles at its last sample outside the band, with its final value} -body {
    lassign [duty::settle_time $ts {0 0 0 0 1 1 1 1 1 1 1} 0 10e-9 0.1] ts1 vf
    list [format %.1f [expr {$ts1 * 1e9}]] $vf
} -result {3.0 1.0}
test settle-time-dip {a later dip moves the settling time to the dip} -body {
    format %.1f [expr {1e9 * [lindex [duty::settle_time $ts {0 0 0 0 1 1 0.5 1 1 1 1} 0 10e-9 0.1] 0]}]
} -result 6.0
test settle-time-from {the time counts from t0, and a quiet node gives 0} -body {
    list [format %.1f [expr {1e9 * [lindex [duty::settle_time $ts {0 0 0 0 1 1 1 1 1 1 1} 2e-9 10e-9 0.1] 0]}]] \
         [lindex [duty::settle_time $ts {1 1 1 1 1 1 1 1 1 1 1} 0 10e-9 0.1] 0]
} -result {1.0 0}
test settle-time-bad {an empty or a too short window fails} -body {
    list [catch {duty::settle_time $ts {0 0 0 0 1 1 1 1 1 1 1} 5e-9 5e-9 0.1}] \
         [catch {duty::settle_time $ts {0 0 0 0 1 1 1 1 1 1 1} 4.2e-9 4.8e-9 0.1}]
} -result {1 1}

# Exponential approach: a cycle every 0.5 ns for 40 ns, 2% off at t = 0, time constant 14 ns
# (the last window is still about 0.12% off).
proc approach {final sign tau} {
    set out {}
    for {set i 0} {$i < 80} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend out [list $t [expr {$final + $sign * 2.0 * exp(-$t / $tau)}]]
    }
    return $out
}
test extrapolate-down {a run still falling reads its limit, not its last window} -body {
    set x [duty::extrapolate [approach 50.0 1 14e-9] 2e-9 10e-9 0.02]
    list [format %.2f [dict get $x limit]] [expr {[dict get $x c] > 50.1}]
} -result {50.00 1}
test extrapolate-up {a run still rising reads its limit from below} -body {
    set x [duty::extrapolate [approach 51.0 -1 14e-9] 2e-9 10e-9 0.02]
    list [format %.2f [dict get $x limit]] [expr {[dict get $x c] < 50.9}]
} -result {51.00 1}
test extrapolate-flat {a settled run reads its last window} -body {
    dict get [duty::extrapolate [approach 50.3 1 1e-9] 2e-9 10e-9 0.02] limit
} -result 50.3
test extrapolate-ramp {a run moving at a steady rate fails} -body {
    set r {}
    for {set i 0} {$i < 80} {incr i} { lappend r [list [expr {$i * 0.5e-9}] [expr {50.0 + 0.05 * $i}]] }
    duty::extrapolate $r 2e-9 10e-9 0.02
} -returnCodes error -match glob -result {*still moving*}
test extrapolate-short {a run too short for three windows fails} -body {
    duty::extrapolate [lrange [approach 50.0 1 14e-9] 0 40] 2e-9 10e-9 0.02
} -returnCodes error -match glob -result {*too short*}

# Retimer check: DCO rises every 100 ps from 0; REF edges at 250 ps and 1203 ps (3 ps after a rise).
set ckr {0 100e-12 200e-12 300e-12 400e-12 500e-12 600e-12 700e-12 800e-12 900e-12 1000e-12 1100e-12 1200e-12 1300e-12 1400e-12 1500e-12 1600e-12}
proc ps {l} { lmap x $l { format %.1f [expr {$x * 1e12}] } }
test retimer-ok {rrd in the period after the second rise: clock-to-rrd from that rise} -body {
    set r [duty::retimer_check {250e-12} $ckr {430e-12} 5e-12 2e-9]
    list [ps [dict get $r cq]] [dict get $r errors] [dict get $r n]
} -result {30.0 {} 1}
test retimer-early {rrd one period early (after the first rise) is an error} -body {
    llength [dict get [duty::retimer_check {250e-12} $ckr {330e-12} 5e-12 2e-9] errors]
} -result 1
test retimer-late {rrd one period late is an error, and two rrd edges are an error} -body {
    list [llength [dict get [duty::retimer_check {250e-12} $ckr {530e-12} 5e-12 2e-9] errors]] \
         [llength [dict get [duty::retimer_check {250e-12} $ckr {430e-12 450e-12} 5e-12 2e-9] errors]]
} -result {1 1}
test retimer-aperture {REF 3 ps after a rise may be taken at it or at the next rise; not 8 ps after} -body {
    list [ps [dict get [duty::retimer_check {1203e-12} $ckr {1330e-12} 5e-12 2e-9] cq]] \
         [ps [dict get [duty::retimer_check {1203e-12} $ckr {1430e-12} 5e-12 2e-9] cq]] \
         [llength [dict get [duty::retimer_check {1208e-12} $ckr {1330e-12} 5e-12 2e-9] errors]]
} -result {30.0 30.0 1}
test retimer-end {a REF edge whose period ends after the run is not judged} -body {
    dict get [duty::retimer_check {1450e-12} $ckr {} 5e-12 1.6e-9] n
} -result 0

# Stepped clock: 4 GHz, 20 ps ramps, from 0.1 ns; 40% until 0.6 ns, then 60% until 1 ns.
test stepped-known {high time duty/100 of the period at the 50% crossings, the step at a cycle start} -body {
    set p [duty::stepped_clock 250e-12 20e-12 0.1e-9 0.7 {{40 0.6e-9} {60 1e-9}}]
    set t {}; set v {}
    foreach {a b} $p { lappend t $a; lappend v $b }
    lmap c [duty::cycles $t $v 0.35] { format %.1f/%.2f [expr {[lindex $c 0] * 1e12}] [lindex $c 1] }
} -result {110.0/40.00 360.0/40.00 610.0/60.00}
test stepped-points {the first cycle's points: rise at t0, fall at t0 + duty/100 tck} -body {
    lrange [duty::stepped_clock 250e-12 20e-12 0.1e-9 0.7 {{40 0.3e-9}}] 0 9
} -result {0 0 1e-10 0 1.2e-10 0.7 2e-10 0.7 2.2e-10 0}
test stepped-zero {a clock from t = 0 starts with one point at 0} -body {
    lrange [duty::stepped_clock 250e-12 20e-12 0 0.7 {{50 0.2e-9}}] 0 3
} -result {0 0 2e-11 0.7}
test stepped-bad {a duty the ramps cannot make, t_end not rising or a garbled entry fails} -body {
    list [catch {duty::stepped_clock 250e-12 20e-12 0 0.7 {{95 1e-9}}}] \
         [catch {duty::stepped_clock 250e-12 20e-12 0 0.7 {{40 1e-9} {60 0.5e-9}}}] \
         [catch {duty::stepped_clock 250e-12 20e-12 0 0.7 {{40}}}] \
         [catch {duty::stepped_clock 250e-12 20e-12 0 0.7 {{forty 1e-9}}}] \
         [catch {duty::stepped_clock 250e-12 20e-12 0 0.7 {}}] \
         [catch {duty::stepped_clock 0 20e-12 0 0.7 {{40 1e-9}}}]
} -result {1 1 1 1 1 1}

test segment-span {the cycles that start in [t0, t1), t1 left out} -body {
    duty::segment {{1 40.0} {2 45.0} {3 50.0}} 2 3
} -result {{2 45.0}}
test segment-garbled {a cycle that is not two numbers, or a span end that is not a number, fails} -body {
    list [catch {duty::segment {{1 40.0} {two 45.0}} 0 3}] [catch {duty::segment {{1 40.0} {2}} 0 3}] \
         [catch {duty::segment {{1 40.0}} 0 nan}]
} -result {1 1 1}
test segment-empty {a span with no cycle fails} -body {
    duty::segment {{1 40.0} {2 45.0}} 5 6
} -returnCodes error -match glob -result {*no cycle starts*}

# A duty that rings: a cycle every 0.5 ns, 48% and 52% in turn every 2 ns (four cycles each).
# Windows of 1.9 and 3.9 ns hold four and eight cycles wherever they start.
set ring {}
for {set i 0} {$i < 40} {incr i} {
    lappend ring [list [expr {$i * 0.5e-9}] [expr {($i / 4) % 2 ? 52.0 : 48.0}]]
}
test window-range-ring {four-cycle means of the ring span 48 to 52; eight-cycle means read 50} -body {
    list [duty::window_range $ring 4e-9 16e-9 1.9e-9] [duty::window_range $ring 4e-9 16e-9 3.9e-9]
} -result {{48.0 52.0} {50.0 50.0}}
test window-range-order {the least and greatest come out in that order whichever comes first} -body {
    list [duty::window_range $ring 0 4e-9 1.9e-9] [duty::window_range $ring 2e-9 6e-9 1.9e-9]
} -result {{48.0 52.0} {48.0 52.0}}
test window-range-bad {no window that fits, a bad window or a garbled cycle fails} -body {
    list [catch {duty::window_range $ring 4e-9 5e-9 1.9e-9}] [catch {duty::window_range $ring 0 4e-9 0}] \
         [catch {duty::window_range {{0 48.0} {x 52.0}} 0 4e-9 1.9e-9}]
} -result {1 1 1}

test bench-body-source {the clock source goes in whole, with the spine and the corrector} -body {
    set b [duty::bench_body {pulse(0 {vdd} 0.1n 20p 20p 80p 250p)}]
    list [regexp -line {^Vck cks 0 pulse\(0 \{vdd\} 0\.1n 20p 20p 80p 250p\)$} $b] \
        [regexp -line {^Cspine out 0 \{50f\*cscale\}$} $b] [regexp -line {^Xo vdo 0 vbn ck en out clkout$} $b]
} -result {1 1 1}
test bench-body-empty {an empty clock source fails} -body {
    duty::bench_body "  "
} -returnCodes error -match glob -result {*no clock source*}

# worker pool: each job writes "start NAME" and "end NAME" to one log, 0.3 s apart
proc pool_jobs {log names {fail {}}} {
    lmap n $names {
        set rc [expr {$n in $fail ? 1 : 0}]
        list $n [list sh -c "echo start $n >> $log; sleep 0.3; echo end $n >> $log; echo out $n; exit $rc"]
    }
}
proc pool_live {log} {
    set fh [open $log r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set live 0; set most 0; set seen {}
    foreach l $lines {
        lassign $l what n
        if {$what eq "start"} { incr live; lappend seen $n } else { incr live -1 }
        set most [expr {max($most, $live)}]
    }
    list $most [lsort $seen]
}
test pool-known {five jobs on two workers: each one's output, never more than two at once, two at once} -body {
    set log [makeFile {} pool1.log]; file delete $log
    set r [duty::pool [pool_jobs $log {a b c d e}] 2]
    list [string trim [dict get $r c]] [dict keys $r] [pool_live $log]
} -result {{out c} {a b c d e} {2 {a b c d e}}}
test pool-fail {a failed job is the error, with its output; no job starts after it} -body {
    set log [makeFile {} pool2.log]; file delete $log
    set rc [catch {duty::pool [pool_jobs $log {a b c} {a}] 1} m]
    list $rc [string match "*a: out a*" $m] [pool_live $log]
} -result {1 1 {1 a}}
test pool-missing {a command that does not exist fails} -body {
    duty::pool [list {a {/nonexistent/ngspice -b x.sp}}] 2
} -returnCodes error -match glob -result {*a: couldn't execute*}
test pool-bad {no workers, a garbled job or a name given twice fails} -body {
    list [catch {duty::pool {{a {true}}} 0}] [catch {duty::pool {{a}} 2}] [catch {duty::pool {{a true} {a true}} 2} m] $m
} -result {1 1 1 {duty::pool: a job name given twice}}

test worker-missing {a worker whose deck is missing fails, naming its bench and the file} -body {
    duty::worker dcc_x [file join [file dirname [file normalize [info script]]] cases] no_such_deck
} -returnCodes error -match glob -result {dcc_x: *no_such_deck.sp is missing}

cleanupTests
