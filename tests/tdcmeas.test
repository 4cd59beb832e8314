# Tests of tcl/tdcmeas.tcl: Gray decode, parity correction, bubble-tolerant counts, calibration,
# transfer figures, and the conversions reader.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl tdcmeas.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

test gray-known {Gray codes of 4, 5 and 15} -body {
    list [tdcmeas::gray2bin {0 1 1 0}] [tdcmeas::gray2bin {0 1 1 1}] [tdcmeas::gray2bin {1 0 0 0}]
} -result {4 5 15}
test gray-swapped {a swapped bit order changes the value} -body {
    expr {[tdcmeas::gray2bin {0 0 1 1}] != [tdcmeas::gray2bin {1 1 0 0}]}
} -result 1
test gray-garbled {a bit that is not 0 or 1 fails} -body {
    tdcmeas::gray2bin {0 2 1 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

# P = 4 (Gray 0110); taps 1..3 toggled once more: qm5..qm1 = 1 0 0 1 0 -> c = 3, C = 23
test decode-known {a conversion of known coarse and fine count} -body {
    set d [tdcmeas::decode {0 1 1 0} {1 0 0 1 0} {0 0 0 1 1 1 1 1}]
    list [dict get $d P] [dict get $d c] [dict get $d C] [dict get $d f]
} -result {4 3 23 5}
test decode-parity {counter one count late: qm5 says odd, P := P + 1, c = 0} -body {
    set d [tdcmeas::decode {0 1 1 0} {0 1 0 1 0} {0 0 0 0 0 0 1 1}]
    list [dict get $d P] [dict get $d c] [dict get $d C]
} -result {5 0 25}
test decode-parity-sign {the parity is NOT qm5: with qm5 = 1 an even count stays} -body {
    dict get [tdcmeas::decode {0 1 1 0} {1 0 1 0 1} {0 0 0 0 0 0 1 1}] C
} -result 20
test decode-gray-swap {a swapped Gray bit changes the coarse code} -body {
    set a [dict get [tdcmeas::decode {0 1 1 0} {1 0 0 1 0} {0 0 0 0 0 0 1 1}] C]
    set b [dict get [tdcmeas::decode {0 1 0 1} {1 0 0 1 0} {0 0 0 0 0 0 1 1}] C]
    expr {$a != $b}
} -result 1
test decode-bubble {a bubble counts as a one (thermometer count, not a priority encoder)} -body {
    # P = 0, s1..s4 = 1 0 1 0 (a bubble): c = 2; qr with a bubble: f = 6
    set d [tdcmeas::decode {0 0 0 0} {1 0 0 0 0} {0 1 0 1 1 1 1 1}]
    list [dict get $d c] [dict get $d f]
} -result {2 6}
test decode-short {a missing bit fails} -body {
    tdcmeas::decode {0 1 1} {1 1 0 1 0} {0 0 0 0 0 0 1 1}
} -returnCodes error -match glob -result {*m has 3 bits, not 4*}

# Synthetic transfers: D = floor(t/step), t every 1 ps from 0 to 200 ps.
proc staircase {step {moves {}}} {
    set pts {}
    for {set t 0} {$t <= 200} {incr t} {
        set D [expr {int(floor($t / double($step)))}]
        foreach {lo hi val} $moves { if {$t >= $lo && $t < $hi} { set D $val } }
        lappend pts [list $t $D 0]
    }
    return $pts
}
test transfer-step {fine step of a 5 ps staircase, and of a 10 ps one (a factor of 2)} -body {
    list [format %.2f [dict get [tdcmeas::transfer [staircase 5]] fine_step_ps]] \
         [format %.2f [dict get [tdcmeas::transfer [staircase 10]] fine_step_ps]]
} -result {5.00 10.00}
test transfer-inl-ideal {an ideal staircase has INL near zero} -body {
    expr {[dict get [tdcmeas::transfer [staircase 5]] inl_lsb] < 0.15}
} -result 1
test transfer-inl-known {transition 20 moved 8 ps (1.6 LSB) late gives INL 1.6} -body {
    format %.1f [dict get [tdcmeas::transfer [staircase 5 {100 108 19}]] inl_lsb]
} -result 1.6
test transfer-inl-worst-order {the larger of two deviations is taken, in either order} -body {
    # one transition 10 ps (2 LSB) late, another 4 ps (0.8 LSB) late, in both orders
    set a [dict get [tdcmeas::transfer [staircase 5 {50 54 9 150 160 29}]] inl_lsb]
    set b [dict get [tdcmeas::transfer [staircase 5 {50 60 9 150 154 29}]] inl_lsb]
    list [expr {abs($a - 2.0) < 0.15}] [expr {abs($b - 2.0) < 0.15}]
} -result {1 1}
test transfer-range-dip {a code that falls more than a step ends the range} -body {
    dict get [tdcmeas::transfer [staircase 5 {125 128 22}]] range_ps
} -result 124
test transfer-range-flicker {a fall of one step (a transition seen twice) does not} -body {
    dict get [tdcmeas::transfer [staircase 5 {125 128 24}]] range_ps
} -result 200
test transfer-range-seam {a fall of less than a step (a seam's quantisation) does not} -body {
    set pts [lmap p [staircase 5] {lassign $p t D s; list $t [expr {$t >= 125 && $t < 128 ? 24.4 : $D}] 0}]
    dict get [tdcmeas::transfer $pts] range_ps
} -result 200
test transfer-range-saturated {a saturated code ends the range} -body {
    set pts [lmap p [staircase 5] {lassign $p t D s; list $t $D [expr {$t >= 150}]}]
    dict get [tdcmeas::transfer $pts] range_ps
} -result 149
test transfer-garbled {a code that is not a number fails} -body {
    tdcmeas::transfer {{0 0 0} {1 x 0} {2 1 0}}
} -returnCodes error -match glob -result {*not a number*}

# The ideal TDC of tests/cases/tdc_gen.tcl: t_s 22 ps, delta 5 ps.
proc ideal_points {{swap 0}} {
    set pts {}
    foreach cv [tdcmeas::read_conversions [file join $::cases tdc_ideal.txt]] {
        lassign $cv t m qm qr
        if {$swap eq "gray"} { set m [list [lindex $m 0] [lindex $m 1] [lindex $m 3] [lindex $m 2]] }
        if {$swap eq "parity"} { lset qm 0 [expr {1 - [lindex $qm 0]}] }
        lappend pts [list $t [tdcmeas::decode $m $qm $qr]]
    }
    return $pts
}
proc ideal_figures {pts} {
    if {[catch {tdcmeas::calibrate $pts} cal]} { return [list {} {range_ps -1 inl_lsb 99}] }
    set tp [lmap p $pts {
        lassign $p t dec
        set f [dict get $dec f]
        list $t [tdcmeas::fine $dec $cal] [expr {$f <= 0 || $f >= 8}]
    }]
    return [list $cal [tdcmeas::transfer $tp]]
}
test ideal-calibration {K_cf = t_s/delta = 4.4 and delta 5 ps are found} -body {
    lassign [ideal_figures [ideal_points]] cal tr
    list [expr {abs([dict get $cal kcf] - 4.4) < 0.1}] [expr {abs([dict get $cal delta_ps] - 5.0) < 0.1}] \
         [format %.1f [dict get $tr fine_step_ps]] [dict get $tr range_ps] \
         [expr {[dict get $tr inl_lsb] < 0.6}]
} -result {1 1 5.0 550.00 1}
test ideal-gray-swap {swapped Gray bits spoil the transfer} -body {
    lassign [ideal_figures [ideal_points gray]] cal tr
    expr {[dict get $tr range_ps] < 550 || [dict get $tr inl_lsb] > 2}
} -result 1
test ideal-parity-sign {a parity of the wrong sign spoils the transfer} -body {
    lassign [ideal_figures [ideal_points parity]] cal tr
    expr {[dict get $tr range_ps] < 550 || [dict get $tr inl_lsb] > 2}
} -result 1
test read-garbled {a conversions line with a bit that is not 0 or 1 fails} -body {
    tdcmeas::read_conversions [file join $cases tdc_garbled.txt]
} -returnCodes error -match glob -result {*not 0 or 1*}
test read-short {a conversions line with a missing bit fails} -body {
    tdcmeas::read_conversions [file join $cases tdc_short.txt]
} -returnCodes error -match glob -result {*17 fields, not 18*}
test read-missing {a missing conversions file fails} -body {
    tdcmeas::read_conversions [file join $cases no_such_tdc.txt]
} -returnCodes error -match glob -result {*is missing*}
test calibrate-short {a span too short to meet a (c, parity) twice fails} -body {
    tdcmeas::calibrate [lrange [ideal_points] 0 60]
} -returnCodes error -match glob -result {*span is too short for K_cf*}
test calibrate-uncovered {a (c, parity) never met after the first rotation fails} -body {
    set pts [lmap p [ideal_points] {
        set d [lindex $p 1]
        expr {[dict get $d c] == 2 && [dict get $d par] == 1 ? [continue] : $p}
    }]
    tdcmeas::calibrate $pts
} -returnCodes error -match glob -result {*after the first rotation at (c,parity) = (2,1)*}
test balance-known {a clean bracket: largest lead decided 0, smallest decided 1} -body {
    set b [tdcmeas::balance {{-1 0} {0.4 1} {-0.5 0} {1 1}}]
    list [dict get $b lo] [dict get $b hi] [format %.2f [dict get $b mid]] [format %.2f [dict get $b half]] [dict get $b nviol]
} -result {-0.5 0.4 -0.05 0.45 0}
test balance-order {the same pairs in reverse order give the same balance} -body {
    format %.2f [dict get [tdcmeas::balance {{1 1} {-0.5 0} {0.4 1} {-1 0}}] mid]
} -result -0.05
test balance-overlap {one pair on the wrong side: counted, threshold between the groups} -body {
    set b [tdcmeas::balance {{-3 0} {-2 0} {2.5 0} {1 1} {2 1} {3 1}}]
    list [dict get $b nviol] [expr {[dict get $b mid] > -2 && [dict get $b mid] < 1}] [format %.2f [dict get $b half]]
} -result {1 1 -0.75}
test balance-one-sided {all decided 1: no balance, only the bound} -body {
    set b [tdcmeas::balance {{0.5 1} {1.5 1}}]
    list [dict get $b lo] [dict get $b hi] [dict get $b mid]
} -result {{} 0.5 {}}
test balance-garbled {a decision that is not 0 or 1 fails} -body {
    tdcmeas::balance {{0.5 1} {1.5 x}}
} -returnCodes error -match glob -result {*not 0 or 1*}

test line-known {transitions on level = 2 + t/5: fine step 5 ps, INL 0; one 1.2 LSB off reads about 1.2} -body {
    set tr {}
    for {set t 0} {$t <= 100} {incr t 5} { lappend tr [list $t [expr {2 + $t/5.0}]] }
    set a [tdcmeas::line_figures $tr]
    lset tr 10 1 [expr {[lindex $tr 10 1] + 1.2}]
    set b [tdcmeas::line_figures $tr]
    list [format %.2f [dict get $a fine_step_ps]] [format %.2f [dict get $a inl_lsb]] [expr {abs([dict get $b inl_lsb] - 1.2) < 0.1}]
} -result {5.00 0.00 1}
test line-factor {a 10 ps step reads 10} -body {
    set tr {}
    for {set t 0} {$t <= 100} {incr t 10} { lappend tr [list $t [expr {$t/10.0}]] }
    format %.2f [dict get [tdcmeas::line_figures $tr] fine_step_ps]
} -result 10.00
test line-reversed {a falling line fails} -body {
    tdcmeas::line_figures {{0 5} {10 4} {20 3}}
} -returnCodes error -match glob -result {*not positive*}

test calib-eqs-known {calibration from given transitions: delta 5 ps, K_cf 4.4, offsets recovered} -body {
    # D = t/5 at transitions: level + C*K - off(c,par) - [P=0]*first = t/5, t_s 22 ps
    set eqs {}
    set offs {0,0 0.3 0,1 -0.2 1,0 0.1 1,1 0.4 2,0 -0.3 2,1 0.2 3,0 0.0 3,1 -0.1 4,0 0.25 4,1 -0.25}
    for {set C 0} {$C < 25} {incr C} {
        set P [expr {$C/5}]; set c [expr {$C%5}]; set par [expr {$P%2}]
        set o [dict get $offs "$c,$par"]
        if {$P == 0} { set o [expr {$o + 0.5}] }
        foreach lv {2 3 4} {
            lappend eqs [list [expr {5.0*($lv + $C*4.4 - $o)}] $lv [dict create P $P par $par c $c C $C f $lv]]
        }
    }
    set cal [tdcmeas::calibrate_eqs $eqs]
    list [format %.3f [dict get $cal delta_ps]] [format %.3f [dict get $cal kcf]] \
        [format %.2f [expr {[dict get $cal off 4,1] - [dict get $cal off 0,0]}]] [format %.2f [dict get $cal first]]
} -result {5.000 4.400 -0.55 0.50}

test rrd-long-known {word 8 at 2 GHz with a 41.8 ps retimer: 1041.8 ps; at 4 GHz 541.8} -body {
    list [format %.1f [tdcmeas::rrd_long_ps 2e9 41.8]] [format %.1f [tdcmeas::rrd_long_ps 4e9 41.8]]
} -result {1041.8 541.8}
test rrd-long-garbled {a delay that is not a number fails} -body {
    tdcmeas::rrd_long_ps 2e9 x
} -returnCodes error -match glob -result {*not a positive number*}

# balance -5 ps: stages with leads 12, 6, 1, -4 read 1, the rest 0 (qr7 .. qr0 = 0 0 0 0 1 1 1 1)
test fine-disagree-known {bits that follow their leads: none; one flipped stage: one; two: two} -body {
    set l {12 6 1 -4 -9 -14 -19 -24}
    list [tdcmeas::fine_disagree {0 0 0 0 1 1 1 1} $l -5.0 0.5] \
        [tdcmeas::fine_disagree {1 0 0 0 1 1 1 1} $l -5.0 0.5] \
        [tdcmeas::fine_disagree {1 0 0 0 1 1 1 0} $l -5.0 0.5]
} -result {0 1 2}
test fine-disagree-sign {the sign matters: bits of a balance of +5 read against -5 disagree} -body {
    tdcmeas::fine_disagree {0 0 0 0 0 0 1 1} {12 6 1 -4 -9 -14 -19 -24} -5.0 0.5
} -result 2
test fine-disagree-band {a lead within the tolerance of the balance may read either way} -body {
    list [tdcmeas::fine_disagree {0 0 0 0 0 1 1 1} {12 6 1 -4.7 -9 -14 -19 -24} -5.0 0.5] \
        [tdcmeas::fine_disagree {0 0 0 0 0 1 1 1} {12 6 1 -4.3 -9 -14 -19 -24} -5.0 0.5]
} -result {0 1}
test fine-disagree-garbled {seven leads fail} -body {
    tdcmeas::fine_disagree {0 0 0 0 1 1 1 1} {12 6 1 -4 -9 -14 -19} -5.0 0.5
} -returnCodes error -match glob -result {*7 leads, not 8*}

test place-known {leads 0.2 and -1.3 about a balance of -0.5 +- 0.25: worst 1.05 ps, in both orders} -body {
    set b [tdcmeas::balance {{-0.75 0} {-0.25 1}}]
    list [format %.2f [tdcmeas::place_max {0.2 -1.3} $b]] [format %.2f [tdcmeas::place_max {-1.3 0.2} $b]]
} -result {1.05 1.05}
test place-factor {a bracket twice as wide adds its half} -body {
    format %.2f [tdcmeas::place_max {-0.5} [tdcmeas::balance {{-1.0 0} {0.0 1}}]]
} -result 0.50
test place-open {an unbracketed balance fails} -body {
    tdcmeas::place_max {0.2} [tdcmeas::balance {{0.5 1}}]
} -returnCodes error -match glob -result {*not bracketed*}

test next-leads-prior {no decision yet: three leads splitting -24 .. 0} -body {
    tdcmeas::next_leads "" 3
} -result {-18.0 -12.0 -6.0}
test next-leads-bisect {a bracket of -12 .. -6: two leads at its thirds} -body {
    tdcmeas::next_leads [tdcmeas::balance {{-12 0} {-6 1}}] 2
} -result {-10.0 -8.0}
test next-leads-narrow {a bracket of 0.5 ps: just inside its decided-1 end} -body {
    format %.2f [lindex [tdcmeas::next_leads [tdcmeas::balance {{-10.5 0} {-10.0 1}}] 1] 0]
} -result -10.05
test next-leads-push {a narrow bracket with a push of 0.4 ps: 0.4 ps above its decided-1 end} -body {
    format %.2f [lindex [tdcmeas::next_leads [tdcmeas::balance {{-10.5 0} {-10.0 1}}] 1 -24 0 0.8 0.4] 0]
} -result -9.65
test next-leads-step {one-sided with a 0.6 ps step: 0.6 and 1.2 ps below the decided-1 bound} -body {
    tdcmeas::next_leads [tdcmeas::balance {{-6 1}}] 2 -24 0 0.8 0.0 0.6
} -result {-6.6 -7.2}
test next-leads-one-sided {only decided 1 at -6: 6 and 12 ps below; only 0 at -6: above} -body {
    list [tdcmeas::next_leads [tdcmeas::balance {{-6 1}}] 2] [tdcmeas::next_leads [tdcmeas::balance {{-6 0}}] 1]
} -result {{-12.0 -18.0} 0.0}

test finish-known {codes done at 1400 and 1650 ps against a 2000 ps fall less 41 ps: 309 ps, either order} -body {
    list [tdcmeas::finish_margin {1400 1650} 2000 41] [tdcmeas::finish_margin {1650 1400} 2000 41]
} -result {309 309}
test finish-empty {no conversions fail} -body {
    tdcmeas::finish_margin {} 2000 41
} -returnCodes error -match glob -result {*no conversions*}
test finish-garbled {a done time that is not a number fails} -body {
    tdcmeas::finish_margin {1400 x} 2000 41
} -returnCodes error -match glob -result {*not a number*}

# a stage lead lj = 2 l1 - 10 reaches 0 at l1 = 5
test lead-at-known {between the pairs either side of the level, in both orders; factor 2 and sign caught} -body {
    list [format %.3f [tdcmeas::lead_at {{0 -10} {4 -2} {6 2} {10 10}} 0]] \
        [format %.3f [tdcmeas::lead_at {{10 10} {6 2} {4 -2} {0 -10}} 0]] \
        [format %.3f [tdcmeas::lead_at {{0 -10} {20 10}} 0]] \
        [format %.3f [tdcmeas::lead_at {{0 10} {20 -10}} 5]]
} -result {5.000 5.000 10.000 5.000}
test lead-at-one-side {every pair above the level: through the two nearest} -body {
    format %.3f [tdcmeas::lead_at {{6 2} {10 10} {20 30}} 0]
} -result 5.000
test lead-at-garbled {a lead that is not a number fails} -body {
    tdcmeas::lead_at {{0 -10} {4 x}} 0
} -returnCodes error -match glob -result {*not a number*}
test lead-at-short {one pair fails} -body {
    tdcmeas::lead_at {{0 -10}} 0
} -returnCodes error -match glob -result {*fewer than two*}

# Vernier whose later stages lose lead faster when the edge lead is large:
# l1 = t - (30 C + 2), lj = l1 (1 + 0.05 (j - 1)) - 5 (j - 1); balance 0: transition j of step C at
# t = 30 C + 2 + 5 (j - 1)/(1 + 0.05 (j - 1)); steps 30 ps wide (boundaries at 30 C)
proc vconv {t} {
    set C [expr {int(floor($t/30.0))}]
    set l1 [expr {$t - (30.0*$C + 2.0)}]
    set lv {}
    foreach j {1 2 3 4 5 6 7 8} { lappend lv [expr {$l1*(1 + 0.05*($j - 1)) - 5.0*($j - 1)}] }
    return [list $t [dict create P 1 par 1 c $C C [expr {5 + $C}] f 0] $lv]
}
test fine-locate-known {two conversions of a step place stage 8 alike and right; the stage-lead rule does not} -body {
    set cv [lmap t {31 36 44 52 59 61 66 74 82 89} {vconv $t}]
    lassign [tdcmeas::fine_locate $cv 0.0 {30 60 90}] eqs sp
    set t8 ""
    foreach e $eqs { if {[lindex $e 1] == 8 && [dict get [lindex $e 2] C] == 6} { set t8 [lindex $e 0] } }
    # the stage-lead rule t - lj for the conversions at 31 and 59 ps
    set a [expr {31 - [lindex [vconv 31] 2 7]}]; set b [expr {59 - [lindex [vconv 59] 2 7]}]
    list [expr {$sp < 1e-6}] [format %.3f $t8] [expr {abs($a - $b) > 1.0}]
} -result {1 57.926 1}
test fine-locate-garbled {a conversion with seven leads fails} -body {
    tdcmeas::fine_locate [list {31 {P 1 par 1 c 1 C 6 f 0} {1 2 3 4 5 6 7}}] 0.0 {30}
} -returnCodes error -match glob -result {*not {t decode leads(8)}*}

cleanupTests
