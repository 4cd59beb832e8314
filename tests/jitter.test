# Tests of tcl/jitter.tcl: the jitter budget's arithmetic
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl jitter.tcl]
source [file join $here .. tcl modelrun.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]
proc jt_near {x ref tol} {
    if {abs($x - $ref) <= $tol} { return ok }
    return "$x is not within $tol of $ref"
}
proc jt_rel {x ref tol} {
    if {abs($x - $ref) <= $tol * abs($ref)} { return ok }
    return "$x is not within [expr {$tol * 100}]% of $ref"
}
proc jt_slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# netlist
test flatten-ring {a three-stage ring: ports over a continuation, ring from the enabled stage's output} -body {
    set d [jitter::flatten [jt_slurp [file join $cases jitter_dco.sp]]]
    list [dict get $d ring] [dict get $d ports] [llength [dict get $d body]] [lindex [dict get $d body] 0]
} -result {{a b c} {vdd vss en vbp vbn ck} 5 {Xs1 vdd vss en  vbp vbn c a dco_stage}}
test flatten-project {the project's DCO: five ring nodes from n1} -body {
    dict get [jitter::flatten [jt_slurp [file join $here .. spice dco.sp]]] ring
} -result {n1 n2 n3 n4 n5}
test flatten-open {a ring that does not close fails} -body {
    jitter::flatten [jt_slurp [file join $cases jitter_dco_open.sp]]
} -returnCodes error -match glob -result {*do not close one ring*}
test flatten-none {a text without the subcircuit fails} -body {
    jitter::flatten "* nothing\n.subckt other a b\n.ends other\n"
} -returnCodes error -match glob -result {*no complete .subckt dco*}

# kicks
test lsq-line {least squares: a line through noisy-free points} -body {
    set A {}; set b {}
    foreach x {0 1 2 3 4} { lappend A [list 1.0 $x]; lappend b [expr {3.0 - 2.0 * $x}] }
    lmap v [jitter::lsq $A $b] {format %.9f $v}
} -result {3.000000000 -2.000000000}
test lsq-under {two unknowns from one row fail} -body {
    jitter::lsq {{1.0 2.0}} {1.0}
} -returnCodes error -match glob -result {*1 rows*}
# crossings of two classes, period 250 ps, a slow drift, kicks moving the phase by +1.2 and -0.7 ps
proc jt_kicked {kicks steps {drift 2e-15}} {
    set out {}
    for {set n 0} {$n < 40} {incr n} {
        foreach cl {a b} off {0.0 110e-12} {
            set u [expr {2.0 * $n / 39 - 1.0}]
            set t [expr {1e-9 + $off + $n * 250e-12 + $drift * $u * $u}]
            foreach k $kicks s $steps { if {$t >= $k} { set t [expr {$t + $s}] } }
            lappend out [list $t $cl]
        }
    }
    return $out
}
test kick-steps {steps of +1.2 and -0.7 ps and the period recovered from the crossings} -body {
    set k {3.03e-9 6.07e-9}
    set d [jitter::kick_steps [jt_kicked $k {1.2e-12 -0.7e-12}] $k 250e-12]
    list [jt_near [dict get $d T] 250e-12 1e-18] [jt_near [lindex [dict get $d steps] 0] 1.2e-12 1e-17] \
        [jt_near [lindex [dict get $d steps] 1] -0.7e-12 1e-17] [expr {[dict get $d rms] < 1e-17}]
} -result {ok ok ok 1}
test kick-steps-swapped {the same steps in the other order come out in the other order} -body {
    set k {3.03e-9 6.07e-9}
    set d [jitter::kick_steps [jt_kicked $k {-0.7e-12 1.2e-12}] $k 250e-12]
    lmap s [dict get $d steps] {format %.3f [expr {$s * 1e12}]}
} -result {-0.700 1.200}
test kick-order {kick times that do not rise fail} -body {
    jitter::kick_steps [jt_kicked {3e-9 6e-9} {0 0}] {6e-9 3e-9} 250e-12
} -returnCodes error -match glob -result {*not rising*}
test kick-garbled {a garbled crossing fails} -body {
    jitter::kick_steps [concat [jt_kicked {3e-9} {0}] {{x a}}] {3e-9} 250e-12
} -returnCodes error -match glob -result {*not a number*}
test phases {phases within the cycle of the latest rising crossing} -body {
    lmap x [jitter::phases {1.05e-9 1.2e-9 1.3e-9} {1.0e-9 1.25e-9} 250e-12] {format %.3f $x}
} -result {0.200 0.800 0.200}
test phases-early {a time before the first rise fails} -body {
    jitter::phases {0.9e-9} {1.0e-9} 250e-12
} -returnCodes error -match glob -result {*before the first*}

# impulse sensitivity
proc jt_grid {n fn} { set xs {}; set v {}; for {set i 0} {$i < $n} {incr i} { set x [expr {double($i) / $n}]; lappend xs $x; lappend v [apply $fn $x] }; list $xs $v }
test isf-sine {Gamma = sin(2 pi x): rms 1/sqrt 2, mean 0} -body {
    lassign [jt_grid 8 {x {expr {sin(2 * acos(-1) * $x)}}}] xs g
    set d [jitter::isf $xs $g]
    list [jt_near [dict get $d rms] [expr {sqrt(0.5)}] 1e-12] [jt_near [dict get $d dc] 0.0 1e-12]
} -result {ok ok}
test isf-offset {Gamma = 1 + cos(2 pi x), samples in any order: rms sqrt 1.5, mean 1} -body {
    lassign [jt_grid 10 {x {expr {1 + cos(2 * acos(-1) * $x)}}}] xs g
    set d [jitter::isf [lreverse $xs] [lreverse $g]]
    list [jt_near [dict get $d rms] [expr {sqrt(1.5)}] 1e-12] [jt_near [dict get $d dc] 1.0 1e-12]
} -result {ok ok}
test isf-uneven {uneven phases: the trapezoid across the wrap (a ramp 0..1 sampled at 0, 0.25, 0.75)} -body {
    format %.6f [jitter::cyc_mean {0.75 0.0 0.25} {0.75 0.0 0.25}]
} -result 0.375000
test isf-range {a phase outside 0..1 fails} -body {
    jitter::cyc_mean {0.2 1.2} {1 1}
} -returnCodes error -match glob -result {*not within 0..1*}
test dco-white {white noise N on one node, h constant: aw = h^2 N/(2 pi)^2; h = sin: half} -body {
    set s1 [lmap x {0.0 0.25 0.5 0.75} {dict create x $x h 2e13 white 1e-22 flicker {}}]
    set s2 [lmap x {0.0 0.25 0.5 0.75} {dict create x $x h [expr {2e13 * sin(2 * $::pi * $x)}] white 1e-22 flicker {}}]
    set ref [expr {4e26 * 1e-22 / (4 * $::pi ** 2)}]
    list [jt_rel [lindex [jitter::dco_coeffs [list $s1]] 0] $ref 1e-12] \
         [jt_rel [lindex [jitter::dco_coeffs [list $s2]] 0] [expr {$ref / 2}] 1e-12] \
         [jt_rel [lindex [jitter::dco_coeffs [list $s1 $s1]] 0] [expr {2 * $ref}] 1e-12]
} -result {ok ok ok}
test dco-flicker {flicker through each device's own mean: h = +-h0 in two halves cancels a device on all cycle, not two devices on a half each} -body {
    set one {}; set two {}
    foreach x {0.0 0.25 0.5 0.75} {
        set h [expr {$x < 0.5 ? 1e13 : -1e13}]
        lappend one [dict create x $x h $h white 0 flicker {d 1e-16}]
        lappend two [dict create x $x h $h white 0 flicker [expr {$x < 0.5 ? {p 1e-16 n 0} : {p 0 n 1e-16}}]]
    }
    set c2 [jitter::dco_coeffs [list $two]]
    # trapezoid over 0, 0.25, 0.5, 0.75 closed across the wrap: each device's mean is 0.5 h0 sqrt(K)
    list [format %.3g [lindex [jitter::dco_coeffs [list $one]] 1]] \
         [jt_rel [lindex $c2 1] [expr {2 * (0.5 * 1e13 * 1e-8) ** 2 / (4 * $::pi ** 2)}] 1e-12] \
         [jt_rel [dict get [lindex $c2 2] p] [dict get [lindex $c2 2] n] 1e-12]
} -result {0 ok ok}
test dco-garbled {a sample without its noise fails} -body {
    jitter::dco_coeffs [list [list [dict create x 0 h 1e13 flicker {}]]]
} -returnCodes error -match glob -result {*without white*}

# loop
test tf-quarter {fref/4, alpha 0.5, rho 0, built plant -1/2: |H|^2 1/9, |1/(1+G)|^2 16/9, code 4/9, first-order shaping x2} -body {
    list [jt_near [jitter::tf2 ref 62.5e6 0.5 0] [expr {1 / 9.0}] 1e-12] \
         [jt_near [jitter::tf2 dco 62.5e6 0.5 0] [expr {16 / 9.0}] 1e-12] \
         [jt_near [jitter::tf2 code 62.5e6 0.5 0] [expr {4 / 9.0}] 1e-12] \
         [jt_near [jitter::tf2 code 62.5e6 0.5 0 0 1.0 250e6 1] [expr {8 / 9.0}] 1e-12]
} -result {ok ok ok ok}
test tf-built {the logic's gains: |H| equals modelrun::built's loop at 1, 5 and 20 MHz, a latency moves it} -body {
    set A [expr {368 / 4096.0}]; set R [expr {9 / 4096.0}]
    lassign [modelrun::built 1 1 $A $R 0] num ch
    set out {}
    foreach f {1e6 5e6 20e6} {
        set w [expr {2 * $::pi * $f / 250e6}]
        set h2 [expr {[loopgain::cabs [loopgain::peval $num $w]] ** 2 / [loopgain::cabs [loopgain::peval $ch $w]] ** 2}]
        lappend out [jt_rel [jitter::tf2 ref $f $A $R 0] $h2 1e-9]
    }
    lappend out [expr {abs([jitter::tf2 ref 5e6 $A $R 1] - [jitter::tf2 ref 5e6 $A $R 0]) > 0.05}]
} -result {ok ok ok 1}
test tf-range {a frequency at fref/2 and an unknown kind fail} -body {
    list [catch {jitter::tf2 ref 125e6 0.1 0.01} m1] [catch {jitter::tf2 out 1e6 0.1 0.01} m2] $m2
} -result {1 1 {jitter::tf2: kind 'out' is not dco, ref or code}}

# integration
test integrate-white {a white -120 dBc/Hz from 100 kHz to 100 MHz: 2e-12 x 99.9 MHz rad^2, 0.5624 ps at 4 GHz} -body {
    set fs {1e5 1e6 1e7 1e8}; set S [lrepeat 4 2e-12]
    set v [jitter::integrate $fs $S 1e5 1e8]
    list [jt_rel $v [expr {2e-12 * (1e8 - 1e5)}] 1e-12] [format %.4f [jitter::rms_ps $v 4e9]]
} -result {ok 0.5624}
test integrate-laws {1/f^2 and 1/f between grid points: exact} -body {
    set fs {1e4 3e5 2e6 1e9}
    list [jt_rel [jitter::integrate $fs [lmap f $fs {expr {1.0 / $f ** 2}}] 1e5 1e8] [expr {1e-5 - 1e-8}] 1e-9] \
         [jt_rel [jitter::integrate $fs [lmap f $fs {expr {1.0 / $f}}] 1e5 1e8] [expr {log(1000.0)}] 1e-9]
} -result {ok ok}
test integrate-zero {a segment with a zero end: linear, 0..2 over 1e5..1e6 gives 0.9e6} -body {
    jt_rel [jitter::integrate {1e5 1e6} {0.0 2.0} 1e5 1e6] 0.9e6 1e-12
} -result ok
test integrate-outside {a band beyond the grid and a garbled value fail} -body {
    list [catch {jitter::integrate {1e5 1e7} {1 1} 1e5 1e8}] [catch {jitter::integrate {1e5 1e8} {1 x} 1e5 1e8}]
} -result {1 1}
test rms-ps {1 ps at 4 GHz is (2 pi 4e9 1e-12)^2 rad^2} -body {
    format %.9f [jitter::rms_ps [expr {(2 * $pi * 4e9 * 1e-12) ** 2}]]
} -result 1.000000000
test loglog {log-log interpolation of a 1/f^2 law, ends held} -body {
    list [jt_rel [jitter::loglog {1e4 1e6} {1e-8 1e-12} 1e5] 1e-10 1e-12] [jitter::loglog {1e4 1e6} {1e-8 1e-12} 1e3] \
         [catch {jitter::loglog {1e4 1e6} {1e-8 0} 1e5}]
} -result {ok 1e-8 1}

# worst part
test largest-orders {the largest part in both orders} -body {
    list [jitter::largest {tdc 0.6 dco_white 2.5}] [jitter::largest {dco_white 2.5 tdc 0.6}] \
         [jitter::largest {dco_white 0.6 tdc 2.5}]
} -result {{dco_white 2.5} {dco_white 2.5} {tdc 2.5}}
test largest-empty {no parts fail} -body { jitter::largest {} } -returnCodes error -match glob -result {*no parts*}

# budget
proc jt_pbase {} {
    dict create aw 0.0 af 0.0 bias_f {1e4 1e9} bias_s {1e-30 1e-30} f0 4e9 tdc_ps 0.0 trk_hz 0.0 \
        alpha [expr {368 / 4096.0}] rho [expr {9 / 4096.0}] lat 0 g 1.0 fref 250e6 ntf 0
}
test budget-open {DCO white 1e2/f^2 with a loop of almost no gain: aw (1/f1 - 1/f2) rad^2} -body {
    set p [dict merge [jt_pbase] {aw 100.0 alpha 1e-7 rho 0.0}]
    set b [jitter::budget $p]
    jt_rel [dict get $b parts dco_white] [jitter::rms_ps [expr {100.0 * (1e-5 - 1e-8)}]] 2e-3
} -result ok
test budget-scale {the TDC part is linear in its step, the tracking part in its step; f0 2 GHz keeps the time jitter} -body {
    set b1 [jitter::budget [dict merge [jt_pbase] {tdc_ps 7.5 trk_hz 7e5}]]
    set b2 [jitter::budget [dict merge [jt_pbase] {tdc_ps 15.0 trk_hz 14e5}]]
    set w1 [jitter::budget [dict merge [jt_pbase] {aw 10.0}]]
    set w2 [jitter::budget [dict merge [jt_pbase] {aw 10.0 f0 2e9}]]
    list [jt_rel [dict get $b2 parts tdc] [expr {2 * [dict get $b1 parts tdc]}] 1e-9] \
         [jt_rel [dict get $b2 parts trk] [expr {2 * [dict get $b1 parts trk]}] 1e-9] \
         [jt_rel [dict get $w2 parts dco_white] [expr {2 * [dict get $w1 parts dco_white]}] 1e-9] \
         [jt_rel [dict get $b1 total_ps] [expr {hypot([dict get $b1 parts tdc], [dict get $b1 parts trk])}] 1e-6]
} -result {ok ok ok ok}
test budget-tdc {7.46 ps TDC step through the built loop: about 0.5 ps (the plan's <= 0.6)} -body {
    set v [dict get [jitter::budget [dict merge [jt_pbase] {tdc_ps 7.46}]] parts tdc]
    expr {$v > 0.4 && $v < 0.65}
} -result 1
test budget-missing {a budget without the TDC step or with a negative one fails} -body {
    list [catch {jitter::budget [dict remove [jt_pbase] tdc_ps]} m1] $m1 \
         [catch {jitter::budget [dict merge [jt_pbase] {tdc_ps -1}]}]
} -result {1 {jitter::budget: no tdc_ps} 1}

# noise files
test noise-read {white at 1 GHz less the flicker parts, each device's K from its 1/f part at 1 MHz} -body {
    set d [jitter::read_noise [file join $cases jitter_noise.dat] 1e9]
    list [jt_rel [dict get $d white] 2.4896e-23 1e-6] [jt_rel [dict get $d flicker n.x1.na] 1e-16 1e-9] \
         [jt_rel [dict get $d flicker n.x1.nb] 4e-18 1e-9] [dict size [dict get $d flicker]]
} -result {ok ok ok 2}
test noise-garbled {a garbled field fails} -body {
    jitter::read_noise [file join $cases jitter_noise_garbled.dat] 1e9
} -returnCodes error -match glob -result {*is not a number*}
test noise-short {a file of one frequency fails} -body {
    jitter::read_noise [file join $cases jitter_noise_short.dat] 1e9
} -returnCodes error -match glob -result {*fewer than two*}
test noise-missing {a missing file fails} -body {
    jitter::read_noise [file join $cases jitter_none.dat] 1e9
} -returnCodes error -match glob -result {*is missing*}

# noise decks for the workers
test parts-split {forty kicks on three workers: 14, 13, 13, in order, every kick once} -body {
    set l {}; for {set i 0} {$i < 40} {incr i} { lappend l k$i }
    set p [jitter::parts $l 3]
    list [lmap x $p {llength $x}] [expr {[concat {*}$p] eq $l}] [lindex $p 1 0]
} -result {{14 13 13} 1 k14}
test parts-short {a list shorter than the workers: one part an element} -body {
    jitter::parts {a b} 3
} -result {a b}
test parts-bad {no items, or no part, fails} -body {
    list [catch {jitter::parts {} 3} m1] $m1 [catch {jitter::parts {a b} 0} m2] $m2 [catch {jitter::parts {a} x} m3]
} -result {1 {jitter::parts: no items} 1 {jitter::parts: '0' parts} 1}

# the bench's workers (no ngspice: each fails before a run)
proc jt_bench {} {
    source [file join $::here .. bench jitter.tcl]
}
test parallel-fail {a worker that fails is the error, with its message} -setup jt_bench -body {
    jbench::parallel [list [list a bogus [makeDirectory jt_par1]]]
} -returnCodes error -match glob -result {*a: jitter: 'bogus' is not a job*}
test parallel-missing {a points job without its points file fails} -setup jt_bench -body {
    jbench::parallel [list [list a points [makeDirectory jt_par2]]]
} -returnCodes error -match glob -result {*points.txt is missing*}

# code search of the bench, its decks answered by a period model (no ngspice)
# (the bands as the period model; an acquisition or tracking step adds period as the band's
# period squared, as on the transistors)
namespace eval jt_codes {
    variable m [dict create t0_s 160e-12 wband_s {313.6e-12 156.8e-12 78.4e-12 39.2e-12 19.6e-12 9.8e-12} \
                    wacq_s 0.9e-12 wtrk_s 0.06e-12]
    variable short 0
}
proc jt_codes::period {b a t} {
    variable m
    set pb [dcochar::period $m $b 31 32]
    set s [expr {($pb / [dcochar::period $m 63 31 32]) ** 2}]
    expr {$pb + $s * ([dict get $m wacq_s] * (31 - $a) + [dict get $m wtrk_s] * (32 - $t))}
}
proc jt_codes_setup {} {
    source [file join $::here .. bench jitter.tcl]
    proc jbench::parallel {jobs} {
        set out [dict create]
        foreach j $jobs {
            lassign $j name kind dir
            if {$kind ne "points"} { dict set out $name "$kind result"; continue }
            set fh [open [file join $dir points.txt] r]; lassign [read $fh] pts opts; close $fh
            set r [lmap p $pts { dict create f [expr {1.0 / [jt_codes::period {*}$p]}] }]
            if {$jt_codes::short && [string match near* $name]} { set r [lrange $r 1 end] }
            dict set out $name $r
        }
        return $out
    }
}
test codes-known {codes of a known period model: 4 GHz within half a tracking step, K_DCO its step} -setup {
    jt_codes_setup
} -body {
    set d [jbench::codes [makeDirectory jt_codes] {{vernier vernier x}}]
    set code [list [dict get $d band4] [dict get $d acq4] [dict get $d trk4]]
    set f [expr {1.0 / [jt_codes::period {*}$code]}]
    # K_DCO at the code from the model: one tracking unit up
    set k [expr {1.0 / [jt_codes::period {*}[lreplace $code 2 2 [expr {[lindex $code 2] + 1}]]] - $f}]
    list [expr {abs($f - 4e9) <= 0.5 * $k}] [jt_rel [dict get $d kdco_hz] $k 0.02] \
        [jt_rel [dict get $d f_preset_hz] $f 1e-4] [dict get $d vernier] [llength [dict get $d f_hz]]
} -result {1 ok ok {vernier result} 15}
test codes-short {a deck that answers fewer points than it holds fails} -setup {
    jt_codes_setup
    set jt_codes::short 1
} -body {
    jbench::codes [makeDirectory jt_codes2]
} -cleanup {
    set jt_codes::short 0
} -returnCodes error -match glob -result {*deck near0 gave 1 points for 2*}

cleanupTests
