# Tests of tcl/tdcchar.tcl: ring and Vernier figures from node times, transitions from Vernier
# leads, the model's constants, and a run that cannot start.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl tdcchar.tcl]

# toggles of a ring with a 20 ps stage from 10 ps, toggles 7..11 `late` ps late
proc toggles {ts late {n 40}} {
    set tg {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend tg [expr {(10.0 + $k*$ts + ($k >= 7 && $k <= 11 ? $late : 0.0))*1e-12}]
    }
    return $tg
}
test ring-known {t_s and the first rotation's lateness of a known ring} -body {
    set r [tdcchar::ring [toggles 20.0 1.0]]
    list [format %.2f [dict get $r t_s_ps]] [format %.2f [dict get $r first_ps]] [format %.1f [dict get $r t0_ps]]
} -result {20.00 1.00 10.0}
test ring-factor {a stage twice as long reads twice} -body {
    format %.2f [dict get [tdcchar::ring [toggles 40.0 0.0]] t_s_ps]
} -result 40.00
test ring-early {early first toggles give a negative lateness} -body {
    format %.2f [dict get [tdcchar::ring [toggles 20.0 -2.0]] first_ps]
} -result -2.00
test ring-short {too few toggles fail} -body {
    tdcchar::ring [toggles 20.0 0.0 12]
} -returnCodes error -match glob -result {*fewer than 20*}

proc ramp {t0 step} { set l {}; for {set i 0} {$i < 8} {incr i} { lappend l [expr {($t0 + $i*$step)*1e-12}] }; return $l }
test vstep-known {slow 15 ps a stage, fast 10: delta 5 ps} -body {
    format %.3f [tdcchar::vstep [ramp 100 15] [ramp 120 10]]
} -result 5.000
test vstep-swapped {slow and fast swapped: not positive, fails} -body {
    tdcchar::vstep [ramp 120 10] [ramp 100 15]
} -returnCodes error -match glob -result {*not positive*}
test vstep-short {seven edges fail} -body {
    tdcchar::vstep [lrange [ramp 100 15] 0 6] [ramp 120 10]
} -returnCodes error -match glob -result {*need 8*}

set dec7 [dict create P 1 par 1 c 2 C 7 f 4]
set conv [dict create tin 100.0 dec $dec7 leadv {20 15 10 5 0 -5 -10 -15}]
test trans-known {transitions at tin - (lead - balance), levels 1..8} -body {
    lassign [tdcchar::transitions [list $conv] 2.5 {}] eqs spread
    list [lmap e $eqs {format %.1f [lindex $e 0]}] [lmap e $eqs {lindex $e 1}] $spread
} -result {{82.5 87.5 92.5 97.5 102.5 107.5 112.5 117.5} {1 2 3 4 5 6 7 8} 0.0}
test trans-boundary {a coarse boundary at 95 ps keeps only the transitions on the input's side} -body {
    lassign [tdcchar::transitions [list $conv] 2.5 {95.0}] eqs
    lmap e $eqs {format %.1f [lindex $e 0]}
} -result {97.5 102.5 107.5 112.5 117.5}
test trans-average {the same transition from two conversions is averaged, their spread reported} -body {
    set c2 [dict create tin 101.0 dec $dec7 leadv {20 15 10 5 0 -5 -10 -15}]
    lassign [tdcchar::transitions [list $conv $c2] 2.5 {}] eqs spread
    list [format %.1f [lindex $eqs 0 0]] [format %.1f $spread]
} -result {83.0 1.0}

test model-known {T_START 30 ps and m 8 ps of a known transfer (t_s 20, delta 5)} -body {
    set bl {}; set eqs {}
    foreach C {5 6 7 8} {
        lappend bl [list [expr {30.0 + $C*20}] $C]
        foreach j {2 3 4} {
            lappend eqs [list [expr {30.0 + $C*20 + $j*5 - 8}] $j [dict create P 1 C $C c [expr {$C-5}] par 1]]
        }
    }
    lassign [tdcchar::model_consts $eqs $bl 20.0 5.0] t0 m
    list [format %.2f $t0] [format %.2f $m]
} -result {30.00 8.00}
test model-first-only {no transition after the first rotation fails} -body {
    tdcchar::model_consts [list [list 40.0 2 [dict create P 0 C 1]]] {{20.0 1}} 20.0 5.0
} -returnCodes error -match glob -result {*after the first rotation*}

test measure-no-signoff {a run outside signoff fails (no corner)} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} $saved { unset ::env($k) }
} -body {
    tdcchar::measure [file join [temporaryDirectory] tdcchar-none]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

test missing-one {every (c, parity) after the first rotation reached but (1,1)} -body {
    set eqs {}
    foreach C {5 7 8 9 10 11 12 13 14 15 17} {
        set P [expr {$C / 5}]
        lappend eqs [list 0.0 1 [dict create C $C P $P c [expr {$C % 5}] par [expr {$P % 2}]]]
    }
    tdcchar::missing $eqs
} -result {1,1}
test missing-first {transitions of the first rotation reach no key} -body {
    set eqs [list [list 0.0 1 [dict create C 1 P 0 c 1 par 0]]]
    llength [tdcchar::missing $eqs]
} -result 10

cleanupTests
