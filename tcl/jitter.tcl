# jitter: random-jitter estimate of the locked loop from DCO noise and the quantisers
# ngspice's devices are silent in transient: every figure here is an estimate
package require Tcl 8.6
if {[info commands ::spice::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}
if {[info commands ::loopgain::model] eq ""} {
    source [file join [file dirname [file normalize [info script]]] loopgain.tcl]
}
namespace eval jitter {
    variable pi [expr {acos(-1.0)}]
    # integration band and carrier of the specification's row
    variable f_lo 1e5
    variable f_hi 1e8
    variable f0 4e9
    variable fref 250e6
}

# Error unless every value of the list is a finite number.
proc jitter::nums {what vals} {
    foreach v $vals {
        if {![spice::isnum $v]} { error "jitter::$what: '$v' is not a number" }
    }
}

# The dco subcircuit of a netlist text, for a deck that reaches its internal nodes: a dict of
# ports (the .subckt line's), body (device and instance lines, continuations joined, comments
# and '$' remarks dropped) and ring (the outputs of its dco_stage instances, in ring order
# from the stage whose input closes the ring). Errors on a text without the subcircuit or a
# ring that is not closed.
proc jitter::flatten {text {name dco}} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set in 0; set ports {}; set body {}; set stages {}
    foreach l $lines {
        regsub {\s\$.*$} $l {} l
        set l [string trim $l]
        if {$l eq "" || [string match {\**} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        if {!$in} {
            if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
                set in 1; set ports [lrange $w 2 end]
            }
            continue
        }
        if {[string tolower [lindex $w 0]] eq ".ends"} { set in 2; break }
        if {[string match .* $l]} { error "jitter::flatten: '$l' inside $name is not a device line" }
        lappend body $l
        if {[string match -nocase x* [lindex $w 0]] && [lindex $w end] eq "dco_stage"} {
            lappend stages [lrange $w end-2 end-1]
        }
    }
    if {$in != 2} { error "jitter::flatten: no complete .subckt $name" }
    if {[llength $stages] < 3 || [llength $stages] % 2 == 0} {
        error "jitter::flatten: [llength $stages] dco_stage instances is not an odd ring"
    }
    # walk the ring: each stage's output is the next one's input
    set next [dict create]
    foreach s $stages { dict set next [lindex $s 0] [lindex $s 1] }
    set start [lindex $stages 0 0]
    set ring {}; set n $start
    foreach s $stages {
        if {![dict exists $next $n]} { error "jitter::flatten: the ring is broken at node $n" }
        set n [dict get $next $n]
        lappend ring $n
    }
    if {$n ne $start || [llength [lsort -unique $ring]] != [llength $stages]} {
        error "jitter::flatten: the dco_stage instances do not close one ring"
    }
    # the ring from the node after the enabled stage's input: as written, n1 first
    set k [lsearch $ring [lindex $stages 0 1]]
    set ring [concat [lrange $ring $k end] [lrange $ring 0 [expr {$k - 1}]]]
    return [dict create ports $ports body $body ring $ring]
}


# Least squares: rows of A (lists of equal length) against b, by the normal equations with
# partial pivoting. Errors on too few rows, a garbled row or unknowns the rows do not determine.
proc jitter::lsq {A b} {
    set n [llength [lindex $A 0]]
    if {$n == 0 || [llength $A] < $n || [llength $A] != [llength $b]} {
        error "jitter::lsq: [llength $A] rows and [llength $b] values for $n unknowns"
    }
    for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j <= $n} {incr j} { set M($i,$j) 0.0 } }
    foreach r $A y $b {
        if {[llength $r] != $n} { error "jitter::lsq: a row of [llength $r] values, not $n" }
        set nz {}
        set k 0
        foreach v $r { if {$v != 0} { lappend nz $k $v }; incr k }
        foreach {i ri} $nz {
            foreach {j rj} $nz { set M($i,$j) [expr {$M($i,$j) + $ri * $rj}] }
            set M($i,$n) [expr {$M($i,$n) + $ri * $y}]
        }
    }
    set scale 0.0
    for {set i 0} {$i < $n} {incr i} { set scale [expr {max($scale, abs($M($i,$i)))}] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} { if {abs($M($r,$c)) > abs($M($p,$c))} { set p $r } }
        if {abs($M($p,$c)) <= 1e-12 * $scale} { error "jitter::lsq: unknown $c is not determined" }
        if {$p != $c} {
            for {set j 0} {$j <= $n} {incr j} { set tmp $M($c,$j); set M($c,$j) $M($p,$j); set M($p,$j) $tmp }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c || $M($r,$c) == 0.0} continue
            set k [expr {$M($r,$c) / $M($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} { set M($r,$j) [expr {$M($r,$j) - $k * $M($c,$j)}] }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {$M($i,$n) / $M($i,$i)}] }
    return $x
}

# Phase steps of a kicked ring from its crossing times. cross: {t class} pairs (class: any
# name of one node and direction, crossing once a cycle); kicks: kick times (s), rising;
# skip: time after a kick whose crossings are left out (the ring resettles), and `pre` before
# it (the pulse's width). Fits t = o_class + n T + a u^2 + sum of the steps of the kicks
# before t (n the class's own cycle count, u = n scaled to -1..1: slow drift). Returns a dict:
# T (s), steps (s, one a kick; positive = crossings later), rms (s, residual), used (crossings).
proc jitter::kick_steps {cross kicks skip {pre 10e-12}} {
    if {[llength $kicks] < 1} { error "jitter::kick_steps: no kicks" }
    jitter::nums kick_steps [concat $kicks $skip $pre]
    set prev -1e99
    foreach k $kicks {
        if {$k <= $prev} { error "jitter::kick_steps: kick times are not rising" }
        set prev $k
    }
    set rows {}; set ts {}
    set classes {}; set cnt [dict create]
    foreach c $cross {
        if {[llength $c] != 2} { error "jitter::kick_steps: crossing '$c' is not {t class}" }
        jitter::nums kick_steps [list [lindex $c 0]]
    }
    foreach c [lsort -real -index 0 $cross] {
        lassign $c t cl
        if {![dict exists $cnt $cl]} { dict set cnt $cl 0; lappend classes $cl }
        set n [dict get $cnt $cl]
        dict incr cnt $cl
        set keep 1; set after 0
        foreach k $kicks {
            if {$t > $k - $pre && $t < $k + $skip} { set keep 0 }
            if {$t >= $k} { incr after }
        }
        if {$keep} { lappend rows [list $cl $n $after]; lappend ts $t }
    }
    set nk [llength $kicks]; set nc [llength $classes]
    set nmax 0
    foreach r $rows { set nmax [expr {max($nmax, [lindex $r 1])}] }
    if {$nmax < 2} { error "jitter::kick_steps: fewer than three cycles of crossings" }
    set A {}
    foreach r $rows {
        lassign $r cl n after
        set row [lrepeat [expr {$nc + 2 + $nk}] 0.0]
        lset row [lsearch -exact $classes $cl] 1.0
        lset row $nc [expr {double($n)}]
        set u [expr {2.0 * $n / $nmax - 1.0}]
        lset row [expr {$nc + 1}] [expr {$u * $u}]
        for {set j 0} {$j < $after} {incr j} { lset row [expr {$nc + 2 + $j}] 1.0 }
        lappend A $row
    }
    # every kick needs crossings on both sides
    set x [jitter::lsq $A $ts]
    set ss 0.0
    foreach r $A t $ts {
        set e $t
        foreach a $r b $x { set e [expr {$e - $a * $b}] }
        set ss [expr {$ss + $e * $e}]
    }
    return [dict create T [lindex $x $nc] steps [lrange $x [expr {$nc + 2}] end] \
                rms [expr {sqrt($ss / [llength $ts])}] used [llength $ts]]
}

# Phase (0..1) of each time of `ts` within the cycle that starts at the latest of `rises`
# before it, with period T. Errors on a time before the first rise or after a gap of two cycles.
proc jitter::phases {ts rises T} {
    jitter::nums phases [concat $ts $rises $T]
    set rises [lsort -real $rises]
    set out {}
    foreach t $ts {
        set r ""
        foreach x $rises { if {$x <= $t} { set r $x } else { break } }
        if {$r eq ""} { error "jitter::phases: $t is before the first rising crossing" }
        set x [expr {($t - $r) / $T}]
        if {$x >= 1.5} { error "jitter::phases: no rising crossing within a cycle before $t" }
        lappend out [expr {$x - floor($x)}]
    }
    return $out
}

# Mean over one cycle of a periodic function sampled at phases xs (0..1, any order): the
# trapezoid rule on the sorted samples, closed across the wrap.
proc jitter::cyc_mean {xs vs} {
    if {[llength $xs] == 0 || [llength $xs] != [llength $vs]} {
        error "jitter::cyc_mean: [llength $xs] phases and [llength $vs] values"
    }
    jitter::nums cyc_mean [concat $xs $vs]
    set p {}
    foreach x $xs v $vs {
        if {$x < 0 || $x >= 1} { error "jitter::cyc_mean: phase $x is not within 0..1" }
        lappend p [list $x $v]
    }
    set p [lsort -real -index 0 $p]
    if {[llength $p] == 1} { return [expr {double([lindex $p 0 1])}] }
    set s 0.0
    set n [llength $p]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $p $i] xa va
        lassign [lindex $p [expr {($i + 1) % $n}]] xb vb
        if {$i == $n - 1} { set xb [expr {$xb + 1.0}] }
        set s [expr {$s + 0.5 * ($va + $vb) * ($xb - $xa)}]
    }
    return $s
}

# The impulse sensitivity's rms and mean over a cycle, from samples at phases xs.
proc jitter::isf {xs gs} {
    set rms [expr {sqrt([jitter::cyc_mean $xs [lmap g $gs {expr {$g * $g}}]])}]
    return [dict create rms $rms dc [jitter::cyc_mean $xs $gs]]
}

# The free-running DCO's phase noise from the ring's nodes (Hajimiri and Lee, "A general
# theory of phase noise in electrical oscillators", the cyclostationary form). samples: per
# node a list of dicts {x h white flicker}: phase x, sensitivity h (rad of phase advance per
# coulomb into the node), white (A^2/Hz, one-sided, the node's Norton noise), flicker (a dict
# device -> K in A^2, S = K/f, one-sided). Returns {aw af}: S_phi(f) = aw/f^2 + af/f^3 (rad^2/Hz,
# one-sided); white through the rms of h weighted by the noise, flicker through each device's
# own mean of h times its noise amplitude (devices independent). A third element gives each
# device's part of af.
proc jitter::dco_coeffs {samples} {
    variable pi
    set aw 0.0; set af 0.0; set parts [dict create]
    foreach node $samples {
        if {[llength $node] == 0} { error "jitter::dco_coeffs: a node without samples" }
        set xs {}; set w {}; set devs {}
        foreach s $node {
            foreach k {x h white flicker} {
                if {![dict exists $s $k]} { error "jitter::dco_coeffs: a sample without $k" }
            }
            jitter::nums dco_coeffs [list [dict get $s x] [dict get $s h] [dict get $s white]]
            if {[dict get $s white] < 0} { error "jitter::dco_coeffs: negative noise [dict get $s white]" }
            lappend xs [dict get $s x]
            lappend w [expr {[dict get $s h] ** 2 * [dict get $s white]}]
            foreach d [dict keys [dict get $s flicker]] { if {$d ni $devs} { lappend devs $d } }
        }
        set aw [expr {$aw + [jitter::cyc_mean $xs $w]}]
        foreach d $devs {
            set v {}
            foreach s $node {
                set K [expr {[dict exists [dict get $s flicker] $d] ? [dict get [dict get $s flicker] $d] : 0.0}]
                jitter::nums dco_coeffs [list $K]
                if {$K < 0} { error "jitter::dco_coeffs: negative flicker $K of $d" }
                lappend v [expr {[dict get $s h] * sqrt($K)}]
            }
            set a [expr {[jitter::cyc_mean $xs $v] ** 2 / (4.0 * $pi * $pi)}]
            set af [expr {$af + $a}]
            dict set parts $d [expr {[dict exists $parts $d] ? [dict get $parts $d] + $a : $a}]
        }
    }
    return [list [expr {$aw / (4.0 * $pi * $pi)}] $af $parts]
}

# Linear interpolation in log-log of a positive spectrum (fs rising) at f; constant beyond
# the ends. Errors on unequal lists, a frequency that does not rise or a value not above 0.
proc jitter::loglog {fs ys f} {
    if {[llength $fs] < 2 || [llength $fs] != [llength $ys]} {
        error "jitter::loglog: [llength $fs] frequencies and [llength $ys] values"
    }
    jitter::nums loglog [concat $fs $ys $f]
    set prev 0.0
    foreach x $fs y $ys {
        if {$x <= $prev} { error "jitter::loglog: frequencies do not rise at $x" }
        if {$y <= 0} { error "jitter::loglog: value $y at $x Hz is not positive" }
        set prev $x
    }
    if {$f <= [lindex $fs 0]} { return [lindex $ys 0] }
    if {$f >= [lindex $fs end]} { return [lindex $ys end] }
    for {set i 1} {$f > [lindex $fs $i]} {incr i} {}
    set f1 [lindex $fs [expr {$i - 1}]]; set f2 [lindex $fs $i]
    set y1 [lindex $ys [expr {$i - 1}]]; set y2 [lindex $ys $i]
    set k [expr {log($y2 / $y1) / log($f2 / $f1)}]
    return [expr {$y1 * ($f / $f1) ** $k}]
}

# The built loop at frequency f (Hz): x = exp(-j 2 pi f/fref); filter D = alpha + rho/(1 - x);
# plant P = x^lat (x + x^2)/2/(1 - x) (the code registered on REF's falling edge, lat more
# whole cycles; lat = 0 is the logic as built, as modelrun::built); G = g D P. kind: dco
# (DCO phase to output: 1/(1 + G)), ref (TDC input to output: G/(1 + G)), code (a tracking
# code error to output, UI a code unit and REF cycle: x^-lat P/(1 + G), times (1 - x)^ntf for
# a sigma-delta of that order). Returns |T(f)|^2.
proc jitter::tf2 {kind f alpha rho {lat 0} {g 1.0} {fref 250e6} {ntf 0}} {
    variable pi
    jitter::nums tf2 [list $f $alpha $rho $g $fref]
    if {$kind ni {dco ref code}} { error "jitter::tf2: kind '$kind' is not dco, ref or code" }
    if {$f <= 0 || $f >= $fref / 2.0} { error "jitter::tf2: f = $f is not within 0..fref/2" }
    if {$g <= 0 || $alpha <= 0 || $rho < 0} { error "jitter::tf2: gains g $g alpha $alpha rho $rho" }
    if {![string is integer -strict $lat] || $lat < 0} { error "jitter::tf2: latency '$lat'" }
    if {![string is integer -strict $ntf] || $ntf < 0 || $ntf > 3} { error "jitter::tf2: order '$ntf'" }
    set w [expr {2.0 * $pi * $f / $fref}]
    set x [list [expr {cos($w)}] [expr {-sin($w)}]]
    set omx [list [expr {1.0 - cos($w)}] [expr {sin($w)}]]
    set x2 [loopgain::cmul $x $x]
    set P0 [loopgain::cdiv [list [expr {0.5 * ([lindex $x 0] + [lindex $x2 0])}] \
                                 [expr {0.5 * ([lindex $x 1] + [lindex $x2 1])}]] $omx]
    set P $P0
    for {set i 0} {$i < $lat} {incr i} { set P [loopgain::cmul $P $x] }
    set D [loopgain::cdiv [list $rho 0.0] $omx]
    lset D 0 [expr {[lindex $D 0] + $alpha}]
    set G [loopgain::cmul [list $g 0.0] [loopgain::cmul $D $P]]
    set den [list [expr {1.0 + [lindex $G 0]}] [lindex $G 1]]
    switch $kind {
        dco  { set T [loopgain::cdiv {1.0 0.0} $den] }
        ref  { set T [loopgain::cdiv $G $den] }
        code {
            set T [loopgain::cdiv $P0 $den]
            for {set i 0} {$i < $ntf} {incr i} { set T [loopgain::cmul $T $omx] }
        }
    }
    return [expr {[lindex $T 0] ** 2 + [lindex $T 1] ** 2}]
}

# Integral of a spectrum over f1..f2, taken as a power law between its points (exact for
# any power law; linear where an end is zero); fs rising, S >= 0.
proc jitter::integrate {fs S f1 f2} {
    if {[llength $fs] < 2 || [llength $fs] != [llength $S]} {
        error "jitter::integrate: [llength $fs] frequencies and [llength $S] values"
    }
    jitter::nums integrate [concat $fs $S $f1 $f2]
    if {$f1 < [lindex $fs 0] || $f2 > [lindex $fs end] || $f2 <= $f1} {
        error "jitter::integrate: $f1..$f2 is not within the grid [lindex $fs 0]..[lindex $fs end]"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set a [lindex $fs [expr {$i - 1}]]; set b [lindex $fs $i]
        set ya [lindex $S [expr {$i - 1}]]; set yb [lindex $S $i]
        if {$b <= $a} { error "jitter::integrate: frequencies do not rise at $b" }
        if {$ya < 0 || $yb < 0} { error "jitter::integrate: negative density near $b Hz" }
        set lo [expr {max($a, $f1)}]; set hi [expr {min($b, $f2)}]
        if {$hi <= $lo} continue
        if {$ya == 0 || $yb == 0} {
            # no power law through a zero: linear between the ends
            set ua [expr {$ya + ($yb - $ya) * ($lo - $a) / ($b - $a)}]
            set ub [expr {$ya + ($yb - $ya) * ($hi - $a) / ($b - $a)}]
            set sum [expr {$sum + 0.5 * ($ua + $ub) * ($hi - $lo)}]
            continue
        }
        set k [expr {log($yb / $ya) / log($b / $a)}]
        set c [expr {$ya / $a ** $k}]
        if {abs($k + 1.0) < 1e-9} {
            set sum [expr {$sum + $c * log($hi / $lo)}]
        } else {
            set sum [expr {$sum + $c * ($hi ** ($k + 1) - $lo ** ($k + 1)) / ($k + 1)}]
        }
    }
    return $sum
}

# rms jitter in ps of a phase variance (rad^2) at carrier f0.
proc jitter::rms_ps {var {f0 4e9}} {
    variable pi
    jitter::nums rms_ps [list $var $f0]
    if {$var < 0 || $f0 <= 0} { error "jitter::rms_ps: variance $var, carrier $f0" }
    expr {sqrt($var) / (2.0 * $pi * $f0) * 1e12}
}

# The largest part of a dict name -> value: {name value}. Errors on an empty dict.
proc jitter::largest {parts} {
    if {[dict size $parts] == 0} { error "jitter::largest: no parts" }
    set best ""
    dict for {k v} $parts {
        jitter::nums largest [list $v]
        if {$best eq "" || $v > [lindex $best 1]} { set best [list $k $v] }
    }
    return $best
}

# The budget. p: dict with
#   aw af      the free-running DCO's ring terms (jitter::dco_coeffs), rad^2/Hz at 1 Hz
#   bias_f bias_s  the bias's frequency noise (Hz^2/Hz, one-sided) at frequencies bias_f
#   f0         the DCO's frequency the terms were measured at (Hz): phase noise scaled to 4 GHz
#   tdc_ps     the TDC's fine step (ps); trk_hz the tracking step (Hz at 4 GHz); ntf its shaping
#   alpha rho lat g fref   the loop
# Returns a dict: parts (name -> rms ps), total_ps (root sum of squares), curves (name -> list
# of {f L_dBc}), free (the free-running DCO's {f L_dBc}), grid.
proc jitter::budget {p} {
    variable pi; variable f_lo; variable f_hi; variable f0
    foreach k {aw af bias_f bias_s f0 tdc_ps trk_hz alpha rho} {
        if {![dict exists $p $k]} { error "jitter::budget: no $k" }
    }
    set lat [expr {[dict exists $p lat] ? [dict get $p lat] : 0}]
    set g [expr {[dict exists $p g] ? [dict get $p g] : 1.0}]
    set fr [expr {[dict exists $p fref] ? [dict get $p fref] : 250e6}]
    set ntf [expr {[dict exists $p ntf] ? [dict get $p ntf] : 0}]
    jitter::nums budget [list [dict get $p aw] [dict get $p af] [dict get $p f0] \
                             [dict get $p tdc_ps] [dict get $p trk_hz]]
    foreach k {aw af tdc_ps trk_hz} {
        if {[dict get $p $k] < 0} { error "jitter::budget: $k = [dict get $p $k] is negative" }
    }
    if {[dict get $p f0] <= 0} { error "jitter::budget: f0 = [dict get $p f0]" }
    # phase noise scales as the carrier squared (the same time jitter a cycle)
    set sc [expr {($f0 / [dict get $p f0]) ** 2}]
    set T0 [expr {1.0 / $f0}]
    set alpha [dict get $p alpha]; set rho [dict get $p rho]
    # quantisers: white in their samples, one-sided density 2 var/fref
    set q_tdc [expr {4.0 * $pi * $pi * (([dict get $p tdc_ps] * 1e-12 / $T0) ** 2 / 12.0) * 2.0 / $fr}]
    set q_trk [expr {4.0 * $pi * $pi * (([dict get $p trk_hz] / $fr) ** 2 / 12.0) * 2.0 / $fr}]
    set grid {}
    set n 60
    set d [expr {log10($f_hi / $f_lo)}]
    for {set i 0} {$i <= $n * $d} {incr i} { lappend grid [expr {$f_lo * 10.0 ** ($i / double($n))}] }
    set names {dco_white dco_flicker dco_bias tdc trk}
    foreach k $names { set S($k) {} }
    set free {}
    foreach f $grid {
        set hd [jitter::tf2 dco $f $alpha $rho $lat $g $fr]
        set hr [jitter::tf2 ref $f $alpha $rho $lat $g $fr]
        set hc [jitter::tf2 code $f $alpha $rho $lat $g $fr $ntf]
        set w [expr {$sc * [dict get $p aw] / $f ** 2}]
        set fl [expr {$sc * [dict get $p af] / $f ** 3}]
        set b [expr {$sc * [jitter::loglog [dict get $p bias_f] [dict get $p bias_s] $f] / $f ** 2}]
        lappend free [list $f [expr {10.0 * log10(0.5 * ($w + $fl + $b))}]]
        lappend S(dco_white) [expr {$w * $hd}]
        lappend S(dco_flicker) [expr {$fl * $hd}]
        lappend S(dco_bias) [expr {$b * $hd}]
        lappend S(tdc) [expr {$q_tdc * $hr}]
        lappend S(trk) [expr {$q_trk * $hc}]
    }
    set parts [dict create]; set curves [dict create]; set tot 0.0
    foreach k $names {
        set v [jitter::integrate $grid $S($k) $f_lo $f_hi]
        set tot [expr {$tot + $v}]
        dict set parts $k [jitter::rms_ps $v $f0]
        dict set curves $k [lmap f $grid s $S($k) {list $f [expr {$s > 0 ? 10.0 * log10(0.5 * $s) : -400.0}]}]
    }
    return [dict create parts $parts total_ps [jitter::rms_ps $tot $f0] curves $curves free $free grid $grid]
}


# One noise analysis written by `wrdata FILE all` from ngspice's per-device plot (noise with
# points per summary 1): frequency, onoise_spectrum and onoise_<device>[_<part>] columns, in
# V/sqrt(Hz) (here 1 V a A). Returns a dict: f (the frequencies), total (the output density
# squared at each), white (A^2/Hz at fw: the total less every device's flicker part, interpolated
# in log-log), flicker (device -> K in A^2, from its 1/f part at the lowest frequency: S = K/f).
# Errors on a missing file, no spectrum or flicker column, a short row or a field not a number.
proc jitter::read_noise {file fw} {
    if {![file exists $file]} { error "jitter::read_noise: $file is missing" }
    set fh [open $file r]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[llength $lines] < 3} { error "jitter::read_noise: $file has fewer than two frequencies" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set ln 1
    foreach l [lrange $lines 1 end] {
        incr ln
        set r [regexp -all -inline {\S+} $l]
        if {[llength $r] != [llength $names]} {
            error "jitter::read_noise: $file line $ln has [llength $r] fields, not [llength $names]"
        }
        foreach v $r {
            if {![spice::isnum $v]} { error "jitter::read_noise: $file line $ln: '$v' is not a number" }
        }
        lappend rows $r
    }
    set fi [lsearch -exact $names frequency]
    set si [lsearch -exact $names onoise_spectrum]
    if {$fi < 0 || $si < 0} { error "jitter::read_noise: $file has no frequency or onoise_spectrum column" }
    set fs [lmap r $rows {lindex $r $fi}]
    set tot [lmap r $rows {expr {[lindex $r $si] ** 2}}]
    set flick [dict create]; set fl_w [lrepeat [llength $rows] 0.0]
    set i 0
    foreach n $names {
        if {[regexp {^onoise_(.+)_1overf$} $n -> dev]} {
            set col [lmap r $rows {expr {[lindex $r $i] ** 2}}]
            dict set flick $dev [expr {[lindex $col 0] * [lindex $fs 0]}]
            set fl_w [lmap a $fl_w b $col {expr {$a + $b}}]
        }
        incr i
    }
    if {[dict size $flick] == 0} { error "jitter::read_noise: $file has no flicker (_1overf) column" }
    set wh [lmap a $tot b $fl_w {expr {max($a - $b, 1e-60)}}]
    return [dict create f $fs total $tot white [jitter::loglog $fs $wh $fw] flicker $flick]
}

# A list cut into k runs of consecutive elements for k workers, the first ones one longer where
# the length does not divide; fewer runs than k for a shorter list. Errors on an empty list or a
# k that is not a whole number of 1 or more.
proc jitter::parts {items k} {
    if {![string is integer -strict $k] || $k < 1} { error "jitter::parts: '$k' parts" }
    set n [llength $items]
    if {$n == 0} { error "jitter::parts: no items" }
    set k [expr {min($k, $n)}]
    set out {}; set a 0
    for {set i 0} {$i < $k} {incr i} {
        set len [expr {$n / $k + ($i < $n % $k)}]
        lappend out [lrange $items $a [expr {$a + $len - 1}]]
        incr a $len
    }
    return $out
}

package provide jitter 1.0
