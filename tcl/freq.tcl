# freq: oscillator frequency from a waveform and DCO band overlap
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice.tcl]
namespace eval freq {}

# Rising crossings of `level` by the waveform (t, v) between t0 and t1.
proc freq::rises {t v level t0 t1} {
    foreach x [list $level $t0 $t1] {
        if {![spice::isnum $x]} { error "freq::rises: '$x' is not a number" }
    }
    if {$t1 <= $t0} { error "freq::rises: empty window $t0 .. $t1" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "freq::rises: window $t0 .. $t1 is outside the data ([lindex $t 0] .. [lindex $t end])"
    }
    set out {}
    foreach c [spice::crossings $t $v $level rise] {
        if {$c >= $t0 && $c <= $t1} { lappend out $c }
    }
    return $out
}

# Mean period (s) in the window t0..t1: rising crossings of `level` (vdd/2), the first `settle`
# of them skipped (settling after a code step at t0), then the mean over every whole cycle
# left, which must be at least `ncyc`. Returns the period.
proc freq::period {t v level t0 t1 {settle 3} {ncyc 8}} {
    set c [freq::rises $t $v $level $t0 $t1]
    set have [expr {[llength $c] - $settle - 1}]
    if {$have < $ncyc} {
        error "freq::period: $have whole cycles after $settle settling in $t0 .. $t1, need $ncyc"
    }
    set a [lindex $c $settle]
    set b [lindex $c end]
    return [expr {($b - $a) / double($have)}]
}

# Frequency (Hz) in the window: 1 / freq::period.
proc freq::freq {t v level t0 t1 {settle 3} {ncyc 8}} {
    return [expr {1.0 / [freq::period $t $v $level $t0 $t1 $settle $ncyc]}]
}

# Mean of the waveform (t, y) over t0..t1 by the trapezoid rule (for a supply current).
proc freq::mean {t y t0 t1} {
    if {$t1 <= $t0} { error "freq::mean: empty window $t0 .. $t1" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "freq::mean: window $t0 .. $t1 is outside the data"
    }
    set s 0.0
    set tp {}; set yp {}
    foreach ti $t yi $y {
        if {$ti < $t0} { set tp $ti; set yp $yi; continue }
        if {$tp ne "" && $tp < $t0} {
            set yp [expr {$yp + ($yi - $yp) * ($t0 - $tp) / ($ti - $tp)}]; set tp $t0
        }
        if {$ti > $t1} {
            if {$tp ne ""} {
                set y1 [expr {$yp + ($yi - $yp) * ($t1 - $tp) / ($ti - $tp)}]
                set s [expr {$s + 0.5 * ($yp + $y1) * ($t1 - $tp)}]
            }
            return [expr {$s / ($t1 - $t0)}]
        }
        if {$tp ne ""} { set s [expr {$s + 0.5 * ($yp + $yi) * ($ti - $tp)}] }
        set tp $ti; set yp $yi
    }
    return [expr {$s / ($t1 - $t0)}]
}

# Overlap of adjacent bands. `bands` is a list of {band f_lo f_hi}: each band's lowest frequency
# (every acquisition and tracking capacitor in) and highest (every one out); a higher band is
# faster. For each pair of consecutive band numbers present, the overlap is
# (f_hi of the slower band - f_lo of the faster band) / f_lo of the faster band, in %.
# Returns {worst_pct slower_band faster_band}: the least overlap and its pair.
proc freq::overlap {bands} {
    set rows {}
    foreach r $bands {
        if {[llength $r] != 3} { error "freq::overlap: row '$r' is not {band f_lo f_hi}" }
        lassign $r b lo hi
        if {![string is integer -strict $b]} { error "freq::overlap: band '$b' is not an integer" }
        foreach x [list $lo $hi] {
            if {![spice::isnum $x] || $x <= 0} { error "freq::overlap: band $b: '$x' is not a frequency" }
        }
        if {$hi <= $lo} { error "freq::overlap: band $b: f_hi $hi is not above f_lo $lo" }
        lappend rows [list $b $lo $hi]
    }
    set rows [lsort -integer -index 0 $rows]
    set worst {}
    foreach r1 [lrange $rows 0 end-1] r2 [lrange $rows 1 end] {
        lassign $r1 b1 lo1 hi1
        lassign $r2 b2 lo2 hi2
        if {$b2 == $b1} { error "freq::overlap: band $b1 appears twice" }
        if {$b2 != $b1 + 1} continue
        set pct [expr {100.0 * ($hi1 - $lo2) / $lo2}]
        if {$worst eq "" || $pct < [lindex $worst 0]} { set worst [list $pct $b1 $b2] }
    }
    if {$worst eq ""} { error "freq::overlap: no pair of adjacent bands" }
    return $worst
}

# Word (MSB first) of the waveforms `waves` at time x: each bit is its waveform, linearly
# interpolated, above `level`.
proc freq::word {t waves level x} {
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "freq::word: time $x is outside the data" }
    set i [lsearch -real -sorted -bisect $t $x]
    set j [expr {min($i + 1, [llength $t] - 1)}]
    set ta [lindex $t $i]; set tb [lindex $t $j]
    set w 0
    foreach v $waves {
        if {[llength $v] != [llength $t]} { error "freq::word: [llength $v] values for [llength $t] times" }
        set va [lindex $v $i]; set vb [lindex $v $j]
        set y [expr {$tb > $ta ? $va + ($vb - $va) * ($x - $ta) / ($tb - $ta) : $va}]
        set w [expr {2 * $w + ($y > $level)}]
    }
    return $w
}

# Captured counts of an integer counter against the true count of clock rising edges. The
# counter captures on the first falling edge of ck after each rising edge of rrd; the captured
# word q (waveforms MSB first) is read half way to the next capture (at most 1 ns after it).
# From the first capture after t0 on, capture k must read the first capture's word plus the
# rising edges of ck since then, modulo 2^bits. Returns {errors captures}: the captures that
# differ, and the captures compared (the first one excluded). Fewer than two captures fail.
proc freq::count_check {t ck q rrd level t0} {
    set bits [llength $q]
    if {$bits < 1} { error "freq::count_check: no counter outputs" }
    set rises [lmap x [spice::crossings $t $ck $level rise] { if {$x < $t0} continue; set x }]
    set falls [lmap x [spice::crossings $t $ck $level fall] { if {$x < $t0} continue; set x }]
    set caps {}
    foreach r [spice::crossings $t $rrd $level rise] {
        if {$r < $t0} continue
        foreach x $falls { if {$x > $r} { lappend caps $x; break } }
    }
    set tend [lindex $t end]
    set words {}
    foreach c $caps n [concat [lrange $caps 1 end] [list $tend]] {
        set x [expr {$c + min(($n - $c) / 2.0, 1e-9)}]
        if {$x - $c < 100e-12} break
        lappend words [list $c [freq::word $t $q $level $x]]
    }
    if {[llength $words] < 2} { error "freq::count_check: [llength $words] captures after $t0, need 2" }
    set mod [expr {1 << $bits}]
    lassign [lindex $words 0] c0 w0
    set err 0
    foreach cw [lrange $words 1 end] {
        lassign $cw c w
        set n 0
        foreach x $rises { if {$x > $c0 && $x <= $c} { incr n } }
        if {$w != ($w0 + $n) % $mod} { incr err }
    }
    return [list $err [expr {[llength $words] - 1}]]
}

package provide freq 1.0
