# loopgain: the type-II phase-domain loop in the z-domain
# one sample a REF cycle, x = z^-1; phase in DCO unit intervals
package require Tcl 8.6
if {[info commands ::spice::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}
namespace eval loopgain {
    variable pi [expr {acos(-1.0)}]
    variable fref_nom 250e6
    # Frequency grid for the scans: points a decade, lowest frequency as a fraction of f_ref.
    variable per_decade 400
    variable f_low_rel 1e-6
}

# Error unless g > 0, alpha > 0, rho >= 0, L a whole number 0..64, form positional or
# increment, f_ref > 0. Returns nothing.
proc loopgain::check {g alpha rho L form fref} {
    foreach {name v} [list g $g alpha $alpha rho $rho fref $fref] {
        if {![spice::isnum $v]} { error "loopgain: $name = '$v' is not a number" }
    }
    if {$g <= 0} { error "loopgain: loop gain g = $g must be positive" }
    if {$alpha <= 0} { error "loopgain: alpha = $alpha must be positive" }
    if {$rho < 0} { error "loopgain: rho = $rho must not be negative" }
    if {$fref <= 0} { error "loopgain: f_ref = $fref must be positive" }
    if {![string is integer -strict $L] || $L < 0 || $L > 64} {
        error "loopgain: latency L = '$L' is not a whole number of REF cycles 0..64"
    }
    if {$form ni {positional increment}} {
        error "loopgain: form '$form' is not positional or increment"
    }
}

# Polynomials in x: coefficient lists, lowest power first.
proc loopgain::pmul {a b} {
    set n [expr {[llength $a] + [llength $b] - 1}]
    set c [lrepeat $n 0.0]
    set i 0
    foreach ai $a {
        set j 0
        foreach bj $b {
            lset c [expr {$i + $j}] [expr {[lindex $c [expr {$i + $j}]] + $ai * $bj}]
            incr j
        }
        incr i
    }
    return $c
}
proc loopgain::padd {a b} {
    set n [expr {max([llength $a], [llength $b])}]
    set c {}
    for {set i 0} {$i < $n} {incr i} {
        set ai [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set bi [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend c [expr {double($ai + $bi)}]
    }
    return $c
}

# The loop as a dict of x-polynomials: num (G's numerator), den (G's denominator) and
# char = den + num (1 + G = char/den; H = num/char).
# the DCO's x is an integrator's sample delay, not latency: with L = 1
# it gives the plan's 5.8 MHz and 1.4 dB (5.1 MHz and 1.3 dB without it)
proc loopgain::model {g alpha rho L {form positional} {fref 250e6}} {
    loopgain::check $g $alpha $rho $L $form $fref
    # D(x) = (alpha + rho - alpha*x) / (1 - x)^k, k = 1 positional, 2 increment; with
    # rho = 0 the factor (1 - x) cancels (D = alpha, or alpha/(1 - x)), so no pole at z = 1
    if {$rho == 0} {
        set dnum [list [expr {double($alpha)}]]
        if {$form eq "positional"} { set dden {1.0} } else { set dden {1.0 -1.0} }
    } else {
        set dnum [list [expr {double($alpha + $rho)}] [expr {-double($alpha)}]]
        if {$form eq "positional"} { set dden {1.0 -1.0} } else { set dden {1.0 -2.0 1.0} }
    }
    # times x^L (latency) and x/(1 - x) (DCO)
    set num [concat [lrepeat [expr {$L + 1}] 0.0] [lmap c $dnum {expr {$g * $c}}]]
    set den [loopgain::pmul $dden {1.0 -1.0}]
    return [dict create num $num den $den char [loopgain::padd $den $num] fref $fref]
}

# Value of an x-polynomial at x = exp(-j*w): {re im}.
proc loopgain::peval {c w} {
    set re 0.0; set im 0.0; set k 0
    foreach ck $c {
        set re [expr {$re + $ck * cos($k * $w)}]
        set im [expr {$im - $ck * sin($k * $w)}]
        incr k
    }
    return [list $re $im]
}

# |H| at frequency f (Hz) for a model dict.
proc loopgain::mag_model {m f} {
    variable pi
    set w [expr {2.0 * $pi * $f / [dict get $m fref]}]
    lassign [loopgain::peval [dict get $m num] $w] nr ni
    lassign [loopgain::peval [dict get $m char] $w] cr ci
    set dc [expr {hypot($cr, $ci)}]
    if {$dc == 0.0} { error "loopgain: 1 + G is zero at [expr {$f/1e6}] MHz (a pole on the unit circle)" }
    return [expr {hypot($nr, $ni) / $dc}]
}

# |H(f)| of the closed loop, f in Hz.
proc loopgain::mag {g alpha rho L f {form positional} {fref 250e6}} {
    if {![spice::isnum $f] || $f < 0} { error "loopgain::mag: frequency '$f' is not a number >= 0" }
    return [loopgain::mag_model [loopgain::model $g $alpha $rho $L $form $fref] $f]
}

# Complex arithmetic on {re im}.
proc loopgain::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc loopgain::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "loopgain: division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc loopgain::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc loopgain::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Roots of a real polynomial given highest power first, with a leading coefficient that is
# not zero: Durand-Kerner iteration, then every root checked against the polynomial.
# Returns a list of {re im}. Errors when it does not converge.
proc loopgain::roots {coef} {
    foreach c $coef {
        if {![spice::isnum $c]} { error "loopgain::roots: coefficient '$c' is not a number" }
    }
    if {[llength $coef] < 2} { error "loopgain::roots: a polynomial of degree 0 has no roots" }
    set a0 [lindex $coef 0]
    if {$a0 == 0} { error "loopgain::roots: leading coefficient is zero" }
    set a [lmap c $coef {expr {double($c) / $a0}}]
    set n [expr {[llength $a] - 1}]
    # exact zero roots first
    set zeros 0
    while {$n > 0 && [lindex $a end] == 0.0} {
        set a [lrange $a 0 end-1]; incr n -1; incr zeros
    }
    set out [lrepeat $zeros {0.0 0.0}]
    if {$n == 0} { return $out }
    # start on a circle of the Cauchy bound, off the real axis
    set R 0.0
    foreach c [lrange $a 1 end] { set R [expr {max($R, abs($c))}] }
    set R [expr {1.0 + $R}]
    set z {}
    for {set k 0} {$k < $n} {incr k} {
        set ang [expr {2.0 * acos(-1.0) * $k / $n + 0.4}]
        lappend z [list [expr {0.5 * $R * cos($ang)}] [expr {0.5 * $R * sin($ang)}]]
    }
    set done 0
    for {set it 0} {$it < 5000 && !$done} {incr it} {
        set moved 0.0
        for {set i 0} {$i < $n} {incr i} {
            set zi [lindex $z $i]
            # p(zi) by Horner
            set p {1.0 0.0}
            foreach c [lrange $a 1 end] {
                set p [loopgain::cmul $p $zi]
                lset p 0 [expr {[lindex $p 0] + $c}]
            }
            set q {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} { set q [loopgain::cmul $q [loopgain::csub $zi [lindex $z $j]]] }
            }
            if {[loopgain::cabs $q] == 0.0} {
                set q {1e-300 0.0}
            }
            set step [loopgain::cdiv $p $q]
            lset z $i [loopgain::csub $zi $step]
            set moved [expr {max($moved, [loopgain::cabs $step] / max(1.0, [loopgain::cabs $zi]))}]
        }
        if {$moved < 1e-14} { set done 1 }
    }
    # every root must make the polynomial small against the size of its terms
    foreach zi $z {
        set p {1.0 0.0}; set scale 1.0; set r [loopgain::cabs $zi]; set k 0
        foreach c [lrange $a 1 end] {
            set p [loopgain::cmul $p $zi]
            lset p 0 [expr {[lindex $p 0] + $c}]
        }
        for {set k 0} {$k <= $n} {incr k} {
            set scale [expr {$scale + abs([lindex $a $k]) * pow($r, $n - $k)}]
        }
        if {[loopgain::cabs $p] > 1e-9 * $scale} {
            error "loopgain::roots: no convergence (|p(z)| = [loopgain::cabs $p] at {$zi})"
        }
    }
    # a real root may carry a rounding imaginary part; clean it
    set z [lmap zi $z {
        expr {abs([lindex $zi 1]) < 1e-12 ? [list [lindex $zi 0] 0.0] : $zi}
    }]
    return [concat $out $z]
}

# Largest magnitude in a list of {re im}; errors on an empty list.
proc loopgain::maxabs {zs} {
    if {[llength $zs] == 0} { error "loopgain::maxabs: no values" }
    set m -1.0
    foreach zi $zs {
        if {[llength $zi] != 2} { error "loopgain::maxabs: '$zi' is not {re im}" }
        set m [expr {max($m, [loopgain::cabs $zi])}]
    }
    return $m
}

# Closed-loop poles: roots in z of the characteristic polynomial char(x)*z^d, d its degree.
# Returns a list of {re im}, largest magnitude first.
proc loopgain::poles {g alpha rho L {form positional} {fref 250e6}} {
    set m [loopgain::model $g $alpha $rho $L $form $fref]
    set c [dict get $m char]
    # char(x) = sum c_k x^k; times z^d: sum c_k z^(d-k), i.e. the same list, highest power first
    set zs [loopgain::roots $c]
    set keyed [lmap zi $zs {list [loopgain::cabs $zi] $zi}]
    return [lmap k [lsort -real -decreasing -index 0 $keyed] {lindex $k 1}]
}

# Largest pole magnitude.
proc loopgain::pole_max {g alpha rho L {form positional} {fref 250e6}} {
    return [loopgain::maxabs [loopgain::poles $g $alpha $rho $L $form $fref]]
}

# Error when the loop is not stable (a pole on or outside the unit circle): its |H| on the
# unit circle is then no response, and neither bandwidth nor peaking is a figure.
proc loopgain::stable {g alpha rho L form fref what} {
    set pm [loopgain::pole_max $g $alpha $rho $L $form $fref]
    if {$pm >= 1.0} {
        error "loopgain::$what: the loop is unstable (largest pole |z| = [format %.4f $pm])"
    }
}

# The scan grid: log-spaced from f_ref*f_low_rel to f_ref/2, per_decade points a decade.
proc loopgain::grid {fref} {
    variable per_decade; variable f_low_rel
    set lo [expr {log10($fref * $f_low_rel)}]
    set hi [expr {log10($fref / 2.0)}]
    set n [expr {int(ceil(($hi - $lo) * $per_decade))}]
    set fs {}
    for {set i 0} {$i <= $n} {incr i} { lappend fs [expr {10.0 ** ($lo + ($hi - $lo) * $i / $n)}] }
    return $fs
}

# Closed-loop -3 dB bandwidth in MHz: the first frequency on the log grid where |H| falls
# below 1/sqrt(2), then bisection in log f between that grid point and the one before, to
# 1e-9 relative. Errors on an unstable loop, on |H| below 1/sqrt(2) at the grid's lowest
# point, and when |H| stays above it up to f_ref/2.
proc loopgain::bw_mhz {g alpha rho L {form positional} {fref 250e6}} {
    loopgain::stable $g $alpha $rho $L $form $fref bw_mhz
    set m [loopgain::model $g $alpha $rho $L $form $fref]
    set lim [expr {sqrt(0.5)}]
    set fs [loopgain::grid $fref]
    if {[loopgain::mag_model $m [lindex $fs 0]] < $lim} {
        error "loopgain::bw_mhz: |H| is below -3 dB already at [lindex $fs 0] Hz"
    }
    set prev [lindex $fs 0]
    foreach f [lrange $fs 1 end] {
        if {[loopgain::mag_model $m $f] < $lim} {
            set a [expr {log($prev)}]; set b [expr {log($f)}]
            while {$b - $a > 1e-9} {
                set c [expr {0.5 * ($a + $b)}]
                if {[loopgain::mag_model $m [expr {exp($c)}]] < $lim} { set b $c } else { set a $c }
            }
            return [expr {exp(0.5 * ($a + $b)) / 1e6}]
        }
        set prev $f
    }
    error "loopgain::bw_mhz: |H| stays above -3 dB up to f_ref/2 = [expr {$fref/2e6}] MHz"
}

# Peaking in dB: the largest |H| on the log grid, refined by golden-section search in log f
# between the grid points either side; |H| at DC counts too, so a loop without peaking
# gives 0 dB. Errors on an unstable loop.
proc loopgain::peaking_db {g alpha rho L {form positional} {fref 250e6}} {
    loopgain::stable $g $alpha $rho $L $form $fref peaking_db
    set m [loopgain::model $g $alpha $rho $L $form $fref]
    set fs [loopgain::grid $fref]
    # |H| at DC (1 for a loop with an integrator) and on the grid
    set best [loopgain::mag_model $m 0.0]; set bi -1; set i 0
    foreach f $fs {
        set h [loopgain::mag_model $m $f]
        if {$h > $best} { set best $h; set bi $i }
        incr i
    }
    if {$bi > 0 && $bi < [llength $fs] - 1} {
        set a [expr {log([lindex $fs [expr {$bi - 1}]])}]
        set b [expr {log([lindex $fs [expr {$bi + 1}]])}]
        set gr [expr {(sqrt(5.0) - 1.0) / 2.0}]
        while {$b - $a > 1e-9} {
            set c [expr {$b - $gr * ($b - $a)}]; set d [expr {$a + $gr * ($b - $a)}]
            if {[loopgain::mag_model $m [expr {exp($c)}]] > [loopgain::mag_model $m [expr {exp($d)}]]} {
                set b $d
            } else {
                set a $c
            }
        }
        set best [expr {max($best, [loopgain::mag_model $m [expr {exp(0.5 * ($a + $b))}]])}]
    }
    return [expr {20.0 * log10($best)}]
}

package provide loopgain 1.0
