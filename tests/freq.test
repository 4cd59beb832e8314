# Tests of tcl/freq.tcl: period and frequency from rising crossings after settling cycles, the
# mean of a supply current, and the overlap of adjacent DCO bands (the worst pair).
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl freq.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
proc wave {name} {
    set d [spice::read_wrdata [file join $::cases $name]]
    return [list [dict get $d time] [dict get $d v(ck)]]
}
proc ghz {f} { format %.6f [expr {$f / 1e9}] }

# freq_4ghz.dat: 14 cycles of 250 ps, a trapezoid whose rising edge crosses 0.35 V at 25 ps + k*250 ps.
test freq-4ghz {a 4 GHz wave reads 4 GHz: a factor of 2 would read 2 or 8} -body {
    lassign [wave freq_4ghz.dat] t v
    ghz [freq::freq $t $v 0.35 0 3.5e-9]
} -result 4.000000
test freq-period {the period is 250 ps} -body {
    lassign [wave freq_4ghz.dat] t v
    format %.3f [expr {1e12 * [freq::period $t $v 0.35 0 3.5e-9]}]
} -result 250.000
# freq_settle.dat: 3 cycles of 500 ps (2 GHz), then 10 of 250 ps (4 GHz) from 1.5 ns.
test freq-settle {the 3 settling cycles are left out: 4 GHz, not 3.2} -body {
    lassign [wave freq_settle.dat] t v
    ghz [freq::freq $t $v 0.35 0 4e-9]
} -result 4.000000
test freq-nosettle {without settling cycles the slow start counts} -body {
    lassign [wave freq_settle.dat] t v
    ghz [freq::freq $t $v 0.35 0 4e-9 0 8]
} -result 3.221477
test freq-rising {rising edges, not falling: from 1.2 ns the falling edges would read 3.846 GHz} -body {
    lassign [wave freq_settle.dat] t v
    ghz [freq::freq $t $v 0.35 1.2e-9 4e-9 0 8]
} -result 4.000000
test freq-short {too few cycles after settling fails} -body {
    lassign [wave freq_short.dat] t v
    freq::freq $t $v 0.35 0 1.5e-9
} -returnCodes error -match glob -result {*2 whole cycles after 3 settling*need 8*}
test freq-outside {a window beyond the data fails} -body {
    lassign [wave freq_4ghz.dat] t v
    freq::freq $t $v 0.35 0 5e-9
} -returnCodes error -match glob -result {*outside the data*}
test freq-level {a level no edge reaches gives no cycles and fails} -body {
    lassign [wave freq_4ghz.dat] t v
    freq::freq $t $v 0.8 0 3.5e-9
} -returnCodes error -match glob -result {*need 8*}
test freq-garbled {a garbled waveform file fails} -body {
    wave freq_garbled.dat
} -returnCodes error -match glob -result {*is not a number*}
test freq-missing {a missing waveform file fails} -body {
    wave freq_none.dat
} -returnCodes error -match glob -result {*is missing*}

test mean-ramp {mean of a ramp 0..1 over its second half is 0.75} -body {
    format %.6f [freq::mean {0 1 2} {0 0.5 1} 1.0 2.0]
} -result 0.750000
test mean-inside {mean of a step between samples, interpolated} -body {
    format %.6f [freq::mean {0 1 2 3} {1 1 3 3} 0.5 2.5]
} -result 2.000000
test mean-outside {a window beyond the data fails} -body {
    freq::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the data*}

# Overlap of adjacent bands: (f_hi of the slower - f_lo of the faster) / f_lo of the faster.
test overlap-last {worst pair last: (1.3-1.25)/1.25 = 4 %} -body {
    lassign [freq::overlap {{0 1.0e9 1.2e9} {1 1.1e9 1.3e9} {2 1.25e9 1.5e9}}] p b1 b2
    list [format %.4f $p] $b1 $b2
} -result {4.0000 1 2}
test overlap-first {worst pair first: (1.2-1.18)/1.18 = 1.695 %} -body {
    lassign [freq::overlap {{0 1.0e9 1.2e9} {1 1.18e9 1.4e9} {2 1.3e9 1.6e9}}] p b1 b2
    list [format %.4f $p] $b1 $b2
} -result {1.6949 0 1}
test overlap-order {rows in any order: the same worst pair} -body {
    lassign [freq::overlap {{2 1.3e9 1.6e9} {0 1.0e9 1.2e9} {1 1.18e9 1.4e9}}] p b1 b2
    list [format %.4f $p] $b1 $b2
} -result {1.6949 0 1}
test overlap-gap {a gap between bands is a negative overlap, not a pass} -body {
    lassign [freq::overlap {{0 1.0e9 1.2e9} {1 1.25e9 1.5e9}}] p b1 b2
    list [format %.4f $p] $b1 $b2
} -result {-4.0000 0 1}
test overlap-subset {only consecutive bands pair: 0/1 and 5/6, not 1/5} -body {
    lassign [freq::overlap {{0 1.0e9 1.2e9} {1 1.1e9 1.3e9} {5 2.0e9 2.3e9} {6 2.2e9 2.5e9}}] p b1 b2
    list [format %.4f $p] $b1 $b2
} -result {4.5455 5 6}
test overlap-garbled {a frequency that is not a number fails} -body {
    freq::overlap {{0 1.0e9 nan} {1 1.1e9 1.3e9}}
} -returnCodes error -match glob -result {*not a frequency*}
test overlap-inverted {f_hi below f_lo fails} -body {
    freq::overlap {{0 1.2e9 1.0e9} {1 1.1e9 1.3e9}}
} -returnCodes error -match glob -result {*is not above*}
test overlap-short-row {a row without three fields fails} -body {
    freq::overlap {{0 1.0e9} {1 1.1e9 1.3e9}}
} -returnCodes error -match glob -result {*is not {band f_lo f_hi}*}
test overlap-twice {a band given twice fails} -body {
    freq::overlap {{0 1.0e9 1.2e9} {0 1.1e9 1.3e9}}
} -returnCodes error -match glob -result {*appears twice*}
test overlap-nopair {no adjacent bands fails} -body {
    freq::overlap {{0 1.0e9 1.2e9} {2 1.1e9 1.3e9}}
} -returnCodes error -match glob -result {*no pair*}

cleanupTests
