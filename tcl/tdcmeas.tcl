# tdcmeas: decode of the TDC codes and measurement of its transfer
package require Tcl 8.6
namespace eval tdcmeas {}

# Check that `bits` is a list of n values each 0 or 1; `what` names it in the error.
proc tdcmeas::bits {bits n what} {
    if {[llength $bits] != $n} { error "tdcmeas: $what has [llength $bits] bits, not $n" }
    foreach b $bits {
        if {$b ne "0" && $b ne "1"} { error "tdcmeas: $what bit '$b' is not 0 or 1" }
    }
    return $bits
}

# Reflected Gray code, MSB first, to its binary value.
proc tdcmeas::gray2bin {g} {
    tdcmeas::bits $g [llength $g] gray
    if {[llength $g] == 0} { error "tdcmeas: empty Gray code" }
    set v 0; set b 0
    foreach x $g { set b [expr {$b ^ $x}]; set v [expr {2*$v + $b}] }
    return $v
}

# Number of ones in a list of bits (a thermometer count, so a bubble counts as a one).
proc tdcmeas::ones {bits} {
    set n 0
    foreach b $bits { incr n $b }
    return $n
}

# Decode one conversion. m = {m3 m2 m1 m0}, qm = {qm5 qm4 qm3 qm2 qm1}, qr = {qr7 .. qr0}.
# Returns a dict: P (corrected rotation count), par (P mod 2), c, C (coarse), f (fine count).
proc tdcmeas::decode {m qm qr} {
    tdcmeas::bits $m 4 m; tdcmeas::bits $qm 5 qm; tdcmeas::bits $qr 8 qr
    set P [tdcmeas::gray2bin $m]
    lassign $qm q5 q4 q3 q2 q1
    set par [expr {1 - $q5}]
    if {($P % 2) != $par} { incr P }
    set c 0
    foreach q [list $q1 $q2 $q3 $q4] rest {1 0 1 0} {
        incr c [expr {$q ^ $rest ^ ($P % 2)}]
    }
    return [dict create P $P par [expr {$P % 2}] c $c C [expr {5*$P + $c}] f [tdcmeas::ones $qr]]
}

# Fine code of a decoded conversion with the calibration `cal` (dict: kcf, off {c,par -> value}
# with keys "c,par", first).
proc tdcmeas::fine {dec cal} {
    foreach k {kcf off first} {
        if {![dict exists $cal $k]} { error "tdcmeas::fine: calibration has no $k" }
    }
    set key "[dict get $dec c],[dict get $dec par]"
    if {![dict exists [dict get $cal off] $key]} { error "tdcmeas::fine: no offset for (c,parity) = ($key)" }
    set D [expr {[dict get $dec C]*[dict get $cal kcf] + [dict get $dec f] - [dict get [dict get $cal off] $key]}]
    if {[dict get $dec P] == 0} { set D [expr {$D - [dict get $cal first]}] }
    return $D
}

# Solve the normal equations A x = b (Gaussian elimination with partial pivoting).
# A is a list of rows. Errors on a singular system.
proc tdcmeas::solve {A b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { set a($i) [concat [lindex $A $i] [lindex $b $i]] }
    for {set k 0} {$k < $n} {incr k} {
        set p $k; set best [expr {abs([lindex $a($k) $k])}]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            if {abs([lindex $a($i) $k]) > $best} { set p $i; set best [expr {abs([lindex $a($i) $k])}] }
        }
        if {$best < 1e-12} { error "tdcmeas::solve: singular system (unknown $k is not determined)" }
        if {$p != $k} { set t $a($k); set a($k) $a($p); set a($p) $t }
        set piv [lindex $a($k) $k]
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} continue
            set fct [expr {[lindex $a($i) $k] / $piv}]
            if {$fct == 0} continue
            set row {}
            foreach x $a($i) y $a($k) { lappend row [expr {$x - $fct*$y}] }
            set a($i) $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $a($i) $n] / double([lindex $a($i) $i])}] }
    return $x
}

# Calibration over conversions `pts`, a list of {t dec} (t the input interval in ps, dec a decode
# dict), from the fine code's transitions inside one coarse step, as a code-density calibration
# would: where two conversions adjacent in t have the same P and c and f rises from f1 to f2,
# the Vernier's edge crossed the level (f1 + f2 + 1)/2 at the midpoint t. Model of a transition:
#   C*K_cf + level - off(c,par) - [P=0]*first = a*t.
# 1. a (fine steps per ps) from the transitions of each coarse step, their level against t
#    (least squares on pairs inside a step: C and the offset cancel).
# 2. K_cf from each (c, par) met at two values of C (a rotation pair apart): K_cf = the mean of
#    (a*(t2 - t1) - (level2 - level1)) / (C2 - C1) over the steps' mean transitions.
# 3. off(c, par) = mean of C*K_cf + level - a*t over its transitions after the first rotation;
#    first = the same mean over the P = 0 transitions less off(c, 0).
# Errors when a (c, par) has no transition after the first rotation, when none is met at two
# values of C, or when the first rotation has none. Returns a dict: kcf a delta_ps off first n.
proc tdcmeas::calibrate {pts {nfine 8}} {
    foreach p $pts {
        if {[llength $p] != 2} { error "tdcmeas::calibrate: point '$p' is not {t decode}" }
        if {![string is double -strict [lindex $p 0]]} { error "tdcmeas::calibrate: input '[lindex $p 0]' is not a number" }
    }
    set s [lsort -real -index 0 $pts]
    set eqs {}
    for {set i 1} {$i < [llength $s]} {incr i} {
        lassign [lindex $s [expr {$i-1}]] ta da
        lassign [lindex $s $i] tb db
        if {[dict get $da P] != [dict get $db P] || [dict get $da c] != [dict get $db c]} continue
        set f1 [dict get $da f]; set f2 [dict get $db f]
        if {$f2 <= $f1 || $f1 < 0 || $f2 > $nfine} continue
        lappend eqs [list [expr {0.5*($ta+$tb)}] [expr {0.5*($f1+$f2+1)}] $db]
    }
    return [tdcmeas::calibrate_eqs $eqs]
}

# The same calibration from fine-code transitions given directly: `eqs` is a list of
# {t level dec}, the Vernier's edge crossing `level` (f rising from level - 1 to level) at input t
# within the coarse step of the decode dict `dec` (for instance located from saved stage-node times).
proc tdcmeas::calibrate_eqs {eqs} {
    foreach e $eqs {
        if {[llength $e] != 3} { error "tdcmeas::calibrate_eqs: '$e' is not {t level decode}" }
        foreach v [lrange $e 0 1] {
            if {![string is double -strict $v]} { error "tdcmeas::calibrate_eqs: '$v' is not a number" }
        }
    }
    # group by coarse step C
    set byC [dict create]
    foreach e $eqs { dict lappend byC [dict get [lindex $e 2] C] $e }
    # 1. slope: pooled least squares of level on t with a mean per step removed
    set sxx 0.0; set sxy 0.0
    dict for {C es} $byC {
        if {[llength $es] < 2} continue
        set mt 0.0; set ml 0.0
        foreach e $es { set mt [expr {$mt + [lindex $e 0]}]; set ml [expr {$ml + [lindex $e 1]}] }
        set mt [expr {$mt / [llength $es]}]; set ml [expr {$ml / [llength $es]}]
        foreach e $es {
            set sxx [expr {$sxx + ([lindex $e 0]-$mt)**2}]
            set sxy [expr {$sxy + ([lindex $e 0]-$mt)*([lindex $e 1]-$ml)}]
        }
    }
    if {$sxx <= 0} { error "tdcmeas::calibrate: no coarse step with two fine-code transitions" }
    set a [expr {$sxy / $sxx}]
    if {$a <= 0} { error "tdcmeas::calibrate: the fitted slope $a is not positive (transfer reversed)" }
    # step means: C -> {c par P mean_t mean_level}
    set steps [dict create]
    dict for {C es} $byC {
        set mt 0.0; set ml 0.0
        foreach e $es { set mt [expr {$mt + [lindex $e 0]}]; set ml [expr {$ml + [lindex $e 1]}] }
        set dec [lindex $es 0 2]
        dict set steps $C [list [dict get $dec c] [dict get $dec par] [dict get $dec P] \
            [expr {$mt/[llength $es]}] [expr {$ml/[llength $es]}]]
    }
    # 2. K_cf from the same (c, par) at two values of C (first rotation left out)
    set ks {}
    dict for {C1 v1} $steps {
        lassign $v1 c1 p1 P1 t1 l1
        if {$P1 == 0} continue
        dict for {C2 v2} $steps {
            lassign $v2 c2 p2 P2 t2 l2
            if {$C2 <= $C1 || $c2 != $c1 || $p2 != $p1} continue
            lappend ks [expr {($a*($t2 - $t1) - ($l2 - $l1)) / double($C2 - $C1)}]
        }
    }
    if {![llength $ks]} { error "tdcmeas::calibrate: no (c,parity) met at two coarse codes after the first rotation; the span is too short for K_cf" }
    set kcf [expr {[tcl::mathop::+ {*}$ks] / [llength $ks]}]
    # 3. offsets
    set keys {}
    foreach c {0 1 2 3 4} { foreach par {0 1} { lappend keys "$c,$par" } }
    foreach k $keys { set sum($k) 0.0; set cnt($k) 0 }
    set fsum 0.0; set fcnt 0
    foreach e $eqs {
        lassign $e t level dec
        set v [expr {[dict get $dec C]*$kcf + $level - $a*$t}]
        if {[dict get $dec P] == 0} continue
        set k "[dict get $dec c],[dict get $dec par]"
        set sum($k) [expr {$sum($k) + $v}]; incr cnt($k)
    }
    set off [dict create]
    foreach k $keys {
        if {$cnt($k) == 0} { error "tdcmeas::calibrate: no fine-code transition after the first rotation at (c,parity) = ($k)" }
        dict set off $k [expr {$sum($k) / $cnt($k)}]
    }
    foreach e $eqs {
        lassign $e t level dec
        if {[dict get $dec P] != 0} continue
        set fsum [expr {$fsum + [dict get $dec C]*$kcf + $level - $a*$t - [dict get $off "[dict get $dec c],0"]}]
        incr fcnt
    }
    if {!$fcnt} { error "tdcmeas::calibrate: no fine-code transition in the first rotation" }
    return [dict create kcf $kcf a $a delta_ps [expr {1.0/$a}] off $off first [expr {$fsum/$fcnt}] n [llength $eqs]]
}

# Least-squares line y = a + b*x; returns {a b}. Errors with fewer than 2 distinct x.
proc tdcmeas::line {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} { error "tdcmeas::line: need two or more equal-length points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]
        set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}]
    }
    set den [expr {$n*$sxx - $sx*$sx}]
    if {abs($den) < 1e-12} { error "tdcmeas::line: the inputs do not differ" }
    set b [expr {($n*$sxy - $sx*$sy)/$den}]
    return [list [expr {($sy - $b*$sx)/$n}] $b]
}

# Transfer figures from points {t D sat} (input in ps, fine code, 1 if saturated), any order.
# range_ps: from the smallest input, the largest input up to which no code is saturated and
# none falls more than a fine step (`tol`, 1) below the largest code before it. A fall of up to
# one step is a transition seen twice at inputs closer than the run's timing noise, or the
# quantisation at a coarse step's seam when K_cf is not a whole number; the INL keeps it.
# Transitions (inside the range): between inputs adjacent in t whose codes differ, at the
# midpoint; a change of up to one step has one level, midway; a larger jump has two, half a
# step inside each end (the missing codes sit at one input).
# fine_step_ps = input span / code span; inl_lsb = largest distance of a transition's level
# from the least-squares line through the transitions' midway levels, in fine steps.
# Returns a dict: range_ps fine_step_ps inl_lsb ntrans a b (line D = a + b*t).
proc tdcmeas::transfer {pts {tol 1.0}} {
    if {[llength $pts] < 3} { error "tdcmeas::transfer: fewer than 3 points" }
    foreach p $pts {
        if {[llength $p] != 3} { error "tdcmeas::transfer: point '$p' is not {t D sat}" }
        foreach v [lrange $p 0 1] {
            if {![string is double -strict $v]} { error "tdcmeas::transfer: '$v' is not a number" }
        }
    }
    set s [lsort -real -index 0 $pts]
    set last -1; set hi ""
    set i 0
    foreach p $s {
        lassign $p t D sat
        if {$sat} break
        if {$hi ne "" && $D < $hi - $tol - 1e-9} break
        if {$hi eq "" || $D > $hi} { set hi $D }
        set last $i
        incr i
    }
    if {$last < 1} { error "tdcmeas::transfer: the transfer is saturated or falling from its first input" }
    set in [lrange $s 0 $last]
    set t0 [lindex $in 0 0]; set t1 [lindex $in end 0]
    set D0 [lindex $in 0 1]; set D1 [lindex $in end 1]
    if {$D1 - $D0 <= 0} { error "tdcmeas::transfer: no code span in range" }
    set xs {}; set ys {}; set lv {}
    for {set k 1} {$k < [llength $in]} {incr k} {
        lassign [lindex $in [expr {$k-1}]] ta Da
        lassign [lindex $in $k] tb Db
        if {abs($Db - $Da) < 1e-9} continue
        set x [expr {0.5*($ta+$tb)}]
        lappend xs $x; lappend ys [expr {0.5*($Da+$Db)}]
        if {abs($Db - $Da) <= 1.0 + 1e-9} {
            lappend lv [list $x [expr {0.5*($Da+$Db)}]]
        } else {
            set sg [expr {$Db > $Da ? 1 : -1}]
            lappend lv [list $x [expr {$Da + 0.5*$sg}]] [list $x [expr {$Db - 0.5*$sg}]]
        }
    }
    if {[llength $xs] < 2} { error "tdcmeas::transfer: fewer than two code transitions" }
    lassign [tdcmeas::line $xs $ys] a b
    set inl 0.0
    foreach p $lv {
        lassign $p x y
        set e [expr {abs($y - ($a + $b*$x))}]
        if {$e > $inl} { set inl $e }
    }
    return [dict create range_ps $t1 fine_step_ps [expr {($t1-$t0)/double($D1-$D0)}] \
        inl_lsb $inl ntrans [llength $xs] a $a b $b]
}

# Read a conversions file: one conversion a line, "t_ps m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 .. qr0"
# (18 fields; '#' starts a comment line). Returns a list of {t m qm qr}. Errors on a missing or
# empty file and on any line that is not 18 fields of a number and 17 bits.
proc tdcmeas::read_conversions {file} {
    if {![file exists $file]} { error "tdcmeas::read_conversions: $file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set out {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 18} { error "tdcmeas::read_conversions: $file line $ln has [llength $f] fields, not 18" }
        set t [lindex $f 0]
        if {![string is double -strict $t]} { error "tdcmeas::read_conversions: $file line $ln: '$t' is not a number" }
        if {[catch {tdcmeas::bits [lrange $f 1 end] 17 "line $ln"} msg]} { error "tdcmeas::read_conversions: $file: $msg" }
        lappend out [list $t [lrange $f 1 4] [lrange $f 5 9] [lrange $f 10 17]]
    }
    if {![llength $out]} { error "tdcmeas::read_conversions: $file has no conversions" }
    return $out
}

# Balance point of an arbiter from {lead decision} pairs: the decision is 1 when the edge lead exceeds
# the balance. lo = the largest lead decided 0, hi = the smallest decided 1. When lo < hi the
# balance lies between them: mid = (lo + hi)/2, half = (hi - lo)/2, nviol = 0. When they overlap
# (a pair on the wrong side), mid is the threshold that leaves the fewest pairs on the wrong side,
# nviol that count and half the overlap (lo - hi)/2 as a negative number. When every decision is
# the same, lo or hi is "" and mid and half are "". Errors on no pairs or a decision not 0 or 1.
proc tdcmeas::balance {pairs} {
    if {![llength $pairs]} { error "tdcmeas::balance: no pairs" }
    set lo ""; set hi ""
    foreach p $pairs {
        lassign $p l d
        if {![string is double -strict $l]} { error "tdcmeas::balance: lead '$l' is not a number" }
        if {$d ne "0" && $d ne "1"} { error "tdcmeas::balance: decision '$d' is not 0 or 1" }
        if {$d == 0 && ($lo eq "" || $l > $lo)} { set lo $l }
        if {$d == 1 && ($hi eq "" || $l < $hi)} { set hi $l }
    }
    if {$lo eq "" || $hi eq ""} { return [dict create lo $lo hi $hi mid "" half "" nviol 0] }
    if {$lo < $hi} { return [dict create lo $lo hi $hi mid [expr {0.5*($lo+$hi)}] half [expr {0.5*($hi-$lo)}] nviol 0] }
    set best ""; set bestn 0
    set cands [lsort -real [lmap p $pairs {lindex $p 0}]]
    for {set i 0} {$i < [llength $cands]} {incr i} {
        set a [lindex $cands $i]
        set b [expr {$i + 1 < [llength $cands] ? [lindex $cands [expr {$i+1}]] : $a + 1.0}]
        set th [expr {0.5*($a+$b)}]
        set n 0
        foreach p $pairs { lassign $p l d; if {($l > $th) != $d} { incr n } }
        if {$best eq "" || $n < $bestn} { set best $th; set bestn $n }
    }
    return [dict create lo $lo hi $hi mid $best half [expr {0.5*($hi-$lo)}] nviol $bestn]
}

# Line figures of code transitions {t level} (input in ps, the code midway across the transition):
# least-squares line level = a + b*t, fine_step_ps = 1/b, inl_lsb = the largest distance of a
# transition from the line, in fine steps. Errors on fewer than two transitions or a slope that
# is not positive.
proc tdcmeas::line_figures {trans} {
    if {[llength $trans] < 2} { error "tdcmeas::line_figures: fewer than two transitions" }
    set xs {}; set ys {}
    foreach p $trans {
        if {[llength $p] != 2} { error "tdcmeas::line_figures: '$p' is not {t level}" }
        lassign $p x y
        foreach v [list $x $y] { if {![string is double -strict $v]} { error "tdcmeas::line_figures: '$v' is not a number" } }
        lappend xs $x; lappend ys $y
    }
    lassign [tdcmeas::line $xs $ys] a b
    if {$b <= 0} { error "tdcmeas::line_figures: the slope $b is not positive (transfer reversed)" }
    set inl 0.0
    foreach x $xs y $ys { set e [expr {abs($y - ($a + $b*$x))}]; if {$e > $inl} { set inl $e } }
    return [dict create a $a b $b fine_step_ps [expr {1.0/$b}] inl_lsb $inl n [llength $xs]]
}

# Longest REF-to-RRD interval (ps) of a word: RRD is the retimer's second flop, so an edge of REF
# just after a DCO edge reaches RRD two periods of the DCO (frequency f_hz) and the retimer's
# clock-to-rrd t_cq_ps later. Errors on a frequency or delay that is not a positive number.
proc tdcmeas::rrd_long_ps {f_hz t_cq_ps} {
    foreach v [list $f_hz $t_cq_ps] {
        if {![string is double -strict $v] || $v <= 0} { error "tdcmeas::rrd_long_ps: '$v' is not a positive number" }
    }
    return [expr {2.0e12/$f_hz + $t_cq_ps}]
}

# Fine bits that disagree with their own Vernier leads: qr = {qr7 .. qr0} read at the sample
# time, leads = the 8 edge leads (ps) of stages 1..8; qr_(j-1) must be 1 when lead_j exceeds
# the balance av and 0 below it; a lead within tol of av may read either way. Returns the count.
proc tdcmeas::fine_disagree {qr leads av tol} {
    tdcmeas::bits $qr 8 qr
    if {[llength $leads] != 8} { error "tdcmeas::fine_disagree: [llength $leads] leads, not 8" }
    foreach v [concat $leads [list $av $tol]] {
        if {![string is double -strict $v]} { error "tdcmeas::fine_disagree: '$v' is not a number" }
    }
    set n 0
    foreach l $leads j {0 1 2 3 4 5 6 7} {
        if {abs($l - $av) <= $tol} continue
        if {[lindex $qr [expr {7 - $j}]] != ($l > $av ? 1 : 0)} { incr n }
    }
    return $n
}

# Placement of conversions at boundaries of one arbiter: `leads` the edge lead (ps) of each boundary's
# nearest conversion, `bal` a tdcmeas::balance dict of that arbiter. A conversion sits within
# |lead - mid| + |half| of the balance; returns the largest over the boundaries. Errors when the
# balance is not bracketed.
proc tdcmeas::place_max {leads bal} {
    if {![llength $leads]} { error "tdcmeas::place_max: no leads" }
    if {[dict get $bal mid] eq ""} { error "tdcmeas::place_max: the balance is not bracketed" }
    set m 0.0
    foreach l $leads {
        if {![string is double -strict $l]} { error "tdcmeas::place_max: lead '$l' is not a number" }
        set m [expr {max($m, abs($l - [dict get $bal mid]) + abs([dict get $bal half]))}]
    }
    return $m
}

# Leads (ps) at which to place n conversions next, from a tdcmeas::balance dict (or "" for none
# yet): with no decision, spread over the prior window lo0 .. hi0; one-sided, `step` (ps, 6)
# apart past the bound; a bracket wider than `fine` (ps), n points splitting it evenly; a
# narrower one, just inside its decided-1 end (`hi` less a tenth of the bracket) plus `push`
# (ps), so that the conversion reads the code above the boundary where boundaries' balances
# differ a little.
proc tdcmeas::next_leads {bal n {lo0 -24.0} {hi0 0.0} {fine 0.8} {push 0.0} {step 6.0}} {
    if {![string is integer -strict $n] || $n < 1} { error "tdcmeas::next_leads: '$n' is not a count" }
    set lo ""; set hi ""
    if {$bal ne ""} { set lo [dict get $bal lo]; set hi [dict get $bal hi] }
    set out {}
    if {$lo eq "" && $hi eq ""} { set lo $lo0; set hi $hi0 }
    if {$lo eq ""} {
        for {set i 1} {$i <= $n} {incr i} { lappend out [expr {$hi - $step*$i}] }
        return $out
    }
    if {$hi eq ""} {
        for {set i 1} {$i <= $n} {incr i} { lappend out [expr {$lo + $step*$i}] }
        return $out
    }
    if {$hi < $lo} {
        set m [dict get $bal mid]
        for {set i 0} {$i < $n} {incr i} { lappend out [expr {$m + 0.3}] }
        return $out
    }
    if {$hi - $lo > $fine} {
        for {set i 1} {$i <= $n} {incr i} { lappend out [expr {$lo + ($hi - $lo)*$i/double($n + 1)}] }
        return $out
    }
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$hi - 0.1*($hi - $lo) + $push}] }
    return $out
}

# Finish margin (ps): the codes must be settled `setup_ps` before the sample edge at t_fall_ps
# (both from REF's rise); `dones` the REF-to-last-output-change times (ps) of the conversions.
# Returns t_fall - setup - the latest done. Errors on no conversion or a value not a number.
proc tdcmeas::finish_margin {dones t_fall_ps setup_ps} {
    if {![llength $dones]} { error "tdcmeas::finish_margin: no conversions" }
    foreach v [concat $dones [list $t_fall_ps $setup_ps]] {
        if {![string is double -strict $v]} { error "tdcmeas::finish_margin: '$v' is not a number" }
    }
    return [expr {$t_fall_ps - $setup_ps - [tcl::mathfunc::max {*}$dones]}]
}

# The first stage's lead at which a later stage's lead reaches `level`: `pairs` are {l1 lj} of
# many conversions (the Vernier's lead at stage 1 and at stage j, ps). Linear between the two
# pairs nearest `level` on either side of it in lj, or through the two nearest when every lj lies
# on one side. Errors on fewer than two pairs, a value not a number, or two equal lj.
proc tdcmeas::lead_at {pairs level} {
    if {[llength $pairs] < 2} { error "tdcmeas::lead_at: fewer than two pairs" }
    set lo ""; set hi ""
    foreach p $pairs {
        if {[llength $p] != 2} { error "tdcmeas::lead_at: '$p' is not {l1 lj}" }
        foreach v $p { if {![string is double -strict $v]} { error "tdcmeas::lead_at: '$v' is not a number" } }
        lassign $p a b
        if {$b <= $level && ($lo eq "" || $b > [lindex $lo 1])} { set lo $p }
        if {$b > $level && ($hi eq "" || $b < [lindex $hi 1])} { set hi $p }
    }
    if {$lo eq "" || $hi eq ""} {
        set s [lsort -real -command [list apply {{lv a b} {expr {abs([lindex $a 1] - $lv) < abs([lindex $b 1] - $lv) ? -1 : 1}}} $level] $pairs]
        lassign [lrange $s 0 1] lo hi
    }
    lassign $lo a1 b1; lassign $hi a2 b2
    if {$b1 == $b2} { error "tdcmeas::lead_at: two pairs with the same lead $b1" }
    return [expr {$a1 + ($a2 - $a1)*($level - $b1)/double($b2 - $b1)}]
}

# Fine-code transitions located from the Vernier's stage-node leads. `convs` is a list of
# {t dec leads} (input ps, decode dict, the 8 leads of stages 1..8, ps), `av` the Vernier
# arbiters' balance lead, `blist` the coarse boundaries (ps). The edge lead at stage 1 moves one for
# one with the input inside a coarse step; the later stages' leads do not (at tt a conversion at
# the top of a step placed stage 8's transition 2.5 ps earlier than one at the bottom). So for each
# stage j the stage-1 lead l1*(j) at which stage j reaches the balance is read from all
# conversions' {l1 lj} (tdcmeas::lead_at), and each conversion puts transition j of its step at
# t - l1 + l1*(j); it counts only inside its step (no boundary between t and it). The same
# (C, j) from several conversions is averaged. Returns {eqs spread}: eqs a list of {t j dec}
# (tdcmeas::calibrate_eqs), spread the largest disagreement (ps) of one transition.
proc tdcmeas::fine_locate {convs av blist} {
    if {![llength $convs]} { error "tdcmeas::fine_locate: no conversions" }
    foreach c $convs {
        if {[llength $c] != 3 || [llength [lindex $c 2]] != 8} { error "tdcmeas::fine_locate: '$c' is not {t decode leads(8)}" }
        foreach v [concat [lindex $c 0] [lindex $c 2]] {
            if {![string is double -strict $v]} { error "tdcmeas::fine_locate: '$v' is not a number" }
        }
    }
    set ls [list $av]
    for {set j 2} {$j <= 8} {incr j} {
        lappend ls [tdcmeas::lead_at [lmap c $convs {list [lindex $c 2 0] [lindex $c 2 [expr {$j - 1}]]}] $av]
    }
    set byk [dict create]
    foreach c $convs {
        lassign $c x dec lv
        foreach l1s $ls j {1 2 3 4 5 6 7 8} {
            set t [expr {$x - [lindex $lv 0] + $l1s}]
            if {[tdcmeas::same_step $blist $x $t]} { dict lappend byk "[dict get $dec C],$j" [list $t $dec] }
        }
    }
    return [tdcmeas::group_transitions $byk]
}

package provide tdcmeas 1.0

# 1 when no coarse boundary of blist lies between the input x and the transition t (ps)
proc tdcmeas::same_step {blist x t} {
    foreach b $blist { if {($b - $x)*($b - $t) < 0} { return 0 } }
    return 1
}

# Transitions grouped by coarse code and stage: byk maps "C,j" to {t dec} pairs; returns
# {eqs spread}, eqs {t j dec} sorted by t (the mean of one transition's locations) and spread
# the largest disagreement (ps) of one transition located from several conversions.
proc tdcmeas::group_transitions {byk} {
    set eqs {}; set spread 0.0
    dict for {key lst} $byk {
        set xs [lmap q $lst {lindex $q 0}]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
        lappend eqs [list [expr {[tcl::mathop::+ {*}$xs]/[llength $xs]}] [lindex [split $key ,] 1] [lindex $lst 0 1]]
    }
    return [list [lsort -real -index 0 $eqs] $spread]
}

