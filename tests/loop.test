# Tests of the loop bench's own procedures (bench/loop.tcl): presets from the characterisations,
# the period model, lock point and start placement, the pre-run's edge fit and retimer delay, the
# count check, the sign of the correction, the model agreement, the frequency offset and the
# logic's backsteps.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root bench loop.tcl]
set cases [file join $root tests cases]

set dco [dict create band4 52 acq4 13 trk4 17 kdco_hz 1.437e6 t0_s 150e-12 \
    wband_s {64e-12 32e-12 16e-12 8e-12 4e-12 2e-12} wacq_s 1e-12 wtrk_s 0.1e-12 kvdd_ppm_mv 2000]
set tdc [dict create kcf 3.85 delta_ps 5.0 off {1 2 3 4 5 6 7 8 9 10} off_r0 0.25]

test presets-known {codes, gains and offsets come from the two dicts} -body {
    set p [loop::presets $dco $tdc]
    list [dict get $p BAND] [dict get $p ACQ] [dict get $p TRK] [dict get $p K_DCO_HZ] \
        [dict get $p K_CF] [dict get $p T_REF_DELTA] [dict get $p OFF_C0P0] [dict get $p OFF_C4P1] \
        [dict get $p OFF_R0] [dict get $p MODE] [dict get $p FCW]
} -result {52 13 17 1.437e6 3.85 800.0 1 10 0.25 1 16}
test presets-missing {a figure the DCO dict lacks fails} -body {
    loop::presets [dict remove $dco kdco_hz] $tdc
} -returnCodes error -match glob -result {*have no kdco_hz*}
test presets-garbled {a non-numeric figure fails} -body {
    loop::presets $dco [dict replace $tdc kcf abc]
} -returnCodes error -match glob -result {*kcf = 'abc' is not a number*}
test presets-short-offsets {nine offsets instead of ten fail} -body {
    loop::presets $dco [dict replace $tdc off {1 2 3 4 5 6 7 8 9}]
} -returnCodes error -match glob -result {*is not 10 number(s)*}
test presets-offset-dict {offsets given as a dict keyed c0p0 .. c4p1 come out in that order} -body {
    set od [dict create c4p1 10 c0p0 1 c0p1 2 c1p0 3 c1p1 4 c2p0 5 c2p1 6 c3p0 7 c3p1 8 c4p0 9]
    set p [loop::presets $dco [dict replace $tdc off $od]]
    list [dict get $p OFF_C0P0] [dict get $p OFF_C2P1] [dict get $p OFF_C4P1]
} -result {1 6 10}
test presets-offset-badkey {a dict of offsets with a wrong key fails} -body {
    set od [dict create c4p2 10 c0p0 1 c0p1 2 c1p0 3 c1p1 4 c2p0 5 c2p1 6 c3p0 7 c3p1 8 c4p0 9]
    loop::presets $dco [dict replace $tdc off $od]
} -returnCodes error -match glob -result {*is not 10 number(s)*}
test presets-code {a fractional code fails} -body {
    loop::presets [dict replace $dco trk4 16.5] $tdc
} -returnCodes error -match glob -result {*trk4 '16.5' is not a code*}

test period-known {the fitted period model at a code} -body {
    # band 52 = 110100: bits 3, 1 and 0 at 0 add 16 + 4 + 2 ps; acquisition 18 LSB, tracking 15 units
    format %.4g [expr {[loop::period $dco 52 13 17] * 1e12}]
} -result 191.5
test period-garbled {a short band weight list fails} -body {
    loop::period [dict replace $dco wband_s {1 2 3}] 52 13 17
} -returnCodes error -match glob -result {*wband_s*is not 6 number(s)*}

test dcolocal-known {the local model holds the preset's frequency and K_DCO there} -body {
    set d [dict merge $dco [dict create f_preset_hz 4.0e9 kdco_hz 1.0e6]]
    set l [loop::dco_local $d]
    set T [loop::period $l 52 13 17]
    set T1 [loop::period $l 52 13 18]
    list [format %.6f [expr {1e-9 / $T}]] [format %.3f [expr {(1.0 / $T1 - 1.0 / $T) * 1e-6}]] \
        [expr {[dict get $l wband_s] eq [dict get $dco wband_s]}]
} -result {4.000000 1.000 1}
test dcolocal-missing {a DCO dict without the preset's frequency fails} -body {
    loop::dco_local $dco
} -returnCodes error -match glob -result {*have no f_preset_hz*}
test lockdt-known {lock point: half a period less the retimer delay} -body {
    format %.1f [expr {[loop::lock_dt 250e-12 40e-12] * 1e12}]
} -result 85.0
test lockdt-wrap {a retimer delay beyond half a period wraps into one period} -body {
    format %.1f [expr {[loop::lock_dt 250e-12 150e-12] * 1e12}]
} -result 225.0

test refstart-lands {REF edge k0 plus the asked interval lands on a ring edge, at or after td_pre} -body {
    set T 250.3e-12; set ta 3.4001e-9
    set td [loop::ref_start $ta $T 85e-12 2 3.5e-9]
    set x [expr {([loop::ref_edge $td 2] + 85e-12 - $ta) / $T}]
    list [expr {abs($x - round($x)) < 1e-6}] [expr {$td >= 3.5e-9 && $td < 3.5e-9 + $T}]
} -result {1 1}
test locktarget-known {a conversion 0.2 UI past the lock point moves the ring 0.2 periods earlier} -body {
    format %.1f [expr {[loop::lock_target 100e-12 1.7 250e-12 0.0] * 1e12}]
} -result 50.0
test locktarget-late {a start 0.3 UI late, from a conversion 0.2 UI early, wrapping past a period} -body {
    format %.1f [expr {[loop::lock_target 200e-12 3.3 250e-12 0.3] * 1e12}]
} -result 75.0
test refedge-known {REF rising crossings a quarter period after the start, then every 4 ns} -body {
    format %.3f [expr {[loop::ref_edge 1e-9 3] * 1e9}]
} -result 14.000
test ph0-lands {the model DCO's whole phase falls on the lock point plus the late phase} -body {
    set T 250e-12
    set p [loop::ph0 $T 9.75e-9 0.215e-9 50e-12 0.3]
    set x [expr {$p + (9.75e-9 + [loop::lock_dt $T 50e-12] + 0.3 * $T - 0.215e-9) / $T}]
    list [expr {abs($x - round($x)) < 1e-6}] [expr {$p >= 0 && $p < 1}]
} -result {1 1}

set ck {}
for {set k 0} {$k < 40} {incr k} { lappend ck [expr {1e-9 + $k * 250e-12}] }
test edgefit-known {the fit of evenly spaced edges gives their period and the last edge} -body {
    lassign [loop::edge_fit $ck 10.1e-9 5e-9] ta T
    list [format %.3f [expr {$ta * 1e9}]] [format %.2f [expr {$T * 1e12}]]
} -result {10.000 250.00}
test edgefit-few {fewer than three edges in the window fail} -body {
    loop::edge_fit $ck 1.3e-9 0.4e-9
} -returnCodes error -match glob -result {*fewer than 3*}
test settled-steady {a ring at a steady period passes} -body {
    expr {[loop::settled $ck 10.1e-9 2e-9] < 1.0}
} -result 1
test settled-starting {a ring whose period still falls 1% fails, whichever way it moves} -body {
    set up {}; set t 0.0; set T 260e-12
    for {set k 0} {$k < 40} {incr k} { lappend up $t; set t [expr {$t + $T}]; set T [expr {$T * 0.999}] }
    set dn {}; set t 0.0; set T 250e-12
    for {set k 0} {$k < 40} {incr k} { lappend dn $t; set t [expr {$t + $T}]; set T [expr {$T * 1.001}] }
    list [catch {loop::settled $up 9.0e-9 2e-9}] [catch {loop::settled $dn 9.0e-9 2e-9}]
} -result {1 1}
test retimer-known {rrd less the last DCO edge before it} -body {
    format %.1f [expr {[loop::retimer_delay {1.0e-9 5.038e-9} $ck 2e-9] * 1e12}]
} -result 38.0
test retimer-missing {no rrd edge after the start fails} -body {
    loop::retimer_delay {1.0e-9} $ck 2e-9
} -returnCodes error -match glob -result {*no rrd edge*}

# counts: 16 DCO edges a 4 ns REF cycle, rrd 38 ps after an edge, log lines at REF's fall
set ck2 {}; for {set k 0} {$k < 200} {incr k} { lappend ck2 [expr {$k * 250e-12}] }
set rrd2 {}; foreach n {0 1 2 3} { lappend rrd2 [expr {1.038e-9 + $n * 4e-9}] }
proc mklog {qs} {
    set out {}; set n 0
    foreach q $qs { lappend out [dict create n $n t [expr {(3.0 + 4.0 * $n) * 1000}] phi 0 fine 16 q $q]; incr n }
    return $out
}
test count-right {a count that advances 16 a cycle, wrapping at 32, is right} -body {
    loop::count_errors [mklog {5 21 5 21}] $rrd2 $ck2
} -result 0
test count-wrong {a count one short in one cycle is one error, whichever cycle} -body {
    list [loop::count_errors [mklog {5 20 5 21}] $rrd2 $ck2] [loop::count_errors [mklog {5 21 5 20}] $rrd2 $ck2]
} -result {2 1}
test count-norrd {a log line with no rrd edge before it fails} -body {
    loop::count_errors [mklog {5 21}] {5e-9} $ck2
} -returnCodes error -match glob -result {*no rrd edge before*}

test captured-shift {each line's fields move to the previous line's cycle and time} -body {
    set c [loop::captured [mklog {5 21 7}]]
    list [lmap x $c {dict get $x n}] [lmap x $c {dict get $x t}] [lmap x $c {dict get $x q}]
} -result {{0 1} {3000.0 7000.0} {21 7}}
test captured-count {a count logged a cycle late is right once moved back, wrong as logged} -body {
    list [loop::count_errors [loop::captured [mklog {9 5 21 5 21}]] $rrd2 $ck2] \
        [loop::count_errors [mklog {9 5 21 5 21}] $rrd2 $ck2]
} -result {0 2}
test captured-gap {a missing cycle fails} -body {
    loop::captured [list [dict create n 0 t 1.0 q 1] [dict create n 2 t 2.0 q 2]]
} -returnCodes error -match glob -result {*does not follow*}
test captured-short {one cycle fails} -body {
    loop::captured [mklog {5}]
} -returnCodes error -match glob -result {*fewer than 2*}

set trlog [lock::read_log [file join $cases loop_tr.log]]
test sign-right {REF later: the phase error falls and the code falls with it} -body {
    loop::correction_ok $trlog 5 0.35
} -result 1
test sign-wrong-step {the same response to a step the other way is the wrong sign} -body {
    loop::correction_ok $trlog 5 -0.35
} -result 0
test sign-wrong-code {a code that moves against the phase error is the wrong sign} -body {
    set bad [lreplace $trlog 5 5 [dict replace [lindex $trlog 5] fine 20]]
    loop::correction_ok $bad 5 0.35
} -result 0
test sign-missing {a cycle the log lacks fails} -body {
    loop::correction_ok $trlog 9 0.35
} -returnCodes error -match glob -result {*cycle 8 is not in the log*}

set mlog [lock::read_log [file join $cases loop_model.log]]
test modelerr-known {largest gap over the cycles, in % of the step} -body {
    format %.2f [loop::model_err $trlog $mlog 2 6 0.35]
} -result 20.00
test modelerr-order {the largest gap is found wherever it is (early cycles here)} -body {
    format %.2f [loop::model_err $trlog $mlog 2 5 0.35]
} -result 5.71
test modelerr-sign {the step's sign does not change the gap} -body {
    format %.2f [loop::model_err $trlog $mlog 2 6 -0.35]
} -result 20.00
test modelerr-missing {a cycle missing from the model's log fails} -body {
    loop::model_err $trlog [lock::read_log [file join $cases loop_model_short.log]] 2 6 0.35
} -returnCodes error -match glob -result {*cycle 3 is not in the model log*}
test modelerr-zero-step {a zero step fails} -body {
    loop::model_err $trlog $mlog 2 6 0
} -returnCodes error -match glob -result {*not a number other than 0*}

test offset-known {a clock 100 ppm fast over four REF cycles} -body {
    set T [expr {250e-12 / 1.0001}]
    set clk {}; for {set k 0} {$k < 80} {incr k} { lappend clk [expr {10e-12 + $k * $T}] }
    format %.1f [loop::offset_ppm {0 4e-9 8e-9 12e-9} $clk 16]
} -result 100.0
test offset-slow {and 200 ppm slow} -body {
    set T [expr {250e-12 / 0.9998}]
    set clk {}; for {set k 0} {$k < 80} {incr k} { lappend clk [expr {10e-12 + $k * $T}] }
    format %.1f [loop::offset_ppm {0 4e-9 8e-9 12e-9} $clk 16]
} -result -200.0
test offset-short {one REF edge fails} -body {
    loop::offset_ppm {0} {1e-12 2e-12} 16
} -returnCodes error -match glob -result {*fewer than two REF edges*}

set twolog "x\nError: time reversal (1.1012e-08->1.101141529e-08) in Icarus Shim VPI!\ny\nError: time reversal (2.0e-08->1.99999e-08) in Icarus Shim VPI!\n"
test backsteps-count {backsteps are counted and the largest is taken} -body {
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

test ceiling-known {a fifth of the stage delay at the three corners' TDC steps} -body {
    lmap ts {24.07 35.2 17.0} { format %.3f [expr {[loop::ceiling $ts] * 1e12}] }
} -result {4.814 7.040 3.400}
test ceiling-garbled {a stage delay that is not a number fails} -body {
    loop::ceiling 24.x
} -returnCodes error -match glob -result {*stage delay '24.x' ps is not a number above 0*}
test ceiling-zero {a stage delay of zero or below fails} -body {
    list [catch {loop::ceiling 0}] [catch {loop::ceiling -24}] [catch {loop::ceiling {}}]
} -result {1 1 1}

test bus-order {bus names are listed MSB first} -body {
    loop::bus qr 3
} -result {qr3 qr2 qr1 qr0}
test tdcin-known {REF at 0 and 4 ns, rrd 0.9 ns and 4.3 ns after them (and one before): 900 and 300 ps} -body {
    lmap x [loop::tdc_inputs {0 4e-9} {-1e-9 0.9e-9 4.3e-9}] {format %.0f [expr {$x * 1e12}]}
} -result {900 300}
test tdcin-last {the last REF edge with no rrd after it is left out} -body {
    lmap x [loop::tdc_inputs {0 4e-9 8e-9} {1.05e-9 5.0e-9}] {format %.0f [expr {$x * 1e12}]}
} -result {1050 1000}
test tdcin-none {no rrd after any REF edge fails} -body {
    loop::tdc_inputs {5e-9} {1e-9}
} -returnCodes error -match glob -result {*no rrd edge*}
test trword-corners {the ten-cycle run is at word 8 at ss and 16 elsewhere} -body {
    list [loop::tr_word ss] [loop::tr_word tt] [loop::tr_word ff]
} -result {8 16 16}

cleanupTests
