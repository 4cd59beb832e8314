# lock: lock, settling, frequency error and power of a loop run
# times in seconds; REF cycle n runs from ref edge n to edge n+1
package require Tcl 8.6
if {[info commands ::spice::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}
namespace eval lock {
    variable tol 10e-12     ;# settling band, s
    variable nfinal 8       ;# cycles for dt_final, the frequency error and the power
    variable by_cycle 32    ;# settled by this REF cycle
    variable min_cycles 40  ;# REF cycles the pin half needs
    variable min_verdict 16 ;# REF cycles the verdict needs: 8 to settle in, 8 held
    variable max_ppm 500.0  ;# frequency error limit
    variable max_phi 0.0625 ;# |phi_E| below this (UI) in each of the last 8 cycles
    variable rails {0 32}   ;# tracking code at its rails
}

# Error unless `v` is a non-empty list of finite numbers: order strict (edges, strictly
# increasing), nondecreasing (sample times, which may repeat at a simulator breakpoint) or
# any (sample values).
proc lock::times {what v {order strict}} {
    if {$order ni {strict nondecreasing any}} { error "lock::times: order '$order' is unknown" }
    if {[llength $v] == 0} { error "lock: $what is empty" }
    set prev ""; set k 0
    foreach x $v {
        if {![spice::isnum $x]} { error "lock: $what item $k '$x' is not a number" }
        if {$prev ne "" && $order ne "any"} {
            if {$order eq "strict" ? $x <= $prev : $x < $prev} {
                error "lock: $what is not sorted (item $k, $x, after $prev)"
            }
        }
        set prev $x; incr k
    }
}

# dt_n for every REF edge: a list as long as `ref`. Errors when a REF edge has no clk_out
# edge at or after it.
proc lock::dt {ref clk} {
    lock::times "REF edges" $ref
    lock::times "clk_out edges" $clk
    set out {}; set j 0; set nc [llength $clk]
    foreach r $ref {
        while {$j < $nc && [lindex $clk $j] < $r} { incr j }
        if {$j >= $nc} { error "lock::dt: REF edge [llength $out] at $r s has no clk_out edge after it" }
        lappend out [expr {[lindex $clk $j] - $r}]
    }
    return $out
}

# Local DCO period at every REF edge: the clk_out period that the edge falls in (the edge
# dt_n ends on minus the one before it; the first period when no edge is before it).
proc lock::periods {ref clk} {
    lock::times "REF edges" $ref
    lock::times "clk_out edges" $clk
    if {[llength $clk] < 2} { error "lock::periods: fewer than two clk_out edges" }
    set out {}; set j 0; set nc [llength $clk]
    foreach r $ref {
        while {$j < $nc && [lindex $clk $j] < $r} { incr j }
        if {$j >= $nc} { error "lock::periods: REF edge [llength $out] at $r s has no clk_out edge after it" }
        set k [expr {max($j, 1)}]
        lappend out [expr {[lindex $clk $k] - [lindex $clk [expr {$k - 1}]]}]
    }
    return $out
}

# Unwrapped dt_n: dt_0 as it is; dt_n plus the whole number of local periods T_n that
# brings it nearest its unwrapped neighbour. A phase that moves more than half a DCO period
# in one REF cycle aliases; a run that does so at its end is not settled anyway.
proc lock::unwrap {ref clk} {
    set dt [lock::dt $ref $clk]
    set per [lock::periods $ref $clk]
    set out [list [lindex $dt 0]]
    foreach d [lrange $dt 1 end] T [lrange $per 1 end] {
        set k [expr {round(([lindex $out end] - $d) / $T)}]
        lappend out [expr {$d + $k * $T}]
    }
    return $out
}

# Settling: a dict with settled (0/1), settle_cycles (the first REF edge from which dt holds
# within the band, or the number of dt values when not settled: never within the run),
# dt_final (s, the last 8's mean, brought into one DCO period [0, T)), t_dco_final (s, mean
# period over the last 8 dt_n's local periods) and cycles (the number of dt values).
# Errors with 8 or fewer REF edges: too few to decide.
proc lock::settle {ref clk} {
    variable tol; variable nfinal
    set u [lock::unwrap $ref $clk]
    set n [llength $u]
    if {$n <= $nfinal} { error "lock::settle: $n REF edges, too few to decide (need more than $nfinal)" }
    set sum 0.0
    foreach x [lrange $u end-[expr {$nfinal - 1}] end] { set sum [expr {$sum + $x}] }
    set final [expr {$sum / $nfinal}]
    set s $n
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $u $k] - $final) <= $tol} { set s $k } else { break }
    }
    set settled [expr {$s <= $n - $nfinal}]
    if {!$settled} { set s $n }
    set per [lock::periods $ref $clk]
    set sum 0.0
    foreach x [lrange $per end-[expr {$nfinal - 1}] end] { set sum [expr {$sum + $x}] }
    set T [expr {$sum / $nfinal}]
    set dtf [expr {$final - floor($final / $T) * $T}]
    return [dict create settled $settled settle_cycles $s dt_final $dtf t_dco_final $T cycles $n]
}

# Frequency error over the last 8 REF cycles: a dict with ppm (signed, clk_out fast is
# positive), abs_ppm, f_clk and f_ref (Hz). N is the word (a positive whole number).
# Errors with fewer than 9 REF edges, no clk_out edge after the last, or no whole clk_out
# period between the window's two dt edges.
proc lock::freq_error {ref clk N} {
    variable nfinal
    lock::times "REF edges" $ref
    lock::times "clk_out edges" $clk
    if {![string is integer -strict $N] || $N <= 0} { error "lock::freq_error: word N = '$N' is not a positive whole number" }
    if {[llength $ref] <= $nfinal} {
        error "lock::freq_error: [llength $ref] REF edges, too few to decide (need [expr {$nfinal + 1}])"
    }
    set ta [lindex $ref end-$nfinal]; set tb [lindex $ref end]
    # whole clk_out periods from the edge that ends dt at the window's first REF edge to
    # the edge that ends dt at its last
    set ia -1; set ib -1; set k 0
    foreach c $clk {
        if {$ia < 0 && $c >= $ta} { set ia $k }
        if {$ib < 0 && $c >= $tb} { set ib $k }
        incr k
    }
    if {$ib < 0} { error "lock::freq_error: the last REF edge at $tb s has no clk_out edge after it" }
    if {$ib - $ia < 1} {
        error "lock::freq_error: [expr {$ib - $ia}] clk_out periods in the last $nfinal REF cycles, too few to decide"
    }
    set fclk [expr {($ib - $ia) / ([lindex $clk $ib] - [lindex $clk $ia])}]
    set fref [expr {$nfinal / ($tb - $ta)}]
    set ppm [expr {($fclk / ($N * $fref) - 1.0) * 1e6}]
    return [dict create ppm $ppm abs_ppm [expr {abs($ppm)}] f_clk $fclk f_ref $fref]
}

# The pin half of the lock decision: the settle dict plus locked (0/1: settled by cycle 32 and
# within 500 ppm), ppm and abs_ppm. Not a lock decision by itself: lock::verdict is. Errors
# with fewer than 40 REF cycles (41 edges): too few to decide.
proc lock::lock {ref clk N} {
    variable min_cycles; variable by_cycle; variable max_ppm
    lock::times "REF edges" $ref
    set ncyc [expr {[llength $ref] - 1}]
    if {$ncyc < $min_cycles} {
        error "lock::lock: $ncyc REF cycles, too few to decide (need $min_cycles)"
    }
    set d [lock::settle $ref $clk]
    set f [lock::freq_error $ref $clk $N]
    set locked [expr {[dict get $d settled] && [dict get $d settle_cycles] <= $by_cycle
                      && [dict get $f abs_ppm] <= $max_ppm}]
    dict set d locked $locked
    dict set d ppm [dict get $f ppm]
    dict set d abs_ppm [dict get $f abs_ppm]
    return $d
}

# Trapezoidal mean of the sampled waveform (t, v) over [t0, t1], the waveform taken as
# linear between samples. Errors unless the samples cover the window.
proc lock::window_mean {t v t0 t1} {
    lock::times "sample times" $t nondecreasing
    lock::times "sample values" $v any
    if {[llength $t] != [llength $v]} { error "lock::window_mean: [llength $t] times, [llength $v] values" }
    foreach x [list $t0 $t1] { if {![spice::isnum $x]} { error "lock::window_mean: window end '$x' is not a number" } }
    if {$t1 <= $t0} { error "lock::window_mean: window \[$t0, $t1\] is empty" }
    if {[lindex $t 0] > $t0 || [lindex $t end] < $t1} {
        error "lock::window_mean: samples [lindex $t 0]..[lindex $t end] s do not cover \[$t0, $t1\]"
    }
    set area 0.0
    set ta [lindex $t 0]; set va [lindex $v 0]
    foreach tb [lrange $t 1 end] vb [lrange $v 1 end] {
        set lo [expr {max($ta, $t0)}]; set hi [expr {min($tb, $t1)}]
        if {$hi > $lo} {
            set s [expr {($vb - $va) / ($tb - $ta)}]
            set vlo [expr {$va + $s * ($lo - $ta)}]; set vhi [expr {$va + $s * ($hi - $ta)}]
            set area [expr {$area + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
        }
        set ta $tb; set va $vb
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Power in mW over the last 8 REF cycles: mean current drawn from vdd times vdd. `i` is the
# current into the circuit from vdd (ngspice's source current is its negative). Errors on a
# negative mean current (a sign the wrong way round) and a vdd that is not above zero.
proc lock::power_mw {ref t i vdd} {
    variable nfinal
    lock::times "REF edges" $ref
    if {![spice::isnum $vdd] || $vdd <= 0} { error "lock::power_mw: vdd '$vdd' is not a positive number" }
    if {[llength $ref] <= $nfinal} {
        error "lock::power_mw: [llength $ref] REF edges, too few to decide (need [expr {$nfinal + 1}])"
    }
    set m [lock::window_mean $t $i [lindex $ref end-$nfinal] [lindex $ref end]]
    if {$m < 0} {
        error "lock::power_mw: mean supply current $m A is negative (give the current drawn from vdd)"
    }
    return [expr {$m * $vdd * 1e3}]
}

# The logic's observation log: one line a REF cycle, "n t_ps phi_E fine gear lock q D" (cycle,
# time of the line in ps, phase error in UI, tracking code, gear, lock flag, count, TDC code),
# further columns allowed at the end. Returns a list of dicts with keys n t phi fine gear lock
# q d extra (t in ps, as logged; extra: the further columns as they stand). Errors on a missing
# or empty file, a short line, a field that is not a number (or not a whole number where the
# logic logs one), n not rising by one from line to line, or t not rising.
proc lock::read_log {file} {
    if {![file exists $file]} { error "lock::read_log: $file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set out {}; set ln 0; set pn ""; set pt ""
    foreach line [split $text \n] {
        incr ln
        if {[string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 8} { error "lock::read_log: $file:$ln has [llength $f] fields, not 8 or more" }
        lassign $f n t phi fine gear lk q d
        foreach k {t phi} {
            if {![spice::isnum [set $k]]} { error "lock::read_log: $file:$ln: $k '[set $k]' is not a number" }
        }
        foreach k {n fine gear lk q d} {
            if {![string is wide -strict [set $k]]} {
                error "lock::read_log: $file:$ln: $k '[set $k]' is not a whole number"
            }
        }
        if {$pn ne "" && $n != $pn + 1} { error "lock::read_log: $file:$ln: cycle $n follows cycle $pn" }
        if {$pt ne "" && $t <= $pt} { error "lock::read_log: $file:$ln: time $t ps is not after $pt ps" }
        set pn $n; set pt $t
        lappend out [dict create n $n t $t phi $phi fine $fine gear $gear lock $lk q $q d $d \
            extra [lrange $f 8 end]]
    }
    if {![llength $out]} { error "lock::read_log: $file has no lines" }
    return $out
}

# Lock verdict (architecture, "Measurement definitions"): `cycles` is the logic's log (a list of
# dicts as lock::read_log gives, t in ps), `ref` and `clk` the REF pin's and clk_out's rising
# crossings (s) of the run, the first REF edge being cycle 0, N the word. Locked = settled by
# cycle 32 (dt_n from the pins, lock::settle), |frequency error| <= 500 ppm over the last 8 REF
# cycles (lock::freq_error), and in each of those 8 cycles |phi_E| < 1/16 UI and the tracking
# code off its rails. The log lines of the last 8 cycles are the ones whose t lies after REF edge
# end-8 and at or before the last REF edge: exactly 8, or it fails. A run may stop once it has
# settled and held 8 cycles; one shorter than 40 cycles that has not settled 8 cycles before its
# end is not locked, though a longer run might have been. Returns a dict: locked (0/1),
# settle_cycles, freq_err_ppm (magnitude), freq_err_signed_ppm, dt_final_ps, phi_max_ui (largest
# |phi_E| of the 8), rail (how many of the 8 have the code at a rail). Errors with fewer than 16
# REF cycles, and on a cycle without a numeric n, t, phi or fine.
proc lock::verdict {cycles ref clk N} {
    variable min_verdict; variable by_cycle; variable max_ppm; variable nfinal
    variable max_phi; variable rails
    lock::times "REF edges" $ref
    set ncyc [expr {[llength $ref] - 1}]
    if {$ncyc < $min_verdict} {
        error "lock::verdict: $ncyc REF cycles, too few to decide (need $min_verdict)"
    }
    if {![llength $cycles]} { error "lock::verdict: the logic's log is empty" }
    set k 0
    foreach c $cycles {
        foreach key {n t phi fine} {
            if {[catch {dict get $c $key} v] || ![spice::isnum $v]} {
                error "lock::verdict: log cycle $k has no numeric $key"
            }
        }
        incr k
    }
    set s [lock::settle $ref $clk]
    set f [lock::freq_error $ref $clk $N]
    set ta [lindex $ref end-$nfinal]; set tb [lindex $ref end]
    set last {}
    foreach c $cycles {
        set t [expr {[dict get $c t] * 1e-12}]
        if {$t > $ta && $t <= $tb} { lappend last $c }
    }
    if {[llength $last] != $nfinal} {
        error "lock::verdict: [llength $last] log lines in the last $nfinal REF cycles ($ta..$tb s), not $nfinal"
    }
    set phimax 0.0; set nrail 0
    foreach c $last {
        set phimax [expr {max($phimax, abs([dict get $c phi]))}]
        if {[dict get $c fine] in $rails} { incr nrail }
    }
    set locked [expr {[dict get $s settled] && [dict get $s settle_cycles] <= $by_cycle
                      && [dict get $f abs_ppm] <= $max_ppm && $phimax < $max_phi && $nrail == 0}]
    return [dict create locked $locked settle_cycles [dict get $s settle_cycles] \
        freq_err_ppm [dict get $f abs_ppm] freq_err_signed_ppm [dict get $f ppm] \
        dt_final_ps [expr {[dict get $s dt_final] * 1e12}] phi_max_ui $phimax rail $nrail]
}

package provide lock 1.0
