# duty: duty cycle, settling, worst case, power and the count check
# duty at 50%-of-vdd crossings, rising to falling over the cycle
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice.tcl]
namespace eval duty {}

# Per-cycle duty: a list of {t_rise duty_pct} for each whole cycle of (t, v) at `level`.
proc duty::cycles {t v level} {
    set r [spice::crossings $t $v $level rise]
    set f [spice::crossings $t $v $level fall]
    if {[llength $r] < 2} { error "duty::cycles: [llength $r] rising crossings at $level, need 2 or more" }
    set out {}
    set j 0
    set nf [llength $f]
    for {set i 0} {$i < [llength $r] - 1} {incr i} {
        set r0 [lindex $r $i]; set r1 [lindex $r [expr {$i + 1}]]
        while {$j < $nf && [lindex $f $j] <= $r0} { incr j }
        if {$j >= $nf || [lindex $f $j] >= $r1} {
            error "duty::cycles: no falling crossing between rises at $r0 and $r1"
        }
        lappend out [list $r0 [expr {100.0 * ([lindex $f $j] - $r0) / ($r1 - $r0)}]]
    }
    return $out
}

# Mean duty (%) of the cycles that start in [t0, t1). Errors when none does.
proc duty::mean {cycles t0 t1} {
    set s 0.0; set n 0
    foreach c $cycles {
        lassign $c tr d
        if {$tr >= $t0 && $tr < $t1} { set s [expr {$s + $d}]; incr n }
    }
    if {$n == 0} { error "duty::mean: no cycle starts in \[$t0, $t1)" }
    return [expr {$s / $n}]
}

# Settling of a corrected duty. `win` is a window length (s). The final duty is the mean over
# the last window; the change is |final - mean of the window before|. Returns a dict:
#   final (%), change (%), settle (s: the earliest cycle start after `t0` from which the mean
#   over a window starting at every later cycle stays within `tol` (%) of final). Errors when the run is shorter than two windows
#   after t0.
proc duty::settle {cycles t0 win tol} {
    if {[llength $cycles] == 0} { error "duty::settle: no cycles" }
    set tend [lindex $cycles end 0]
    set tlast [expr {$tend - $win}]
    if {$tlast - $win < $t0} { error "duty::settle: run ends at $tend, too short for two windows of $win after $t0" }
    set final [duty::mean $cycles $tlast [expr {$tend + 1e-15}]]
    set prev [duty::mean $cycles [expr {$tlast - $win}] $tlast]
    # A window starts at every cycle; walk them backwards from the last whole one: settle is the
    # start of the earliest window of the unbroken run of windows within tol of final.
    set settle $tlast
    for {set i [expr {[llength $cycles] - 1}]} {$i >= 0} {incr i -1} {
        set ta [lindex $cycles $i 0]
        if {$ta < $t0} { break }
        if {$ta > $tlast} { continue }
        if {abs([duty::mean $cycles $ta [expr {$ta + $win}]] - $final) > $tol} { break }
        set settle $ta
    }
    return [dict create final $final change [expr {abs($final - $prev)}] settle $settle]
}

# Least or greatest of a list of numbers. Errors on an empty list or a non-number.
proc duty::extreme {which values} {
    if {$which ni {min max}} { error "duty::extreme: '$which' is not min or max" }
    if {[llength $values] == 0} { error "duty::extreme: no values" }
    foreach x $values {
        if {![spice::isnum $x]} { error "duty::extreme: '$x' is not a number" }
    }
    return [tcl::mathfunc::$which {*}$values]
}

# Mean of (t, y) over [t0, t1] by the trapezoid rule. Errors when fewer than two points lie inside.
proc duty::average {t y t0 t1} {
    if {[llength $t] != [llength $y]} { error "duty::average: [llength $t] times, [llength $y] values" }
    if {$t1 <= $t0} { error "duty::average: empty window \[$t0, $t1\]" }
    set s 0.0; set n 0; set tp {}; set yp {}
    foreach ti $t yi $y {
        if {$ti < $t0 || $ti > $t1} { continue }
        if {$tp ne ""} { set s [expr {$s + 0.5 * ($yi + $yp) * ($ti - $tp)}] }
        set tp $ti; set yp $yi; incr n
    }
    if {$n < 2} { error "duty::average: fewer than two points in \[$t0, $t1\]" }
    return [expr {$s / ($t1 - $t0)}]
}

# Value of (t, v) at time x by linear interpolation. Errors outside the waveform.
proc duty::at {t v x} {
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "duty::at: $x is outside the waveform" }
    set lo 0; set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set va [lindex $v $lo]; set vb [lindex $v $hi]
    if {$tb == $ta} { return $va }
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# Binary word at time x from a list of waveforms (MSB first), each bit 1 above `level`.
proc duty::word {t waves level x} {
    set w 0
    foreach v $waves { set w [expr {2 * $w + ([duty::at $t $v $x] > $level)}] }
    return $w
}

# Count check of a counter with a capture register. At every sample time (the clock's falling
# edges) `cnt` is the running count and `cap` the captured word; `capt` are the capture times
# (the first falling edge after each rrd rise), a subset of the sample times. Counts are modulo
# 2^bits. Errors: (1) a running count that is not the previous one plus one, from the second
# sample on; (2) a captured word that differs from the running count at the last capture before
# that sample, from the first sample after the first capture on. Returns the number of errors.
proc duty::count_errors {samples cnt cap capt bits} {
    set n [llength $samples]
    if {$n < 2} { error "duty::count_errors: $n samples" }
    if {[llength $cnt] != $n || [llength $cap] != $n} {
        error "duty::count_errors: $n samples, [llength $cnt] counts, [llength $cap] captured words"
    }
    if {[llength $capt] == 0} { error "duty::count_errors: no capture" }
    set mod [expr {1 << $bits}]
    set err 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $cnt $i] != ([lindex $cnt [expr {$i - 1}]] + 1) % $mod} { incr err }
    }
    set held ""
    set k 0
    for {set i 0} {$i < $n} {incr i} {
        set ts [lindex $samples $i]
        if {$held ne "" && [lindex $cap $i] != $held} { incr err }
        if {$k < [llength $capt] && abs([lindex $capt $k] - $ts) < 1e-15} {
            set held [lindex $cnt $i]; incr k
        }
    }
    if {$k != [llength $capt]} { error "duty::count_errors: capture time [lindex $capt $k] is not a sample time" }
    return $err
}

# Settling of a digital node after a clock edge: the time from `t0` until (t, v) last lies
# outside `tol` (V) of its value at `t1`, within [t0, t1]; 0 when it never leaves. Also the value
# at t1. Returns {t_settle v_final}. Errors when [t0, t1] holds fewer than two points.
proc duty::settle_time {t v t0 t1 tol} {
    if {[llength $t] != [llength $v]} { error "duty::settle_time: [llength $t] times, [llength $v] values" }
    if {$t1 <= $t0} { error "duty::settle_time: empty window \[$t0, $t1\]" }
    set vf [duty::at $t $v $t1]
    set last $t0; set n 0
    foreach ti $t vi $v {
        if {$ti < $t0 || $ti > $t1} { continue }
        incr n
        if {abs($vi - $vf) > $tol} { set last $ti }
    }
    if {$n < 2} { error "duty::settle_time: fewer than two points in \[$t0, $t1\]" }
    return [list [expr {$last - $t0}] $vf]
}

# Settled duty of a first-order approach, from three window means `gap` apart, the last window
# ending at the last cycle start: a, b, c. When b - a and c - b have the same sign and shrink
# (ratio r = (c - b)/(b - a) in (0, 1)), the limit is c + (c - b) r / (1 - r); when |c - b| is
# below `flat` (%) the run is taken as settled and the limit is c. Otherwise the run is still
# moving and this errors. Returns a dict: a b c ratio limit. Errors when the run is too short.
proc duty::extrapolate {cycles win gap flat} {
    if {[llength $cycles] == 0} { error "duty::extrapolate: no cycles" }
    if {$gap < $win} { error "duty::extrapolate: windows $gap apart overlap ($win long)" }
    set tend [expr {[lindex $cycles end 0] + 1e-15}]
    set m {}
    foreach k {2 1 0} {
        set tb [expr {$tend - $k * $gap}]
        set ta [expr {$tb - $win}]
        if {$ta < [lindex $cycles 0 0]} { error "duty::extrapolate: the run is too short for three windows $gap apart" }
        lappend m [duty::mean $cycles $ta $tb]
    }
    lassign $m a b c
    set d1 [expr {$b - $a}]; set d2 [expr {$c - $b}]
    set r [expr {$d1 == 0.0 ? 0.0 : $d2 / $d1}]
    if {abs($d2) < $flat} {
        set lim $c
    } elseif {$r > 0.0 && $r < 1.0} {
        set lim [expr {$c + $d2 * $r / (1.0 - $r)}]
    } else {
        error [format "duty::extrapolate: still moving and not a decay: windows %.3f %.3f %.3f %%" $a $b $c]
    }
    return [dict create a $a b $b c $c ratio $r limit $lim]
}

# Retimer check. Each REF edge (times `refe`) must give exactly one rrd edge (`rrde`) in the DCO
# period that starts on the second DCO rise (`ckr`) after the rise that took REF. A REF edge
# within `ap` (s) of a DCO rise may be taken at that rise or the next. REF edges whose last
# allowed period ends after `tend` are not judged. Returns a dict: cq (clock-to-rrd of each good
# edge, s), errors (list of {ref_edge rrd_edges}), n (REF edges judged).
proc duty::retimer_check {refe ckr rrde ap tend} {
    set cq {}; set bad {}; set n 0
    foreach re $refe {
        set after [lmap x $ckr { if {$x > $re - $ap} { set x } else continue }]
        lassign $after r0 r1 r2 r3
        set wins [list [list $r1 $r2]]
        if {$r0 ne "" && $r0 < $re + $ap} { lappend wins [list $r2 $r3] }
        set wend [lindex $wins end 1]
        if {$wend eq "" || $wend > $tend} { continue }
        incr n
        set e [lmap x $rrde { if {$x > $re && $x < $wend} { set x } else continue }]
        set k2 ""
        foreach w $wins {
            lassign $w wa wb
            if {[llength $e] == 1 && [lindex $e 0] >= $wa && [lindex $e 0] < $wb} { set k2 $wa }
        }
        if {$k2 eq ""} {
            lappend bad [list $re $e]
        } else {
            lappend cq [expr {[lindex $e 0] - $k2}]
        }
    }
    return [dict create cq $cq errors $bad n $n]
}

# Clock of period `tck` as PWL points {t v ...}: 0 until `t0`, then a cycle every tck with `tedge`
# ramps, its 50%-crossing high time duty/100 of tck, as a pulse source with rise = fall = tedge
# and width duty/100 tck - tedge. `plan` is a list of {duty t_end}: a cycle takes the duty of the
# first entry whose t_end lies after its start, and the clock ends with the last cycle that starts
# before the last t_end. Errors on a duty whose high or low time is not longer than the ramps,
# t_end not rising, or a missing or non-numeric entry.
proc duty::stepped_clock {tck tedge t0 vdd plan} {
    foreach {n x} [list tck $tck tedge $tedge t0 $t0 vdd $vdd] {
        if {![spice::isnum $x]} { error "duty::stepped_clock: $n '$x' is not a number" }
    }
    if {$tck <= 0 || $tedge <= 0 || $t0 < 0} { error "duty::stepped_clock: tck $tck, tedge $tedge or t0 $t0 out of range" }
    if {[llength $plan] == 0} { error "duty::stepped_clock: empty plan" }
    set prev $t0
    foreach p $plan {
        if {[llength $p] != 2} { error "duty::stepped_clock: plan entry '$p' is not {duty t_end}" }
        lassign $p d te
        if {![spice::isnum $d] || ![spice::isnum $te]} { error "duty::stepped_clock: plan entry '$p' is not numbers" }
        set hi [expr {$tck * $d / 100.0}]
        if {$hi <= $tedge || $tck - $hi <= $tedge} {
            error "duty::stepped_clock: duty $d% leaves a high or low time not longer than the $tedge s ramps"
        }
        if {$te <= $prev} { error "duty::stepped_clock: t_end $te does not follow $prev" }
        set prev $te
    }
    set pts [list 0 0]
    set k 0
    set ts $t0
    foreach p $plan {
        lassign $p d te
        set hi [expr {$tck * $d / 100.0}]
        while {$ts < $te} {
            foreach {t v} [list $ts 0 [expr {$ts + $tedge}] $vdd [expr {$ts + $hi}] $vdd [expr {$ts + $hi + $tedge}] 0] {
                lappend pts [format %.12g $t] $v
            }
            incr k
            set ts [expr {$t0 + $k * $tck}]
        }
    }
    if {[lindex $pts 2] == 0} { set pts [lrange $pts 2 end] }
    return $pts
}

# The cycles of a list of {t_rise duty} that start in [t0, t1). Errors when none does, or on an
# entry that is not two numbers.
proc duty::segment {cycles t0 t1} {
    foreach c [list $t0 $t1] {
        if {![spice::isnum $c]} { error "duty::segment: span end '$c' is not a number" }
    }
    set out {}
    foreach c $cycles {
        if {[llength $c] != 2 || ![spice::isnum [lindex $c 0]] || ![spice::isnum [lindex $c 1]]} {
            error "duty::segment: cycle '$c' is not {t_rise duty}"
        }
        if {[lindex $c 0] >= $t0 && [lindex $c 0] < $t1} { lappend out $c }
    }
    if {[llength $out] == 0} { error "duty::segment: no cycle starts in \[$t0, $t1)" }
    return $out
}

# Least and greatest mean over `win` of the windows that start at a cycle in [t0, t1 - win] and
# end by t1: the swing of a duty that does not settle. Returns {min max}. Errors when no window
# fits, or on an entry that is not two numbers.
proc duty::window_range {cycles t0 t1 win} {
    if {![spice::isnum $win] || $win <= 0} { error "duty::window_range: window '$win' is not a positive number" }
    set starts [lmap c [duty::segment $cycles $t0 [expr {$t1 - $win + 1e-15}]] { lindex $c 0 }]
    set m [lmap ta $starts { duty::mean $cycles $ta [expr {$ta + $win}] }]
    return [list [tcl::mathfunc::min {*}$m] [tcl::mathfunc::max {*}$m]]
}

package provide duty 1.0

# The duty benches' top level: the clock source `vck` (a PWL or pulse, without its name and nodes)
# through 1 kohm and a kit buffer, en through its own, the bias, the corrector and buffer into the
# 50 fF spine, wire loads on the nets between. Errors on an empty source.
proc duty::bench_body {vck} {
    if {[string trim $vck] eq ""} { error "duty::bench_body: no clock source" }
    return [string map [list @VCK@ $vck] {
Vdd vdd 0 {vdd}
Vdo vdo 0 {vdd}
* clock: 20 ps edges, source resistance, kit buffer
Vck cks 0 @VCK@
Rck cks cki {1k*rscale}
Xbc 0 vdd cki ck BUFx2_ASAP7_75t_L
* enable: rises at 2.55 ns through its own kit buffer
Ven ens 0 pulse(0 {vdd} 2.54n 20p 20p 1 2)
Ren ens eni {1k*rscale}
Xbe 0 vdd eni en BUFx2_ASAP7_75t_L
* amplifier bias: the IP's bias block, enabled from the start, on the bench supply
Xbias vdd 0 vdd vbp vbn bias
Xo vdo 0 vbn ck en out clkout
Cspine out 0 {50f*cscale}
Cw1 ck 0 {cw}
Cw2 en 0 {cw}
Cw3 cki 0 {cw}
Cw4 eni 0 {cw}
}]
}

# Jobs on at most `workers` processes at once. jobs: a list of {name argv} (argv: the command
# and its arguments, started with this process's environment, its output and error output
# read). Once a job fails no other starts; the running ones finish. Returns a dict name ->
# output; errors with every failed job's name and output. Errors on a name given twice or a
# worker count that is not a whole number of 1 or more.
namespace eval duty { variable live 0; variable queue {}; variable failed {}; variable out }

# One worker of a duty bench (`tclsh bench/BENCH.tcl run DIR NAME`): runs DIR/NAME.sp, writing
# run.dat. Errors, naming the bench who, when the deck is missing.
proc duty::worker {who dir name} {
    set f [file join $dir $name.sp]
    if {![file exists $f]} { error "$who: $f is missing" }
    set fh [open $f r]; set text [read $fh]; close $fh
    spice::run $dir $name $text {run.dat}
}
proc duty::pool {jobs workers} {
    variable live; variable queue; variable failed; variable out
    if {![string is integer -strict $workers] || $workers < 1} { error "duty::pool: '$workers' workers" }
    foreach j $jobs {
        if {[llength $j] != 2 || [llength [lindex $j 1]] == 0} { error "duty::pool: job '$j' is not {name argv}" }
    }
    set names [lmap j $jobs {lindex $j 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} { error "duty::pool: a job name given twice" }
    if {$live} { error "duty::pool: a pool is running" }
    array unset out
    set queue $jobs; set failed {}
    duty::pool_start $workers
    while {$live > 0} { vwait duty::live }
    set res [dict create]
    foreach n $names { if {[info exists out($n)]} { dict set res $n $out($n) } }
    if {[llength $failed]} { error "duty::pool: [join $failed "; "]" }
    return $res
}
proc duty::pool_start {workers} {
    variable live; variable queue; variable failed; variable out
    while {$live < $workers && [llength $queue] && ![llength $failed]} {
        set queue [lassign $queue job]
        lassign $job name argv
        set out($name) ""
        if {[catch {open "|[list {*}$argv] 2>@1" r} ch]} {
            lappend failed "$name: $ch"
            break
        }
        fconfigure $ch -blocking 0
        fileevent $ch readable [list duty::pool_read $ch $name $workers]
        incr live
    }
}
proc duty::pool_read {ch name workers} {
    variable live; variable failed; variable out
    append out($name) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} msg]} { lappend failed "$name: [string trim $out($name)] ($msg)" }
    incr live -1
    duty::pool_start $workers
}
