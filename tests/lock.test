# Tests of tcl/lock.tcl: dt, unwrapping, settling, frequency error, lock, power, the logic's log and the verdict.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl lock.tcl]
set cases [file join $here cases]

# A run of `ncyc` REF cycles at 250 MHz (edges from 1 ns) and a DCO of N periods a cycle,
# built so that dt_n is exactly the n-th value of `dts` (s): in cycle n the DCO period is
# (T_ref + dt_(n+1) - dt_n)/N. A negative dt puts the edge before REF (the measured dt is
# then one period later: a wrap). Returns {ref clk}.
proc run_dt {N dts} {
    set Tr 4e-9
    set ncyc [expr {[llength $dts] - 1}]
    set ref {}
    for {set n 0} {$n <= $ncyc} {incr n} { lappend ref [expr {1e-9 + $n * $Tr}] }
    set T [expr {$Tr / $N}]
    set clk [list [expr {[lindex $ref 0] + [lindex $dts 0] - 2 * $T}] \
                  [expr {[lindex $ref 0] + [lindex $dts 0] - $T}]]
    for {set n 0} {$n < $ncyc} {incr n} {
        set d0 [lindex $dts $n]; set d1 [lindex $dts [expr {$n + 1}]]
        set Tn [expr {($Tr + $d1 - $d0) / $N}]
        for {set k 0} {$k < $N} {incr k} { lappend clk [expr {[lindex $ref $n] + $d0 + $k * $Tn}] }
    }
    for {set k 0} {$k < 4} {incr k} { lappend clk [expr {[lindex $ref end] + [lindex $dts end] + $k * $T}] }
    return [list $ref $clk]
}

# A DCO running `ppm` off N*f_ref for 40 cycles, first edge 100 ps after the first REF edge.
proc run_ppm {N ppm {ncyc 40}} {
    set Tr 4e-9
    set ref {}
    for {set n 0} {$n <= $ncyc} {incr n} { lappend ref [expr {1e-9 + $n * $Tr}] }
    set T [expr {$Tr / $N / (1.0 + $ppm * 1e-6)}]
    set clk {}
    for {set k -2} {$k < ($ncyc + 1) * $N + 4} {incr k} { lappend clk [expr {1.1e-9 + $k * $T}] }
    return [list $ref $clk]
}

# dt profile: `pre` until cycle S (a start-up excursion), then 125 ps with +-3 ps alternating
# jitter (its mean over the last 8 is exactly 125 ps): settles at S.
proc profile {S pre {ncyc 40}} {
    set out {}
    for {set n 0} {$n <= $ncyc} {incr n} {
        if {$n < $S} {
            lappend out [expr {[apply $pre $n]}]
        } else {
            lappend out [expr {125e-12 + (($n % 2) ? 3e-12 : -3e-12)}]
        }
    }
    return $out
}
# exponential settling from +80 ps with time constant tau cycles, cut to the jittered value
# from cycle 20 on: 80 ps * exp(-n/4) <= 10 ps (+-3 ps jitter aside) first at n = 9.
proc expo {tau cut} {
    profile $cut [list n "expr {125e-12 + 80e-12 * exp(-\$n / $tau.0)}"]
}
proc ps {x} { format %.3f [expr {$x * 1e12}] }

# --- dt from waveforms (tests/cases/lock_wave.dat: REF 250 MHz, clk_out 2 GHz, rising 137 ps
# after REF, falling 387 ps after) ---
test dt-wave {dt from real crossings of a known waveform} -body {
    set d [spice::read_wrdata [file join $cases lock_wave.dat]]
    set r [spice::crossings [dict get $d time] [dict get $d v(ref)] 0.35 rise]
    set c [spice::crossings [dict get $d time] [dict get $d v(clk)] 0.35 rise]
    lmap x [lock::dt $r $c] {ps $x}
} -result {137.000 137.000 137.000}
test dt-wave-fall {a falling clk_out edge in place of the rising one moves dt by half a period} -body {
    set d [spice::read_wrdata [file join $cases lock_wave.dat]]
    set r [spice::crossings [dict get $d time] [dict get $d v(ref)] 0.35 rise]
    set c [spice::crossings [dict get $d time] [dict get $d v(clk)] 0.35 fall]
    lmap x [lock::dt $r $c] {ps $x}
} -result {387.000 387.000 387.000}
test dt-noedge {a REF edge with no clk_out edge after it fails} -body {
    lock::dt {1e-9 5e-9} {1.1e-9 1.35e-9}
} -returnCodes error -match glob -result {*REF edge 1 at 5e-9 s has no clk_out edge after it*}
test dt-empty {an empty edge list fails} -body {
    lock::dt {} {1e-9}
} -returnCodes error -match glob -result {*REF edges is empty*}
test dt-garbled {a non-numeric edge fails} -body {
    lock::dt {1e-9 5e-9x} {1.1e-9 6e-9}
} -returnCodes error -match glob -result {*item 1 '5e-9x' is not a number*}
test dt-nan {nan is not an edge} -body {
    lock::dt {1e-9 nan} {1.1e-9 6e-9}
} -returnCodes error -match glob -result {*'nan' is not a number*}
test dt-unsorted {unsorted clk_out edges fail} -body {
    lock::dt {1e-9} {1.5e-9 1.1e-9}
} -returnCodes error -match glob -result {*clk_out edges is not sorted*}
test dt-missing {a missing argument fails} -body {
    lock::dt {1e-9}
} -returnCodes error -match glob -result {wrong # args*}

# --- settling ---
test settle-known {exponential settling, tau 4 cycles: settles at cycle 9} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    set d [lock::settle $ref $clk]
    list [dict get $d settled] [dict get $d settle_cycles] [ps [dict get $d dt_final]] \
        [dict get $d cycles] [ps [dict get $d t_dco_final]]
} -result {1 9 125.000 41 250.000}
test settle-tau2x {twice the time constant: settles at cycle 17 (catches a factor of 2)} -body {
    lassign [run_dt 16 [expo 8 30]] ref clk
    dict get [lock::settle $ref $clk] settle_cycles
} -result 17
test settle-band {an excursion of 15 ps counts as unsettled; one of 9 ps does not} -body {
    set r {}
    foreach dev {15e-12 9e-12} {
        lassign [run_dt 16 [profile 12 [list n "expr {125e-12 + $dev}"]]] ref clk
        lappend r [dict get [lock::settle $ref $clk] settle_cycles]
    }
    set r
} -result {12 0}
test settle-sign {an excursion of -15 ps counts like +15 ps} -body {
    lassign [run_dt 16 [profile 12 {n {expr {110e-12}}}]] ref clk
    dict get [lock::settle $ref $clk] settle_cycles
} -result 12
test settle-late-glitch {a 12 ps glitch in the last 8 cycles: not settled} -body {
    set dts [profile 5 {n {expr {160e-12}}}]
    lset dts 37 [expr {[lindex $dts 37] + 12e-12}]
    lassign [run_dt 16 $dts] ref clk
    set d [lock::settle $ref $clk]
    list [dict get $d settled] [dict get $d settle_cycles]
} -result {0 41}
# From cycle 5, dt alternates +2 ps / -2 ps; -2 ps reads as the next edge, one local period
# (249.75 or 250.25 ps: the period in the cycle before) less 2 ps.
test settle-wrap {dt alternating across the wrap is unwrapped and settles} -body {
    set dts {}
    for {set n 0} {$n <= 40} {incr n} {
        lappend dts [expr {$n < 5 ? 40e-12 : (($n % 2) ? 2e-12 : -2e-12)}]
    }
    lassign [run_dt 16 $dts] ref clk
    set raw [lock::dt $ref $clk]
    set un [lock::unwrap $ref $clk]
    list [ps [lindex $raw 5]] [ps [lindex $raw 6]] [ps [lindex $un 5]] [ps [lindex $un 6]] \
        [dict get [lock::settle $ref $clk] settle_cycles]
} -result {2.000 248.250 2.000 -2.000 5}
test settle-wrap-raw {the same run without unwrapping would not settle: the raw dt spans a period} -body {
    set dts {}
    for {set n 0} {$n <= 40} {incr n} {
        lappend dts [expr {$n < 5 ? 40e-12 : (($n % 2) ? 2e-12 : -2e-12)}]
    }
    lassign [run_dt 16 $dts] ref clk
    set raw [lock::dt $ref $clk]
    ps [expr {[tcl::mathfunc::max {*}[lrange $raw 5 end]] - [tcl::mathfunc::min {*}[lrange $raw 5 end]]}]
} -result 246.250
test settle-few {8 REF edges are too few to decide} -body {
    lassign [run_dt 16 [lrepeat 8 125e-12]] ref clk
    lock::settle $ref $clk
} -returnCodes error -match glob -result {*8 REF edges, too few to decide*}

# --- frequency error ---
test ppm-plus {a DCO 300 ppm fast reads +300 ppm} -body {
    lassign [run_ppm 16 300] ref clk
    set d [lock::freq_error $ref $clk 16]
    list [format %.3f [dict get $d ppm]] [format %.3f [dict get $d abs_ppm]] \
        [format %.6f [expr {[dict get $d f_clk] / 1e9}]] [format %.3f [expr {[dict get $d f_ref] / 1e6}]]
} -result {300.000 300.000 4.001200 250.000}
test ppm-minus {a DCO 300 ppm slow reads -300 ppm, magnitude 300} -body {
    lassign [run_ppm 16 -300] ref clk
    set d [lock::freq_error $ref $clk 16]
    list [format %.3f [dict get $d ppm]] [format %.3f [dict get $d abs_ppm]]
} -result {-300.000 300.000}
test ppm-word {the word enters: the same run against N = 8 is 100% fast} -body {
    lassign [run_ppm 16 0] ref clk
    format %.1f [dict get [lock::freq_error $ref $clk 8] ppm]
} -result 1000000.0
test ppm-badword {a word that is not a positive whole number fails} -body {
    lassign [run_ppm 16 0] ref clk
    lock::freq_error $ref $clk 16.5
} -returnCodes error -match glob -result {*word N = '16.5'*}
test ppm-few {no whole clk_out period in the window fails} -body {
    lock::freq_error {0 4e-9 8e-9 12e-9 16e-9 20e-9 24e-9 28e-9 32e-9} {33e-9} 16
} -returnCodes error -match glob -result {*0 clk_out periods in the last 8 REF cycles, too few*}
test ppm-noedge {no clk_out edge after the last REF edge fails} -body {
    lock::freq_error {0 4e-9 8e-9 12e-9 16e-9 20e-9 24e-9 28e-9 32e-9} {1e-9 2e-9 31e-9} 16
} -returnCodes error -match glob -result {*last REF edge at 32e-9 s has no clk_out edge after it*}
test ppm-jitter {edge jitter inside the window does not bias the mean frequency} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    format %.3f [dict get [lock::freq_error $ref $clk 16] ppm]
} -result 0.000

# --- lock decision ---
test lock-yes {settled at 9 with no frequency error: locked} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    set d [lock::lock $ref $clk 16]
    list [dict get $d locked] [dict get $d settle_cycles] [format %.3f [dict get $d ppm]]
} -result {1 9 0.000}
test lock-by32 {settled at 32: locked; at 33: settled but not locked} -body {
    set r {}
    foreach S {32 33} {
        lassign [run_dt 16 [profile $S {n {expr {160e-12}}}]] ref clk
        set d [lock::lock $ref $clk 16]
        lappend r [dict get $d settled] [dict get $d settle_cycles] [dict get $d locked]
    }
    set r
} -result {1 32 1 1 33 0}
test lock-ppm300-pins {a DCO free-running 300 ppm fast passes the pin half alone (settles at 29): why the verdict reads the log} -body {
    lassign [run_ppm 16 300] ref clk
    set d [lock::lock $ref $clk 16]
    list [dict get $d locked] [dict get $d settle_cycles] [format %.1f [dict get $d ppm]]
} -result {1 29 300.0}
test lock-ppm300 {a DCO free-running 300 ppm fast: not locked (phase error ramps to 0.187 UI, code on its rail at 0)} -body {
    lassign [run_ppm 16 300] ref clk
    set d [lock::verdict [lock::read_log [file join $cases lock_log_free300.log]] $ref $clk 16]
    list [dict get $d locked] [dict get $d settle_cycles] [format %.1f [dict get $d freq_err_signed_ppm]] \
        [format %.4f [dict get $d phi_max_ui]] [dict get $d rail]
} -result {0 29 300.0 0.1872 8}
test lock-ppm600 {600 ppm slow: not locked, -600 ppm} -body {
    lassign [run_ppm 16 -600] ref clk
    set d [lock::lock $ref $clk 16]
    list [dict get $d locked] [format %.1f [dict get $d ppm]] [format %.1f [dict get $d abs_ppm]]
} -result {0 -600.0 600.0}
test lock-harmonic {one DCO period more each REF cycle: dt constant but 6.25% fast, not locked} -body {
    lassign [run_ppm 17 0] ref clk
    set d [lock::lock $ref $clk 16]
    list [dict get $d settled] [dict get $d locked] [format %.1f [dict get $d ppm]]
} -result {1 0 62500.0}
test lock-swapped {REF and clk_out swapped fail} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lock::lock $clk $ref 16
} -returnCodes error -match glob -result {*has no clk_out edge after it*}
test lock-few {39 REF cycles are too few to decide} -body {
    lassign [run_dt 16 [lrepeat 40 125e-12]] ref clk
    lock::lock $ref $clk 16
} -returnCodes error -match glob -result {*39 REF cycles, too few to decide (need 40)*}
test lock-garbled {a non-numeric clk_out edge fails} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lset clk 100 x
    lock::lock $ref $clk 16
} -returnCodes error -match glob -result {*clk_out edges item 100 'x' is not a number*}

# --- power (tests/cases/lock_supply.dat: 10 mA plus a 4 mA triangle each REF cycle, mean
# 12 mA over whole cycles, samples 120-165 ns) ---
proc ref41 {} {
    set ref {}; for {set n 0} {$n <= 40} {incr n} { lappend ref [expr {1e-9 + $n * 4e-9}] }
    return $ref
}
test power-known {12 mA at 0.7 V over the last 8 cycles: 8.4 mW} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    format %.6f [lock::power_mw [ref41] [dict get $s time] [dict get $s i(vdd)] 0.7]
} -result 8.400000
test power-vdd {vdd enters: 0.735 V gives 8.82 mW} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    format %.6f [lock::power_mw [ref41] [dict get $s time] [dict get $s i(vdd)] 0.735]
} -result 8.820000
test power-window {a half-cycle window mean is the triangle's rising half (trapezoidal, interpolated)} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    format %.6f [expr {1e3 * [lock::window_mean [dict get $s time] [dict get $s i(vdd)] 129e-9 130e-9]}]
} -result 11.000000
test power-sign {ngspice's source current (negative) fails} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    lock::power_mw [ref41] [dict get $s time] [lmap x [dict get $s i(vdd)] {expr {-$x}}] 0.7
} -returnCodes error -match glob -result {*is negative (give the current drawn from vdd)*}
test power-unsorted {unsorted sample times fail} -body {
    set s [spice::read_wrdata [file join $cases lock_supply_unsorted.dat]]
    lock::power_mw [ref41] [dict get $s time] [dict get $s i(vdd)] 0.7
} -returnCodes error -match glob -result {*sample times is not sorted*}
test power-garbled {a garbled current sample fails at the reader} -body {
    spice::read_wrdata [file join $cases lock_supply_garbled.dat]
} -returnCodes error -match glob -result {*'1.2e-02x' is not a number*}
test power-garbled-list {a non-numeric current sample fails} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    lock::power_mw [ref41] [dict get $s time] [lreplace [dict get $s i(vdd)] 50 50 abc] 0.7
} -returnCodes error -match glob -result {*sample values item 50 'abc' is not a number*}
test power-uncovered {samples that don't cover the last 8 cycles fail} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    lock::power_mw [ref41] [lrange [dict get $s time] 20 end] [lrange [dict get $s i(vdd)] 20 end] 0.7
} -returnCodes error -match glob -result {*do not cover*}
test power-unequal {unequal sample lists fail} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    lock::power_mw [ref41] [dict get $s time] [lrange [dict get $s i(vdd)] 1 end] 0.7
} -returnCodes error -match glob -result {*91 times, 90 values*}
test power-vdd-bad {a vdd that is not a positive number fails} -body {
    set s [spice::read_wrdata [file join $cases lock_supply.dat]]
    lock::power_mw [ref41] [dict get $s time] [dict get $s i(vdd)] -0.7
} -returnCodes error -match glob -result {*vdd '-0.7' is not a positive number*}
test power-missing {a missing case file fails} -body {
    spice::read_wrdata [file join $cases lock_no_such.dat]
} -returnCodes error -match glob -result {*is missing*}

# --- the logic's log and the verdict (tests/cases/lock_log_*.log: REF edges at 1 + 4n ns as
# run_dt and run_ppm make them, log lines at the falling edges, 3.001 + 4n ns) ---
test log-read {the log's fields, per cycle, in order} -body {
    set c [lock::read_log [file join $cases lock_log_locked.log]]
    list [llength $c] [dict get [lindex $c 35] n] [dict get [lindex $c 35] t] [dict get [lindex $c 35] phi] \
        [dict get [lindex $c 35] fine] [dict get [lindex $c 0] gear] [dict get [lindex $c 39] lock] \
        [dict get [lindex $c 39] q] [dict get [lindex $c 39] d] [dict get [lindex $c 0] extra]
} -result {40 35 143001.000 -0.041016 15 1 1 19 5273 {}}
test log-extra {further columns are kept as they stand} -setup {
    set f [makeFile "0 3001.0 0.01 16 0 0 3 5000 7 idle\n1 7001.0 0.02 16 0 0 3 5001 8 track\n" lock_extra.log]
} -body {
    dict get [lindex [lock::read_log $f] 1] extra
} -cleanup { removeFile lock_extra.log } -result {8 track}
test log-garbled {a field that is not a number fails, naming the line} -body {
    lock::read_log [file join $cases lock_log_garbled.log]
} -returnCodes error -match glob -result {*lock_log_garbled.log:21: phi '-0.000199x' is not a number*}
test log-fields {a line of 7 fields fails} -body {
    lock::read_log [file join $cases lock_log_fields.log]
} -returnCodes error -match glob -result {*lock_log_fields.log:6 has 7 fields, not 8 or more*}
test log-missing {a missing log fails} -body {
    lock::read_log [file join $cases lock_log_no_such.log]
} -returnCodes error -match glob -result {*lock_log_no_such.log is missing*}
test log-empty {an empty log fails} -setup { set f [makeFile "" lock_empty.log] } -body {
    lock::read_log $f
} -cleanup { removeFile lock_empty.log } -returnCodes error -match glob -result {*has no lines*}
test log-gap {a missing cycle fails} -setup {
    set f [makeFile "0 3001.0 0.01 16 0 0 3 5000\n2 11001.0 0.02 16 0 0 3 5001\n" lock_gap.log]
} -body {
    lock::read_log $f
} -cleanup { removeFile lock_gap.log } -returnCodes error -match glob -result {*:2: cycle 2 follows cycle 0*}
test log-fraction {a fractional code fails} -setup {
    set f [makeFile "0 3001.0 0.01 16.5 0 0 3 5000\n" lock_frac.log]
} -body {
    lock::read_log $f
} -cleanup { removeFile lock_frac.log } -returnCodes error -match glob -result {*fine '16.5' is not a whole number*}
test log-time {time that does not rise fails} -setup {
    set f [makeFile "0 3001.0 0.01 16 0 0 3 5000\n1 3001.0 0.02 16 0 0 3 5001\n" lock_time.log]
} -body {
    lock::read_log $f
} -cleanup { removeFile lock_time.log } -returnCodes error -match glob -result {*time 3001.0 ps is not after 3001.0 ps*}

# The locked case log with the phase error and code of cycle k (one of the last 8) replaced.
proc logwith {k phi fine} {
    set c [lock::read_log [file join $::cases lock_log_locked.log]]
    set x [lindex $c $k]
    if {$phi ne ""} { dict set x phi $phi }
    if {$fine ne ""} { dict set x fine $fine }
    lset c $k $x
    return $c
}
test verdict-locked {settled at 9, no frequency error, phase within 0.041 UI, code off its rails: locked} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    set d [lock::verdict [lock::read_log [file join $cases lock_log_locked.log]] $ref $clk 16]
    list [dict get $d locked] [dict get $d settle_cycles] [format %.3f [dict get $d freq_err_ppm]] \
        [format %.3f [dict get $d dt_final_ps]] [dict get $d phi_max_ui] [dict get $d rail]
} -result {1 9 0.000 125.000 0.041016 0}
test verdict-phi-limit {|phi_E| of 0.0620 UI in the window is within; 0.0625 (1/16) is not; -0.0625 is not} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lmap p {0.0620 0.0625 -0.0625} { dict get [lock::verdict [logwith 37 $p ""] $ref $clk 16] locked }
} -result {1 0 0}
test verdict-phi-window {a phase error of 0.3 UI at cycle 31, before the last 8, does not count; at cycle 32 it does} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lmap k {31 32} { dict get [lock::verdict [logwith $k 0.3 ""] $ref $clk 16] locked }
} -result {1 0}
test verdict-phi-worst {the largest |phi_E| is picked in both orders} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    set a [logwith 33 -0.05 ""]; set a [lreplace $a 36 36 [dict replace [lindex $a 36] phi 0.03]]
    set b [logwith 33 0.03 ""]; set b [lreplace $b 36 36 [dict replace [lindex $b 36] phi -0.05]]
    lmap c [list $a $b] { dict get [lock::verdict $c $ref $clk 16] phi_max_ui }
} -result {0.05 0.05}
test verdict-rail {the code at 32 or at 0 in the window is on a rail; 31 and 1 are not} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lmap f {32 0 31 1} {
        set d [lock::verdict [logwith 34 "" $f] $ref $clk 16]
        list [dict get $d locked] [dict get $d rail]
    }
} -result {{0 1} {0 1} {1 0} {1 0}}
test verdict-ppm600 {a good log with the DCO 600 ppm slow: not locked} -body {
    lassign [run_ppm 16 -600] ref clk
    set d [lock::verdict [lock::read_log [file join $cases lock_log_locked.log]] $ref $clk 16]
    list [dict get $d locked] [format %.1f [dict get $d freq_err_signed_ppm]] [format %.1f [dict get $d freq_err_ppm]]
} -result {0 -600.0 600.0}
test verdict-late {settled at 33 with a good log: not locked} -body {
    lassign [run_dt 16 [profile 33 {n {expr {160e-12}}}]] ref clk
    set d [lock::verdict [lock::read_log [file join $cases lock_log_locked.log]] $ref $clk 16]
    list [dict get $d locked] [dict get $d settle_cycles]
} -result {0 33}
test verdict-short-log {a log that ends before the run does fails} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lock::verdict [lrange [lock::read_log [file join $cases lock_log_locked.log]] 0 35] $ref $clk 16
} -returnCodes error -match glob -result {*4 log lines in the last 8 REF cycles*not 8*}
test verdict-seconds {a log with times in s in place of ps finds no cycle in the window and fails} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    set c [lmap x [lock::read_log [file join $cases lock_log_locked.log]] {dict replace $x t [expr {[dict get $x t] * 1e-12}]}]
    lock::verdict $c $ref $clk 16
} -returnCodes error -match glob -result {*0 log lines in the last 8 REF cycles*}
test verdict-empty {an empty log fails} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lock::verdict {} $ref $clk 16
} -returnCodes error -match glob -result {*log is empty*}
test verdict-garbled {a cycle without a numeric phase error fails} -body {
    lassign [run_dt 16 [expo 4 20]] ref clk
    lock::verdict [logwith 36 abc ""] $ref $clk 16
} -returnCodes error -match glob -result {*log cycle 36 has no numeric phi*}
test verdict-short-run {a run of 24 cycles settled at 9 is locked; one settling at 18 is not (8 held cycles are missing)} -body {
    set c [lock::read_log [file join $cases lock_log_locked.log]]
    set r {}
    foreach S {9 18} {
        set dts [lrange [profile $S {n {expr {160e-12}}}] 0 24]
        lassign [run_dt 16 $dts] ref clk
        set d [lock::verdict $c $ref $clk 16]
        lappend r [dict get $d locked] [dict get $d settle_cycles] [dict get $d phi_max_ui]
    }
    set r
} -result {1 9 0.000831 0 25 0.000831}
test verdict-few {15 REF cycles are too few to decide} -body {
    lassign [run_dt 16 [lrepeat 16 125e-12]] ref clk
    lock::verdict [lock::read_log [file join $cases lock_log_locked.log]] $ref $clk 16
} -returnCodes error -match glob -result {*15 REF cycles, too few to decide (need 16)*}

cleanupTests
