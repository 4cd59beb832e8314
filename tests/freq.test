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

# An ideal 5-bit counter on an 8 GHz clock (125 ps, 10 ps edges), rrd rising every 2 ns from
# 1.0 ns; each capture on the first falling edge after rrd holds the count of rising edges (plus
# 7). `fault` changes the captured words: {bad K} adds one to capture K only, {slip K} takes one
# from capture K and every later one (a missed edge).
proc counter_wave {{fault {}}} {
    set T 125e-12; set e 10e-12; set v 0.7
    set t {}; set ck {}; set rrd {}
    set caps {}
    for {set k 0} {$k < 5} {incr k} {
        set r [expr {1.0e-9 + $k * 2e-9 + $e / 2}]
        set n [expr {int(ceil(($r - $T / 2 - $e / 2) / $T))}]
        lappend caps [expr {$n * $T + $T / 2 + $e / 2}]
    }
    set words {}
    set i 0
    foreach c $caps {
        set w [expr {(int(floor(($c - $e / 2) / $T)) + 1 + 7) % 32}]
        lassign $fault kind K
        if {$kind eq "bad" && $i == $K} { set w [expr {($w + 1) % 32}] }
        if {$kind eq "slip" && $i >= $K} { set w [expr {($w + 31) % 32}] }
        lappend words $w
        incr i
    }
    set q {{} {} {} {} {}}
    for {set x 0.0} {$x <= 10.5e-9} {set x [expr {$x + 2.5e-12}]} {
        lappend t $x
        set ph [expr {fmod($x, $T)}]
        lappend ck [expr {$ph < $e ? $v * $ph / $e : ($ph < $T / 2 ? $v : ($ph < $T / 2 + $e ? $v * (1 - ($ph - $T / 2) / $e) : 0.0))}]
        set pr [expr {fmod($x - 1.0e-9, 2e-9)}]
        lappend rrd [expr {$x < 1.0e-9 ? 0.0 : ($pr < $e ? $v * $pr / $e : ($pr < 1e-9 ? $v : 0.0))}]
        set w 0
        foreach c $caps ww $words { if {$x >= $c} { set w $ww } }
        for {set b 0} {$b < 5} {incr b} { lset q $b end+1 [expr {(($w >> (4 - $b)) & 1) * $v}] }
    }
    list $t $ck $q $rrd
}
test count-ok {an ideal counter: 4 captures compared, no error} -body {
    lassign [counter_wave] t ck q rrd
    freq::count_check $t $ck $q $rrd 0.35 0.5e-9
} -result {0 4}
test count-bad {one captured word off by one is one error} -body {
    lassign [counter_wave {bad 2}] t ck q rrd
    freq::count_check $t $ck $q $rrd 0.35 0.5e-9
} -result {1 4}
test count-slip {a missed edge before capture 2: captures 2, 3 and 4 differ} -body {
    lassign [counter_wave {slip 2}] t ck q rrd
    freq::count_check $t $ck $q $rrd 0.35 0.5e-9
} -result {3 4}
test count-bitorder {bits read LSB first see errors: the word order matters} -body {
    lassign [counter_wave] t ck q rrd
    lindex [freq::count_check $t $ck [lreverse $q] $rrd 0.35 0.5e-9] 0
} -match regexp -result {^[1-4]$}
test count-few {one capture after t0 fails} -body {
    lassign [counter_wave] t ck q rrd
    freq::count_check $t $ck $q $rrd 0.35 8.5e-9
} -returnCodes error -match glob -result {*1 captures after*need 2*}
test count-garbled {a counter output of the wrong length fails} -body {
    lassign [counter_wave] t ck q rrd
    lset q 2 [lrange [lindex $q 2] 0 end-1]
    freq::count_check $t $ck $q $rrd 0.35 0.5e-9
} -returnCodes error -match glob -result {*values for*times*}

cleanupTests
