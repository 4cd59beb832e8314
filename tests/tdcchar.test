# Tests of tcl/tdcchar.tcl: ring and Vernier figures from node times, transitions from Vernier
# leads, the model's constants, and a run that cannot start.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl tdcchar.tcl]
set tdir [file dirname [file normalize [info script]]]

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

# buffered tap crossings of a ring with alternating 18 and 30 ps steps (t_s 24), the first a fall
proc crossings {n {t1 40.0}} {
    set xs {}; set t $t1
    for {set k 0} {$k < $n} {incr k} {
        lappend xs [list $t [expr {$k % 2 ? "rise" : "fall"}]]
        set t [expr {$t + ($k % 2 ? 30.0 : 18.0)}]
    }
    return $xs
}
test bounds-known {boundaries: crossings less the strobe delay, in order whatever the input's order} -body {
    lmap b [tdcchar::bounds [lreverse [crossings 4]] 16.0] {format "%.1f %s" {*}$b}
} -result {{24.0 fall} {42.0 rise} {72.0 fall} {90.0 rise}}
test bounds-doubled {two crossings of one direction in a row fail} -body {
    tdcchar::bounds [lreplace [crossings 5] 2 2 {88.0 rise}] 16.0
} -returnCodes error -match glob -result {*both rise: one missed or doubled*}
test bounds-garbled {a crossing without a direction fails} -body {
    tdcchar::bounds [lreplace [crossings 5] 1 1 {58.0 up}] 16.0
} -returnCodes error -match glob -result {*is not {t_ps rise|fall}*}
test bounds-strobe {a strobe delay that is not a number fails} -body {
    tdcchar::bounds [crossings 5] nan
} -returnCodes error -match glob -result {*is not a number*}
test bounds-ts {stage delay over an even count of the unequal steps: 24 ps from 5 or 6 crossings} -body {
    list [format %.2f [tdcchar::bounds_ts [tdcchar::bounds [crossings 5] 0.0]]] \
        [format %.2f [tdcchar::bounds_ts [tdcchar::bounds [crossings 6] 0.0]]]
} -result {24.00 24.00}
test bounds-ts-factor {a ring twice as slow reads twice} -body {
    set xs [lmap x [crossings 7] {list [expr {2*[lindex $x 0]}] [lindex $x 1]}]
    format %.2f [tdcchar::bounds_ts [tdcchar::bounds $xs 0.0]]
} -result 48.00

set tb4 {{0.0 fall} {24.0 rise} {48.0 fall} {72.0 rise}}
test place-middle {mid-step inputs: each boundary moved by its direction's balance} -body {
    lmap p [tdcchar::place $tb4 24.0 {rise -0.42 fall -0.70} {1 2 3}] {format "%.2f %s %d" {*}$p}
} -result {{-1.44 step 1} {22.56 step 2} {46.56 step 3}}
test place-direction {rise and fall balances swapped move a quarter point} -body {
    set a [lindex [tdcchar::place $tb4 24.0 {rise -0.42 fall -0.70} {2} 0.25] 0 0]
    set b [lindex [tdcchar::place $tb4 24.0 {rise -0.70 fall -0.42} {2} 0.25] 0 0]
    list [format %.2f $a] [format %.2f $b]
} -result {18.24 14.88}
test place-scale {the balance scales with the stage delay} -body {
    format %.2f [lindex [tdcchar::place $tb4 48.0 {rise -0.25 fall -0.25} {2}] 0 0]
} -result 24.00
test place-short {a step past the run's last boundary fails} -body {
    tdcchar::place $tb4 24.0 {rise -0.42 fall -0.70} {2 4}
} -returnCodes error -match glob -result {*stopped before step 4 ended*}
test place-order {balances that reorder the boundaries fail} -body {
    tdcchar::place $tb4 24.0 {rise -1.5 fall 0.0} {2}
} -returnCodes error -match glob -result {*out of order*}
test place-step {a step that is not a whole number >= 1 fails} -body {
    tdcchar::place $tb4 24.0 {rise -0.42 fall -0.70} {0}
} -returnCodes error -match glob -result {*not a whole number*}

# a conversion's crossings at tt and the codes of conversions around them, from transistor runs
proc bounds_case {} {
    set fh [open [file join $::tdir cases tdcchar_bounds_tt.txt] r]
    set xs {}; set codes {}; set ds ""
    foreach line [split [read $fh] \n] {
        switch -- [lindex $line 0] {
            dstrobe { set ds [lindex $line 1] }
            cross { lappend xs [lrange $line 1 2] }
            code { lappend codes [lrange $line 1 2] }
        }
    }
    close $fh
    return [list [tdcchar::bounds $xs $ds] $codes]
}
# steps whose placed input lies outside the inputs coded below and above the step
proc outside {beta} {
    lassign [bounds_case] tb codes
    set out {}
    foreach p [tdcchar::place $tb [tdcchar::bounds_ts $tb] $beta {2 5 6 7 8 9 10 11 12 13 14 15}] {
        lassign $p t - C
        foreach c $codes {
            lassign $c x k
            if {($k < $C && $x >= $t) || ($k > $C && $x <= $t)} { lappend out $C; break }
        }
    }
    return $out
}
test place-transistors {tt: every placed input lies inside the codes the transistor TDC gave} -body {
    list [format %.2f [tdcchar::bounds_ts [lindex [bounds_case] 0]]] [outside $tdcchar::cbeta]
} -result {23.93 {}}
test place-transistors-nobalance {without the arbiters' balance, placed inputs leave their steps} -body {
    expr {[llength [outside {rise 0.0 fall 0.0}]] > 0}
} -result 1

# A probe run's full.dat and codes.dat: REF up at 300 ps and down at 800 ps, RRD up at 340 ps
# and its strobe node 16 ps later; buffered tap k crosses at 320 + n t_s (n = k, k + 5, ...;
# t_s 24 ps), falling first as at rest p1..p5 = 1 0 1 0 1; qr0 rises at 500 ps, qr1 at 560 ps and
# falls back at 760 ps; edges 10 ps long, one sample a ps.
proc probe_file {dir {garble 0}} {
    file mkdir $dir
    set ev [dict create v(ref) {300 800} v(rrd) 340 v(xdut.rrdb) 356]
    set start [dict create v(ref) 0 v(rrd) 0 v(xdut.rrdb) 0]
    foreach k {1 2 3 4 5} {
        set l {}
        for {set n $k} {320 + $n*24 < 800} {incr n 5} { lappend l [expr {320 + $n*24}] }
        dict set ev v(xdut.pt$k) $l
        dict set start v(xdut.pt$k) [expr {$k % 2}]
    }
    set cev [dict create]
    foreach o $tdcchar::outs { dict set cev v($o) {}; dict set start v($o) 0 }
    dict set cev v(qr0) 500; dict set cev v(qr1) {560 760}
    foreach {f e} [list full.dat $ev codes.dat $cev] {
        set names [dict keys $e]
        set fh [open [file join $dir $f] w]
        puts $fh "time [join $names]"
        for {set t 0} {$t <= 900} {incr t} {
            set row [list [format %.3e [expr {$t*1e-12}]]]
            foreach nm $names {
                set v [dict get $start $nm]
                foreach x [dict get $e $nm] { if {$t >= $x + 10} { set v [expr {1 - $v}] } elseif {$t > $x} { set v [expr {$v + (1 - 2*$v)*($t - $x)/10.0}] } }
                lappend row [format %.4f [expr {0.7*$v}]]
            }
            if {$garble && $f eq "full.dat" && $t == 500} { lset row 3 x0.2 }
            puts $fh [join $row]
        }
        close $fh
    }
    return $dir
}
proc with_corner {body} {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} {CORNER tt PROCESS tt VDD 0.7 TEMP 25 RSCALE 1 CSCALE 1 CW 1.5e-16 AVT1 0.015 MC_SAMPLES 10} { set ::env(SIGNOFF_$k) $v }
    set t0 $tdcchar::tref0
    try {
        tdcchar::setup
        set tdcchar::tref0 100e-12
        return [uplevel 1 $body]
    } finally {
        set tdcchar::tref0 $t0
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
}
test probe-known {probe figures: t_s 24, first boundary 24+20-16 ps, skew 0, settling to qr1's first change} -body {
    set d [probe_file [file join [temporaryDirectory] tdcchar-probe]]
    with_corner { set r [tdcchar::probe_read $d 40.0] }
    list [format %.2f [dict get $r t_s_ps]] [lmap b [lrange [dict get $r tb] 0 2] {format "%.1f %s" {*}$b}] \
        [llength [dict get $r tb]] [format %.1f [expr {[dict get $r skew]*1e12}]] [format %.1f [dict get $r settle_ps]]
} -cleanup {
    file delete -force $d
} -result {24.00 {{28.0 fall} {52.0 rise} {76.0 fall}} 19 0.0 220.0}
test probe-garbled {a probe's full.dat with a field that is not a number fails} -body {
    set d [probe_file [file join [temporaryDirectory] tdcchar-probe-bad] 1]
    with_corner { tdcchar::probe_read $d 40.0 }
} -cleanup {
    file delete -force $d
} -returnCodes error -match glob -result {*is not a number*}
test probe-missing {a probe folder without full.dat fails} -body {
    set d [file join [temporaryDirectory] tdcchar-probe-none]
    file mkdir $d
    with_corner { tdcchar::probe_read $d 40.0 }
} -cleanup {
    file delete -force $d
} -returnCodes error -match glob -result {*full.dat is missing*}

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

# A synthetic TDC for the mismatch figures: boundaries at 10 + 24 C ps, f rises to j at
# b_C + 5 j - m (m 8 ps), Vernier balance av; step `bad` has its transitions `eoff` ps late.
# A boundary B is flipped by tap (B mod 5) + 1, rising in even rotations, falling in odd ones;
# the coarse arbiters count a tap up to beta ps after the strobe (rise -9, fall -14).
proc mc_bnd {B} { return [expr {10.0 + 24.0*$B}] }
proc mc_conv {x {bad -1} {eoff 0.0} {av -9.5} {gain 0.0}} {
    set C [expr {int(floor(($x - 10.0)/24.0))}]
    set bits [lrepeat 17 0]
    set lv {}; set f 0
    foreach j {1 2 3 4 5 6 7 8} {
        set tj [expr {[mc_bnd $C] + 5.0*$j - 8.0 + ($C == $bad ? $eoff : 0.0)}]
        lappend lv [expr {$av + (1.0 + $gain*($j - 1)/7.0)*($x - $tj)}]
        if {$x > $tj} { lset bits [expr {17 - $j}] 1; incr f }
    }
    set lc [dict create]
    for {set B [expr {$C - 1}]} {$B <= $C + 3} {incr B} {
        set k [expr {($B % 5 + 5) % 5 + 1}]
        set dr [expr {(int(floor($B/5.0)) % 2) == 0 ? "rise" : "fall"}]
        set beta [expr {$dr eq "rise" ? -9.0 : -14.0}]
        dict set lc $k [list [expr {$x - [mc_bnd $B] + $beta}] $dr]
        set cnt [expr {$x > [mc_bnd $B]}]
        lset bits [expr {9 - $k}] [expr {$dr eq "rise" ? $cnt : !$cnt}]
    }
    set P [expr {$C / 5}]
    return [dict create tin $x bits $bits leadv $lv leadc $lc \
        dec [dict create P $P par [expr {$P % 2}] c [expr {$C % 5}] C $C f $f]]
}
proc mc_sweep {args} {
    set cs {}
    for {set C 0} {$C < 22} {incr C} { lappend cs [mc_conv [expr {[mc_bnd $C] + 24.0*(0.25 + 0.5*fmod(0.618*$C, 1.0))}] {*}$args] }
    return $cs
}
set mcpre [dict create kcf 4.8 off_first 0.0 delta_ps 5.0]
set mcbeta [dict create rise -9.0 fall -14.0]

test mcplan-steps {one input a step, inside its step, at fractions that differ} -body {
    set bnd {}
    foreach B {1 2 3 4 5 6} { lappend bnd [list [expr {[mc_bnd $B] + 9.0}] 1 rise] }
    set ins [tdcchar::mc_plan $bnd $mcbeta 160.0]
    set fr {}
    foreach i $ins {
        set x [lindex $i 0]; set C [expr {int(floor(($x - 10.0)/24.0))}]
        if {$C >= 1 && $C <= 5} { lappend fr [format %.2f [expr {($x - [mc_bnd $C])/24.0}]] }
    }
    list [llength $ins] [expr {[lindex [lsort -real $fr] 0] >= 0.25}] [expr {[lindex [lsort -real $fr] end] <= 0.75}] [llength [lsort -unique $fr]]
} -result {7 1 1 5}
test mcplan-beta {a balance 5 ps later moves every input of a full step 5 ps earlier} -body {
    set bnd [list [list 50.0 1 rise] [list 74.0 2 rise] [list 98.0 3 rise]]
    set a [tdcchar::mc_plan $bnd {rise -9.0 fall -14.0} 120.0]
    set b [tdcchar::mc_plan $bnd {rise -14.0 fall -14.0} 120.0]
    lmap x [lrange $a 1 2] y [lrange $b 1 2] {format %.1f [expr {[lindex $y 0] - [lindex $x 0]}]}
} -result {-5.0 -5.0}
test mcplan-short {a span with one step fails} -body {
    tdcchar::mc_plan {} $mcbeta 20.0
} -returnCodes error -match glob -result {*fewer than two*}

test stepends-known {a conversion's step ends from its taps' leads and the balance} -body {
    lmap e [tdcchar::step_ends [mc_conv 100.0] $mcbeta] {format %.2f $e}
} -result {82.00 106.00}
test stepends-direction {the fall balance is used for a falling tap: a swapped beta moves the ends} -body {
    list [lmap e [tdcchar::step_ends [mc_conv 150.0] $mcbeta] {format %.2f $e}] \
        [lmap e [tdcchar::step_ends [mc_conv 150.0] {rise -14.0 fall -9.0}] {format %.2f $e}]
} -result {{130.00 154.00} {135.00 159.00}}
test coarsebeta-clamp {a nominal balance outside what the conversions show is moved to their bracket} -body {
    set b [tdcchar::coarse_beta [mc_sweep] {rise 0.0 fall -30.0}]
    list [format %.2f [dict get $b rise]] [expr {[dict get $b fall] > -21.0 && [dict get $b fall] < -20.0}]
} -result {-3.00 1}

test mcfig-ideal {an ideal transfer: INL 0, fine step 5 ps, window margins m = 8 and 9 delta - m - t_s = 13} -body {
    set r [tdcchar::mc_figures $mcpre [mc_sweep] $mcbeta 520.0]
    # the Vernier balances are bracketed by the conversions to a few tenths of a ps
    list [expr {[dict get $r inl_lsb] < 0.05}] [format %.2f [dict get $r fine_step_ps]] \
        [expr {abs([dict get $r window_low_ps] - 8.0) < 0.3}] [expr {abs([dict get $r window_high_ps] - 13.0) < 0.3}] [dict get $r steps]
} -result {1 5.00 1 1 22}
test mcfig-step {one step 5 ps late reads about 1 LSB of INL, 10 ps late about 2; its low window 10 ps shorter} -body {
    set a [tdcchar::mc_figures $mcpre [mc_sweep 9 5.0] $mcbeta 520.0]
    set b [tdcchar::mc_figures $mcpre [mc_sweep 9 10.0] $mcbeta 520.0]
    list [expr {abs([dict get $a inl_lsb] - 1.0) < 0.1}] [expr {abs([dict get $b inl_lsb] - 2.0) < 0.2}] \
        [expr {abs([dict get $b window_low_ps] + 2.0) < 0.3}] [expr {abs([dict get $b window_high_ps] - 13.0) < 0.3}]
} -result {1 1 1 1}
test mcfig-first {a first-rotation constant 2 LSB off moves the first five steps: about 1 LSB of INL} -body {
    set r [tdcchar::mc_figures [dict replace $mcpre off_first 2.0] [mc_sweep] $mcbeta 520.0]
    expr {abs([dict get $r inl_lsb] - 1.0) < 0.2}
} -result 1
test mctrans-gain {stage leads 8% faster than the input at stage 8: two conversions of a step agree, not so by the one-for-one rule} -body {
    set cs [list [mc_conv 100.0 -1 0.0 -9.5 0.08] [mc_conv 90.0 -1 0.0 -9.5 0.08] [mc_conv 120.0 -1 0.0 -9.5 0.08] [mc_conv 140.0 -1 0.0 -9.5 0.08]]
    lassign [tdcchar::mc_transitions $cs [lrepeat 8 -9.5] {}] eqs spread
    lassign [tdcchar::transitions $cs -9.5 {}] eqs0 spread0
    set t8 [lmap e $eqs {expr {[dict get [lindex $e 2] C] == 3 && [lindex $e 1] == 8 ? [lindex $e 0] : [continue]}}]
    list [expr {$spread < 0.01}] [expr {$spread0 > 0.5}] [format %.2f $t8]
} -result {1 1 114.00}
test mctrans-own {an arbiter's own balance 1 ps higher puts its transitions 1 ps later} -body {
    set cs [list [mc_conv 100.0] [mc_conv 90.0]]
    lassign [tdcchar::mc_transitions $cs [lrepeat 8 -9.5] {}] a
    lassign [tdcchar::mc_transitions $cs [lreplace [lrepeat 8 -9.5] 3 3 -8.5] {}] b
    format %.2f [lindex [lmap x $a y $b {expr {[lindex $x 1] == 4 ? [lindex $y 0] - [lindex $x 0] : [continue]}}] 0]
} -result {1.00}
test mctrans-count {seven balances fail} -body {
    tdcchar::mc_transitions [list [mc_conv 100.0] [mc_conv 90.0]] [lrepeat 7 -9.5] {}
} -returnCodes error -match glob -result {*need 8 balances*}
test mcfig-gain {the figures of an ideal transfer hold with stage leads faster than the input} -body {
    set cs {}
    for {set C 0} {$C < 22} {incr C} { lappend cs [mc_conv [expr {[mc_bnd $C] + 24.0*(0.25 + 0.5*fmod(0.618*$C, 1.0))}] -1 0.0 -9.5 0.08] }
    set r [tdcchar::mc_figures $mcpre $cs $mcbeta 520.0]
    list [expr {[dict get $r inl_lsb] < 0.05}] [expr {abs([dict get $r window_low_ps] - 8.0) < 0.3}] [expr {abs([dict get $r window_high_ps] - 13.0) < 0.3}]
} -result {1 1 1}
test mcfig-nocal {a calibration without K_cf fails} -body {
    tdcchar::mc_figures [dict remove $mcpre kcf] [mc_sweep] $mcbeta 520.0
} -returnCodes error -match glob -result {*has no kcf*}

test convert-no-signoff {a conversion outside signoff fails (no corner)} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} $saved { unset ::env($k) }
} -body {
    tdcchar::setup
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}
test deck-mismatch {with a seed set, the deck's devices carry offsets; without, none} -setup {
    set saved [array get ::env SIGNOFF_*]
    set hdr [makeFile "* header" mc_hdr.sp]
    set net [makeFile "" mc_net.sp]
    set fh [open $net w]
    foreach f {tdc_ring sa_arbiter tdc_launch tdc_rot vernier_stage} {
        set in [open [file join [spice::root] spice $f.sp] r]; puts $fh [read $in]; close $in
    }
    puts $fh ".subckt BUFx2_ASAP7_75t_L VSS VDD A Y\nNM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=2\n.ends\n.subckt INVx1_ASAP7_75t_L VSS VDD A Y\nNM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=2\n.ends"
    close $fh
    foreach {k v} [list CORNER tt PROCESS tt VDD 0.7 TEMP 25 RSCALE 1 CSCALE 1 CW 1.5e-16 AVT1 0.015 MC_SAMPLES 10 HEADER $hdr NETLIST $net] { set ::env(SIGNOFF_$k) $v }
    tdcchar::setup
} -body {
    set tdcchar::mc {3 0.015}
    set a [tdcchar::deck t {{300e-12 100e-12 360e-12}} 1e-9 "v(ref)"]
    set tdcchar::mc {}
    set b [tdcchar::deck t {{300e-12 100e-12 360e-12}} 1e-9 "v(ref)"]
    list [expr {[regexp -all {delvtrand=} $a] > 700}] [regexp -all {delvtrand=} $b] [regexp -all -line {^xdut .* tdc__mc\d+$} $a]
} -cleanup {
    set tdcchar::mc {}
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
    removeFile mc_hdr.sp; removeFile mc_net.sp
} -result {1 0 1}

# a conversion's frame: REF rises at 2.5 ns and falls at 6.5, RRD rises at 3.5 (and at 0.5, before
# t0), the strobe at 4.5
set FR [dict create time {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9} v(ref) {0 0 0 1 1 1 1 0 0} v(rrd) {0 1 0 0 1 1 1 1 0} \
            v(xdut.rrdb) {0 0 0 0 0 1 1 1 1}]
test frame-known {REF rise, RRD rise, REF fall and strobe, each after t0} -body {
    tdcchar::forget
    lmap x [tdcchar::frame $FR 0.5 1e-9 t] {format %.2f [expr {$x * 1e9}]}
} -result {2.50 3.50 6.50 4.50}
test frame-nostrobe {a run with no strobe edge after RRD fails, naming its caller} -body {
    tdcchar::forget
    tdcchar::frame [dict replace $FR v(xdut.rrdb) {1 1 1 1 1 1 1 1 1}] 0.5 1e-9 who
} -returnCodes error -result {who: no strobe edge}
test frame-norrd {a run with no RRD edge fails} -body {
    tdcchar::forget
    tdcchar::frame [dict replace $FR v(rrd) {0 0 0 0 0 0 0 0 0}] 0.5 1e-9 who
} -returnCodes error -result {who: REF or RRD edges missing}

cleanupTests
