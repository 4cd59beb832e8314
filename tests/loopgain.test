# Tests of tcl/loopgain.tcl: the z-domain loop's bandwidth, peaking and poles.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl loopgain.tcl]

# The plan's filter: alpha = 2^-4 + 2^-5 + 2^-8, rho = 2^-9 + 2^-11; gear alpha x4, rho x16.
set A [expr {2.0**-4 + 2.0**-5 + 2.0**-8}]
set R [expr {2.0**-9 + 2.0**-11}]
set pi [expr {acos(-1.0)}]
# Pass when |x - ref| <= tol; the message names both.
proc near {x ref tol} {
    if {abs($x - $ref) <= $tol} { return ok }
    return "$x is not within $tol of $ref"
}

# --- first-order loop (rho = 0, L = 0): G = a x/(1 - x), a = g*alpha, H = a/(z - (1 - a)).
# |H|^2 = 1/2 at cos(w) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a)); pole at 1 - a; no peaking.
proc bw_first {a} {
    expr {acos((1.0 + (1.0 - $a)**2 - 2.0 * $a**2) / (2.0 * (1.0 - $a))) * 250e6 / (2.0 * acos(-1.0)) / 1e6}
}
test first-bw {first-order loop: bandwidth equals the closed form (4.0923 MHz)} -body {
    list [near [loopgain::bw_mhz 1 $A 0 0] [bw_first $A] 1e-6] [format %.4f [bw_first $A]]
} -result {ok 4.0923}
test first-bw-gain {first-order loop at g = 0.8 and alpha doubled: closed form} -body {
    list [near [loopgain::bw_mhz 0.8 $A 0 0] [bw_first [expr {0.8 * $A}]] 1e-6] \
         [near [loopgain::bw_mhz 1 [expr {2 * $A}] 0 0] [bw_first [expr {2 * $A}]] 1e-6]
} -result {ok ok}
test first-pole {first-order loop: one pole at 1 - g*alpha} -body {
    set p [loopgain::poles 1.2 $A 0 0]
    list [llength $p] [near [lindex $p 0 0] [expr {1 - 1.2 * $A}] 1e-12] [lindex $p 0 1]
} -result {1 ok 0.0}
test first-peaking {first-order loop: no peaking} -body {
    loopgain::peaking_db 1 $A 0 0
} -result 0.0
test first-mag {|H| at the closed-form bandwidth is 1/sqrt(2)} -body {
    near [loopgain::mag 1 $A 0 0 [expr {[bw_first $A] * 1e6}]] [expr {sqrt(0.5)}] 1e-12
} -result ok

# --- the plan's loop, one REF cycle of latency. Reference figures computed independently
# with numpy on this machine: poles as companion-matrix eigenvalues of the characteristic
# polynomial; bandwidth by bisection of |H| - 1/sqrt(2) from a 20000-point log grid; peaking
# by golden-section search about the maximum of a 200000-point grid.
test plan-nominal {g = 1: 5.7710 MHz, 1.4131 dB, |z| 0.96103} -body {
    list [near [loopgain::bw_mhz 1 $A $R 1] 5.770957485 1e-5] \
         [near [loopgain::peaking_db 1 $A $R 1] 1.413126481 1e-6] \
         [near [loopgain::pole_max 1 $A $R 1] 0.961027032286 1e-9]
} -result {ok ok ok}
test plan-low {g = 0.8: 4.6405 MHz, 1.6531 dB, |z| 0.95757} -body {
    list [near [loopgain::bw_mhz 0.8 $A $R 1] 4.640450702 1e-5] \
         [near [loopgain::peaking_db 0.8 $A $R 1] 1.653111674 1e-6] \
         [near [loopgain::pole_max 0.8 $A $R 1] 0.957565908230 1e-9]
} -result {ok ok ok}
test plan-high {g = 1.2: 6.9989 MHz, 1.2418 dB, |z| 0.96667} -body {
    list [near [loopgain::bw_mhz 1.2 $A $R 1] 6.998872588 1e-5] \
         [near [loopgain::peaking_db 1.2 $A $R 1] 1.241840086 1e-6] \
         [near [loopgain::pole_max 1.2 $A $R 1] 0.966669214399 1e-9]
} -result {ok ok ok}
test plan-gear {gear alpha x4, rho x16 at g = 1.5: |z| 0.89332; 56.387 MHz, 8.2329 dB} -body {
    set a4 [expr {4 * $A}]; set r16 [expr {16 * $R}]
    list [near [loopgain::pole_max 1.5 $a4 $r16 1] 0.893316359739 1e-9] \
         [near [loopgain::bw_mhz 1.5 $a4 $r16 1] 56.387043046 1e-5] \
         [near [loopgain::peaking_db 1.5 $a4 $r16 1] 8.232905645 1e-6] \
         [near [loopgain::pole_max 1.0 $a4 $r16 1] 0.879259942620 1e-9]
} -result {ok ok ok ok}
test plan-words {the plan's rounded words: 5.8 MHz, 1.4 dB; 4.6-7.0 MHz and <= 1.7 dB at +-20%; gear <= 0.89 (two figures)} -body {
    list [format %.1f [loopgain::bw_mhz 1 $A $R 1]] [format %.1f [loopgain::peaking_db 1 $A $R 1]] \
         [format %.1f [loopgain::bw_mhz 0.8 $A $R 1]] [format %.1f [loopgain::bw_mhz 1.2 $A $R 1]] \
         [expr {max([loopgain::peaking_db 0.8 $A $R 1], [loopgain::peaking_db 1.2 $A $R 1]) <= 1.7}] \
         [format %.2f [loopgain::pole_max 1.5 [expr {4 * $A}] [expr {16 * $R}] 1]]
} -result {5.8 1.4 4.6 7.0 1 0.89}
test plan-poles-cubic {with L = 1 the poles are the roots of z^3 - 2z^2 + (1 + g(alpha + rho))z - g*alpha} -body {
    set g 1.0
    set out {}
    foreach p [loopgain::poles $g $A $R 1] {
        lassign $p x y
        # z^3 - 2 z^2 + c1 z - c0 at z = x + jy, written out
        set c1 [expr {1 + $g * ($A + $R)}]; set c0 [expr {$g * $A}]
        set re [expr {$x**3 - 3*$x*$y**2 - 2*($x**2 - $y**2) + $c1*$x - $c0}]
        set im [expr {3*$x**2*$y - $y**3 - 4*$x*$y + $c1*$y}]
        lappend out [expr {hypot($re, $im) < 1e-13}]
    }
    set out
} -result {1 1 1}
test plan-poles-quadratic {with L = 0 the poles are the quadratic formula's roots of z^2 + (g(alpha + rho) - 2)z + 1 - g*alpha} -body {
    set g 1.2
    set b [expr {$g * ($A + $R) - 2}]; set c [expr {1 - $g * $A}]
    set disc [expr {$b**2 - 4*$c}]
    # real pair here (disc > 0)
    set z1 [expr {(-$b + sqrt($disc)) / 2}]; set z2 [expr {(-$b - sqrt($disc)) / 2}]
    set p [loopgain::poles $g $A $R 0]
    list [expr {$disc > 0}] [near [lindex $p 0 0] $z1 1e-12] [near [lindex $p 1 0] $z2 1e-12]
} -result {1 ok ok}
test plan-latency {the DCO's sample delay counts apart from latency: L = 0 gives 5.136 MHz, 1.298 dB, not the plan's} -body {
    list [near [loopgain::bw_mhz 1 $A $R 0] 5.136354560 1e-5] \
         [near [loopgain::peaking_db 1 $A $R 0] 1.297949893 1e-6]
} -result {ok ok}
test plan-rounded {the rounded words alpha 0.098, rho 0.0024 give 5.7698 MHz, 1.3859 dB} -body {
    list [near [loopgain::bw_mhz 1 0.098 0.0024 1] 5.769829316 1e-5] \
         [near [loopgain::peaking_db 1 0.098 0.0024 1] 1.385880523 1e-6]
} -result {ok ok}
test alpha-2x {alpha doubled: 12.630 MHz, 0.4602 dB (catches a factor of 2)} -body {
    set a2 [expr {2 * $A}]
    list [near [loopgain::bw_mhz 1 $a2 $R 1] 12.630118629 1e-5] \
         [near [loopgain::peaking_db 1 $a2 $R 1] 0.460192710 1e-6] \
         [expr {[loopgain::bw_mhz 1 $a2 $R 1] > 2 * [loopgain::bw_mhz 1 $A $R 1]}]
} -result {ok ok 1}
test gain-order {bandwidth rises with loop gain and peaking falls} -body {
    set b {}; set p {}
    foreach g {0.8 1.0 1.2} { lappend b [loopgain::bw_mhz $g $A $R 1]; lappend p [loopgain::peaking_db $g $A $R 1] }
    list [expr {[lindex $b 0] < [lindex $b 1] && [lindex $b 1] < [lindex $b 2]}] \
         [expr {[lindex $p 0] > [lindex $p 1] && [lindex $p 1] > [lindex $p 2]}]
} -result {1 1}

# --- the increment form of R1 (fine += alpha*phi + rho*sum(phi)): a type-III loop, unstable
test increment-poles {increment form: poles outside the unit circle at g = 0.8, 1, 1.2 (|z| 1.0606 at 1)} -body {
    list [near [loopgain::pole_max 1 $A $R 1 increment] 1.060628790 1e-8] \
         [expr {[loopgain::pole_max 0.8 $A $R 1 increment] > 1}] \
         [expr {[loopgain::pole_max 1.2 $A $R 1 increment] > 1}] \
         [expr {[loopgain::pole_max 1 $A $R 1 positional] < 1}]
} -result {ok 1 1 1}
test increment-bw {increment form: no bandwidth for an unstable loop} -body {
    loopgain::bw_mhz 1 $A $R 1 increment
} -returnCodes error -match glob -result {*unstable (largest pole |z| = 1.0606)*}
test increment-peaking {increment form: no peaking for an unstable loop} -body {
    loopgain::peaking_db 1 $A $R 1 increment
} -returnCodes error -match glob -result {*unstable*}

# --- roots and the worst pick ---
# {re im} to six places, without a sign on a zero
proc c6 {z} {
    lmap x $z {format %.6f [expr {round($x * 1e6) / 1e6}]}
}
test roots-known {roots of (z - 0.5)(z + 0.25)(z^2 + 0.81)} -body {
    # z^4 - 0.25 z^3 + (0.81 - 0.125) z^2 - 0.2025 z - 0.10125
    set p [loopgain::roots {1 -0.25 0.685 -0.2025 -0.10125}]
    lsort [lmap z $p {c6 $z}]
} -result {{-0.250000 0.000000} {0.000000 -0.900000} {0.000000 0.900000} {0.500000 0.000000}}
test roots-zero {a zero constant term gives a root at 0} -body {
    lmap z [loopgain::roots {1 -0.5 0}] {c6 $z}
} -result {{0.000000 0.000000} {0.500000 0.000000}}
test maxabs-order {the largest magnitude in both orders} -body {
    list [loopgain::maxabs {{0.5 0.0} {0.0 -0.9}}] [loopgain::maxabs {{0.0 -0.9} {0.5 0.0}}]
} -result {0.9 0.9}
test maxabs-empty {no poles fail} -body {
    loopgain::maxabs {}
} -returnCodes error -match glob -result {*no values*}
test roots-garbled {a non-numeric coefficient fails} -body {
    loopgain::roots {1 x 2}
} -returnCodes error -match glob -result {*'x' is not a number*}

# --- bad input and no answer ---
test bad-gain-negative {a negative loop gain fails} -body {
    loopgain::bw_mhz -1 $A $R 1
} -returnCodes error -match glob -result {*g = -1 must be positive*}
test bad-gain-zero {a zero loop gain fails} -body {
    loopgain::pole_max 0 $A $R 1
} -returnCodes error -match glob -result {*g = 0 must be positive*}
test bad-alpha {a non-numeric alpha fails} -body {
    loopgain::peaking_db 1 0.1x $R 1
} -returnCodes error -match glob -result {*alpha = '0.1x' is not a number*}
test bad-nan {nan is not a gain} -body {
    loopgain::bw_mhz nan $A $R 1
} -returnCodes error -match glob -result {*g = 'nan' is not a number*}
test bad-rho {a negative rho fails} -body {
    loopgain::bw_mhz 1 $A -0.001 1
} -returnCodes error -match glob -result {*rho = -0.001 must not be negative*}
test bad-latency {a fractional latency fails} -body {
    loopgain::bw_mhz 1 $A $R 1.5
} -returnCodes error -match glob -result {*latency L = '1.5'*}
test bad-form {an unknown filter form fails} -body {
    loopgain::pole_max 1 $A $R 1 velocity
} -returnCodes error -match glob -result {*form 'velocity' is not positional or increment*}
test bad-missing {a missing argument fails} -body {
    loopgain::bw_mhz 1 $A $R
} -returnCodes error -match glob -result {wrong # args*}
test bw-none {a dead-beat loop (g*alpha = 1, |H| = 1 everywhere) has no -3 dB point below f_ref/2} -body {
    loopgain::bw_mhz 1 1.0 0 0
} -returnCodes error -match glob -result {*stays above -3 dB up to f_ref/2 = 125.0 MHz*}

cleanupTests
