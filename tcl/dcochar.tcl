# dcochar: characterisation of the transistor DCO and its period model
# a larger code is a faster DCO; each bank line is the code bit inverted
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] freq.tcl]
namespace eval dcochar {
    # window placement: period estimate at tt (s), from bench dco at tt: top band all out,
    # one band LSB, one acquisition LSB and one tracking unit (within 10% from the top band to
    # band 0); the corner factor spans the spread of the fast and the slow bands
    variable est [dict create t0 0.160e-9 wb 9.8e-12 wacq 0.9e-12 wtrk 0.06e-12]
    variable fac [dict create tt {1.0 1.0} ss {1.42 1.64} ff {0.78 0.70}]
    variable settle 10e-9
    # the estimate's scale at this corner: raised once by a run whose windows came out short
    # (a temperature and supply that the process's factor does not cover)
    variable scale 1.0
    # the step ceiling's ratio of true to estimated period at a run's fastest point: lowered once
    # by a run that took fewer than 50 steps a cycle there (an estimate too long)
    variable tscale 1.0
}

# Logic code bits, MSB first.
proc dcochar::bits {val n} {
    if {![string is integer -strict $val] || $val < 0 || $val >= (1 << $n)} {
        error "dcochar::bits: '$val' is not a $n-bit code"
    }
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [expr {($val >> $k) & 1}] }
    return $out
}
# Thermometer code of the tracking bank (unit k on for k < val), MSB first.
proc dcochar::therm {val n} {
    if {![string is integer -strict $val] || $val < 0 || $val > $n} {
        error "dcochar::therm: '$val' is not a code of 0..$n"
    }
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [expr {$k < $val ? 1 : 0}] }
    return $out
}

# Period of the model at a code point. m: dict with t0_s wband_s {w5..w0} wacq_s wtrk_s.
# T = t0 + sum_i wband_i*(1 - b_i) + wacq*(31 - acq) + wtrk*(32 - trk)
proc dcochar::period {m band acq trk} {
    set b [dcochar::bits $band 6]
    dcochar::bits $acq 5
    dcochar::therm $trk 32
    set T [dict get $m t0_s]
    foreach w [dict get $m wband_s] bi $b { set T [expr {$T + $w * (1 - $bi)}] }
    expr {$T + [dict get $m wacq_s] * (31 - $acq) + [dict get $m wtrk_s] * (32 - $trk)}
}

# Window placement estimate of the period at a corner (s): generous at the slow end of each
# corner's spread, so that a window holds at least its cycles.
proc dcochar::t_est {process band acq trk} {
    variable est; variable fac; variable scale
    if {![dict exists $fac $process]} { error "dcochar::t_est: no corner '$process'" }
    set m [dict create t0_s [dict get $est t0] wacq_s [dict get $est wacq] wtrk_s [dict get $est wtrk] \
               wband_s [lmap k {5 4 3 2 1 0} {expr {(1 << $k) * [dict get $est wb]}}]]
    set T [dcochar::period $m $band $acq $trk]
    lassign [dict get $fac $process] kf ks
    # the factor moves from the fast end (top band) to the slow end (band 0, all in)
    set Tf [dict get $est t0]
    set Ts [dcochar::period $m 0 0 0]
    set x [expr {($T - $Tf) / ($Ts - $Tf)}]
    expr {$T * ($kf + ($ks - $kf) * $x) * $scale}
}

# The estimate's scale that a run's windows need: 1.0 when every window but the first (each
# {t0 t1}, with its period estimate in `ests`) holds nset settling and ncyc whole cycles of the
# rising edges `rises`; else 1.1 times the largest ratio of a window's mean edge spacing to its
# estimate, over the windows but the first with three edges or more. Errors when a short run
# has no such window.
proc dcochar::window_scale {rises windows ests nset ncyc} {
    if {[llength $windows] != [llength $ests]} { error "dcochar::window_scale: [llength $windows] windows, [llength $ests] estimates" }
    set short 0; set k ""
    foreach w [lrange $windows 1 end] T [lrange $ests 1 end] {
        lassign $w a b
        set c [lmap x $rises { expr {$x >= $a && $x <= $b ? $x : [continue]} }]
        if {[llength $c] - $nset - 1 < $ncyc} { set short 1 }
        if {[llength $c] < 3} continue
        set r [expr {([lindex $c end] - [lindex $c 0]) / ([llength $c] - 1) / $T}]
        if {$k eq "" || $r > $k} { set k $r }
    }
    if {!$short} { return 1.0 }
    if {$k eq ""} { error "dcochar::window_scale: windows short of their cycles, none with three edges" }
    return [expr {1.1 * max($k, 1.0)}]
}

# The ratio of true to estimated period at a run's fastest point when the run's largest step
# `tmax` gave fewer than 50 steps a cycle there, else "": the fastest point is the window but
# the first, with three edges or more, of the least mean edge spacing.
proc dcochar::step_ratio {rises windows ests tmax} {
    if {[llength $windows] != [llength $ests]} { error "dcochar::step_ratio: [llength $windows] windows, [llength $ests] estimates" }
    set best ""
    foreach w [lrange $windows 1 end] T [lrange $ests 1 end] {
        lassign $w a b
        set c [lmap x $rises { expr {$x >= $a && $x <= $b ? $x : [continue]} }]
        if {[llength $c] < 3} continue
        set p [expr {([lindex $c end] - [lindex $c 0]) / ([llength $c] - 1)}]
        if {$best eq "" || $p < [lindex $best 0]} { set best [list $p $T] }
    }
    if {$best eq "" || [lindex $best 0] >= 50.0 * $tmax} { return "" }
    return [expr {[lindex $best 0] / [lindex $best 1]}]
}

# Least-squares fit of the period model to points {band acq trk f_hz}, in relative error.
# Returns a dict: t0_s wband_s {w5..w0} wacq_s wtrk_s fit_ppm. Errors on a garbled point or on
# points that do not determine every weight.
proc dcochar::fit {points} {
    set A {}; set y {}
    foreach p $points {
        if {[llength $p] != 4} { error "dcochar::fit: point '$p' is not {band acq trk f}" }
        lassign $p b a t f
        if {![spice::isnum $f] || $f <= 0} { error "dcochar::fit: point '$p': '$f' is not a frequency" }
        set row [list 1.0]
        foreach bi [dcochar::bits $b 6] { lappend row [expr {1.0 - $bi}] }
        dcochar::bits $a 5; dcochar::therm $t 32
        lappend row [expr {31.0 - $a}] [expr {32.0 - $t}]
        # relative error: each row weighted by f (1/T)
        lappend A [lmap x $row {expr {$x * $f}}]
        lappend y 1.0
    }
    set n 9
    if {[llength $A] < $n} { error "dcochar::fit: [llength $A] points for $n weights" }
    # normal equations
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set M($i,$j) 0.0 }
    }
    foreach r $A yi $y {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $r $i]
            for {set j 0} {$j < $n} {incr j} { set M($i,$j) [expr {$M($i,$j) + $ri * [lindex $r $j]}] }
            set M($i,$n) [expr {$M($i,$n) + $ri * $yi}]
        }
    }
    set scale 0.0
    for {set i 0} {$i < $n} {incr i} { set scale [expr {max($scale, abs($M($i,$i)))}] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} { if {abs($M($r,$c)) > abs($M($p,$c))} { set p $r } }
        if {abs($M($p,$c)) < 1e-12 * $scale} {
            error "dcochar::fit: the points do not determine weight [lindex {t0 w5 w4 w3 w2 w1 w0 wacq wtrk} $c]"
        }
        if {$p != $c} {
            for {set j 0} {$j <= $n} {incr j} { set tmp $M($c,$j); set M($c,$j) $M($p,$j); set M($p,$j) $tmp }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set k [expr {$M($r,$c) / $M($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} { set M($r,$j) [expr {$M($r,$j) - $k * $M($c,$j)}] }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {$M($i,$n) / $M($i,$i)}] }
    set m [dict create t0_s [lindex $x 0] wband_s [lrange $x 1 6] wacq_s [lindex $x 7] wtrk_s [lindex $x 8]]
    set worst 0.0
    foreach p $points {
        lassign $p b a t f
        set e [expr {abs(1e6 * (1.0 / [dcochar::period $m $b $a $t] - $f) / $f)}]
        set worst [expr {max($worst, $e)}]
    }
    dict set m fit_ppm $worst
    return $m
}

# Codes nearest f0 from a ladder of bands measured at acquisition 15, tracking 16: pts is a list
# of {band acq trk f} (points at other codes are left out); the band is interpolated in period
# between the two ladder points that bracket f0, then the acquisition and tracking codes that
# close the rest, with wacq and wtrk the period of one code step there (s). Returns {band acq trk}.
proc dcochar::preset {pts f0 wacq wtrk} {
    foreach x [list $f0 $wacq $wtrk] {
        if {![spice::isnum $x] || $x <= 0} { error "dcochar::preset: '$x' is not a positive number" }
    }
    set lad {}
    foreach p $pts {
        if {[llength $p] != 4} { error "dcochar::preset: point '$p' is not {band acq trk f}" }
        lassign $p b a t f
        if {![spice::isnum $f] || $f <= 0} { error "dcochar::preset: point '$p': '$f' is not a frequency" }
        if {$a == 15 && $t == 16} { lappend lad [list $b [expr {1.0 / $f}]] }
    }
    set lad [lsort -integer -index 0 $lad]
    if {[llength $lad] < 2} { error "dcochar::preset: fewer than two bands at acquisition 15, tracking 16" }
    set T0 [expr {1.0 / $f0}]
    lassign [lindex $lad end] btop Ttop
    lassign [lindex $lad 0] blow Tlow
    if {$T0 > $Tlow} { error "dcochar::preset: [expr {$f0 / 1e9}] GHz is below the lowest band measured ($blow)" }
    set b4 $btop; set Tb $Ttop
    if {$T0 < $Ttop} {
        set Tb $Ttop
    } else {
        foreach p1 [lrange $lad 0 end-1] p2 [lrange $lad 1 end] {
            lassign $p1 b1 T1; lassign $p2 b2 T2
            if {$T1 >= $T0 && $T2 <= $T0} {
                if {$T1 <= $T2} { error "dcochar::preset: bands $b1 and $b2 are not in order" }
                set b4 [expr {int(round($b1 + ($b2 - $b1) * ($T1 - $T0) / ($T1 - $T2)))}]
                set Tb [expr {$T1 + ($T2 - $T1) * ($b4 - $b1) / double($b2 - $b1)}]
                break
            }
        }
    }
    set a4 [expr {max(0, min(31, 15 + int(round(($Tb - $T0) / $wacq))))}]
    set Ta [expr {$Tb - $wacq * ($a4 - 15)}]
    set t4 [expr {max(0, min(32, 16 + int(round(($Ta - $T0) / $wtrk))))}]
    return [list $b4 $a4 $t4]
}

# Tracking code nearest f0, from the frequency f at tracking code t and K_DCO (Hz a unit).
proc dcochar::trk_for {f t kdco f0} {
    foreach x [list $f $kdco $f0] {
        if {![spice::isnum $x] || $x <= 0} { error "dcochar::trk_for: '$x' is not a positive number" }
    }
    set t4 [expr {$t + int(round(($f0 - $f) / $kdco))}]
    expr {max(0, min(32, $t4))}
}

# Band and acquisition code nearest f0 (Hz) by a characterisation's period model (a dict with
# t0_s wband_s wacq_s wtrk_s): the band whose period at acquisition 15, tracking 16 lies nearest
# 1/f0, then the acquisition step there, scaled as the period squared (as in measure). Returns
# {band acq}, acq within 1..30 so that both neighbours exist.
proc dcochar::model_codes {m f0} {
    if {![spice::isnum $f0] || $f0 <= 0} { error "dcochar::model_codes: '$f0' is not a positive frequency" }
    set T0 [expr {1.0 / $f0}]
    set b ""
    for {set i 0} {$i < 64} {incr i} {
        set e [expr {abs([dcochar::period $m $i 15 16] - $T0)}]
        if {$b eq "" || $e < $be} { set b $i; set be $e }
    }
    set k [expr {$T0 / [dcochar::period $m 63 15 16]}]
    set wacq [expr {[dict get $m wacq_s] * $k * $k}]
    if {$wacq <= 0} { error "dcochar::model_codes: the acquisition step is not above 0" }
    set a [expr {15 + int(round(([dcochar::period $m $b 15 16] - $T0) / $wacq))}]
    return [list $b [expr {max(1, min(30, $a))}]]
}

# The codes nearest f0 (Hz) on transistors, from the period model m of a characterisation at this
# corner: a run at band and acquisition from model_codes, acquisition -1 and +1, tracking 12 and
# 20. The model is fitted far from most bands (ss, band 41: 2.7% slow); where the tracking range
# does not reach f0 from the nearest of the three, the model's t0 takes the measured period's
# error and a second run follows (three at most). Returns a dict band acq trk kdco_hz f_preset_hz
# runs f_hz ({band acq trk f} measured) cpu_min.
proc dcochar::codes_at {dir m f0} {
    set cpu0 $spice::cpu
    set fhz {}; set seen {}
    for {set run 1} {$run <= 3} {incr run} {
        lassign [dcochar::model_codes $m $f0] b a
        if {[list $b $a] in $seen} { break }
        lappend seen [list $b $a]
        set pts [list [list $b $a 16] [list $b $a 16] [list $b [expr {$a - 1}] 16] \
                     [list $b [expr {$a + 1}] 16] [list $b $a 12] [list $b $a 20]]
        set r [dcochar::run $dir codes$run $pts {ncyc 5 nset 3}]
        lassign [lmap x $r {dict get $x f}] fa fm fp f12 f20
        foreach p [lrange $pts 1 end] x $r { lappend fhz [list {*}$p [dict get $x f]] }
        set kdco [expr {($f20 - $f12) / 8.0}]
        if {$kdco <= 0} { error "dcochar::codes_at: tracking 20 ran no faster than 12 at band $b, acquisition $a" }
        set fn $fa; set an $a
        foreach ac [list [expr {$a - 1}] [expr {$a + 1}]] f [list $fm $fp] {
            if {abs($f - $f0) < abs($fn - $f0)} { set fn $f; set an $ac }
        }
        set t [dcochar::trk_for $fn 16 $kdco $f0]
        set res [dict create band $b acq $an trk $t kdco_hz $kdco f_preset_hz [expr {$fn + $kdco * ($t - 16)}] runs $run \
                     step_point [dcochar::steps $b $a $fm $fp $f12 $f20]]
        if {$t > 0 && $t < 32} { break }
        dict set m t0_s [expr {[dict get $m t0_s] + 1.0 / $fa - [dcochar::period $m $b $a 16]}]
    }
    return [dict merge $res [dict create f_hz $fhz cpu_min [expr {($spice::cpu - $cpu0) / 60.0}]]]
}

# The ring's own steps at band b, acquisition a: wacq_s from acquisition a - 1 and a + 1, wtrk_s
# from tracking 12 and 20 (s a step, each the period added by one more connected). Returns a dict
# band acq wacq_s wtrk_s.
proc dcochar::steps {b a fm fp f12 f20} {
    foreach x [list $fm $fp $f12 $f20] {
        if {![spice::isnum $x] || $x <= 0} { error "dcochar::steps: '$x' is not a positive frequency" }
    }
    set wa [expr {(1.0 / $fm - 1.0 / $fp) / 2.0}]
    set wt [expr {(1.0 / $f12 - 1.0 / $f20) / 8.0}]
    if {$wa <= 0 || $wt <= 0} { error "dcochar::steps: a faster code ran slower at band $b, acquisition $a" }
    return [dict create band $b acq $a wacq_s $wa wtrk_s $wt]
}

# Supply pushing in ppm per mV, from the frequencies at +dv and -dv (mV) about f.
proc dcochar::pushing {fp fm f dv_mv} {
    foreach x [list $fp $fm $f $dv_mv] {
        if {![spice::isnum $x] || $x <= 0} { error "dcochar::pushing: '$x' is not a positive number" }
    }
    expr {1e6 * ($fp - $fm) / (2.0 * $dv_mv) / $f}
}

# The deck of one run. points: list of {band acq trk ?dv?} (dv: supply offset of that window in
# volts); the first point is held from en's rise through the settling time and its window is
# the one discarded. opts: ncyc (measured cycles a window), nset (settling cycles after a code
# step), count (1: REF, retimer and integer counter on ck), fref (REF frequency, 250 MHz),
# settle (time before the first window, 10 ns). Returns {deck windows tmax}.
proc dcochar::deck {dir name points opts} {
    variable settle
    set now [expr {[dict exists $opts settle] ? [dict get $opts settle] : $settle}]
    set c [spice::corner]
    set vdd [dict get $c vdd]; set proc [dict get $c process]
    set ncyc [dict get $opts ncyc]; set nset [dict get $opts nset]
    set count [expr {[dict exists $opts count] && [dict get $opts count]}]
    set dnames [list d_en]; set lnames [list en]
    for {set k 5} {$k >= 0} {incr k -1} { lappend dnames d_band$k; lappend lnames band$k }
    for {set k 4} {$k >= 0} {incr k -1} { lappend dnames d_acq$k;  lappend lnames acq$k }
    for {set k 31} {$k >= 0} {incr k -1} { lappend dnames d_trk$k; lappend lnames trk$k }
    set rows {}
    set windows {}
    set ests {}
    set tmin 1.0
    set pwl [list 0 0.0]
    set first 1
    foreach p $points {
        lassign $p b a t dv
        if {$dv eq ""} { set dv 0.0 }
        set v [concat [dcochar::bits $b 6] [dcochar::bits $a 5] [dcochar::therm $t 32]]
        set T [dcochar::t_est $proc $b $a $t]
        lappend ests $T
        set tmin [expr {min($tmin, $T)}]
        if {$first} {
            # the discarded window: its code has been held since en rose
            lappend rows [concat 0 1 $v] [concat 1.0e-10 0 $v]
            set dur [expr {1.5 * $T}]
        } else {
            # the estimate may run up to 18% short before a window loses a cycle
            lappend rows [concat $now 0 $v]
            set dur [expr {($nset + $ncyc + 1.5) * $T * 1.10}]
        }
        # a supply step ramps in 50 ps at the window's start
        if {$dv != [lindex $pwl end]} {
            lappend pwl $now [lindex $pwl end] [expr {$now + 50e-12}] $dv
        }
        lappend windows [list $now [expr {$now + $dur}]]
        set now [expr {$now + $dur}]
        set first 0
    }
    set fh [open [file join $dir $name.vec] w]
    foreach r $rows {
        set v [lassign $r tt]
        # d_source reads plain decimals with a unit (it misreads exponents): write ns.
        puts $fh "[format %.6fns [expr {$tt * 1e9}]] [join [lmap x $v {expr {$x ? "1s" : "0s"}}] { }]"
    }
    close $fh
    set tstop [expr {$now + 5e-12}]
    set pw [join [lmap {x y} $pwl {format "%.6fn {vdd+%.4f}" [expr {$x * 1e9}] $y}] " "]
    set body {}
    lappend body "* supplies: DCO, bias, and the drivers and loads apart (power is the DCO's and the bias's);"
    lappend body "* a supply step moves all three, as the tile's supply would"
    lappend body "Vdco vdd 0 PWL($pw)" "Vbs vddb 0 PWL($pw)" "Vdrv vddl 0 PWL($pw)"
    lappend body "Xb vddb 0 en vbp vbn bias"
    lappend body "* the start from zero (uic) begins in the bias's off state (en low)"
    lappend body ".ic v(xb.enb)={vdd} v(vbp)={vdd} v(vbn)=0"
    lappend body "Xd vdd 0 en vbp vbn [lrange $lnames 1 end] ck ckb dco"
    if {$count} {
        lappend body "* ck load: the retimer and the integer counter, and one INVx2 for the edge-adjust input;"
        lappend body "* REF a 250 MHz sine through its source resistance, squared by the kit buffer"
        set fref [expr {[dict exists $opts fref] ? [dict get $opts fref] : 250e6}]
        lappend body "Vrf rfs 0 SIN([expr {$vdd / 2}] [expr {$vdd / 2}] $fref 0 0 -90)" \
            "Rrf rfs rfi {1k*rscale}" "Xbr 0 vddl rfi ref BUFx2_ASAP7_75t_L" \
            "Xrt vddl 0 ref ck rrd retimer" "Crrd rrd 0 {8f*cscale}" \
            "Xcn vddl 0 ck rrd q4 q3 q2 q1 q0 dco_count" "Xl0 0 vddl ck y0 INVx2_ASAP7_75t_L" "Cy0 y0 0 {cw}"
        foreach q {q4 q3 q2 q1 q0} { lappend body "Xq$q 0 vddl $q l$q INVx1_ASAP7_75t_L" "Cw$q $q 0 {cw}" }
        lappend body "Cwref ref 0 {cw}" "Cwrfi rfi 0 {cw}"
    } else {
        lappend body "* ck load: stands for the retimer (2 flops), the 5-bit TSPC counter with its capture"
        lappend body "* register, and the output block's edge-adjust inverter: 6 kit INVx2 inputs and 1 fF"
        for {set k 0} {$k < 6} {incr k} { lappend body "Xl$k 0 vddl ck y$k INVx2_ASAP7_75t_L" "Cy$k y$k 0 {cw}" }
        lappend body "Cl ck 0 {1f*cscale}"
    }
    lappend body "Cwck ck 0 {cw}" "Cwckb ckb 0 {cw}"
    lappend body "* the logic: vectors through dac_bridges (1 ps edges) into kit inverters"
    lappend body "Asrc \[[join $dnames { }]\] src"
    lappend body ".model src d_source(input_file=\"$name.vec\")"
    lappend body "Adac \[[join $dnames { }]\] \[[join [lmap n $lnames {string cat a_$n}] { }]\] dac"
    lappend body ".model dac dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd/2}] input_load=1e-15 t_rise=1e-12 t_fall=1e-12)"
    foreach n $lnames { lappend body "Xi_$n 0 vddl a_$n $n INVx1_ASAP7_75t_L" "Cw_$n $n 0 {cw}" }
    # largest step: T/50 of the run's fastest point, never above 8 ps (4 ps at ff), where longer
    # steps failed to converge at the ring's first edge (design failures, bias and DCO)
    # (the estimate runs up to 10% long near 4 GHz: the step is taken from 12% less)
    variable tscale
    set tmax [expr {min($tmin * $tscale / 1.12 / 50.0, $proc eq "ff" ? 4e-12 : 8e-12)}]
    set vecs "v(ck) v(xd.n1) i(vdco) i(vbs)"
    if {$count} { append vecs " v(rrd) v(q4) v(q3) v(q2) v(q1) v(q0)" }
    set ctl [list "tran 0.2p [format %.9e $tstop] 0 [format %.3e $tmax] uic" \
                 "set wr_singlescale" "set wr_vecnames" "wrdata $name.dat $vecs"]
    set parents [expr {$count ? {dco.sp dco_count.sp} : {dco.sp}}]
    set deck [spice::deck "DCO characterisation, run $name, corner [dict get $c corner]" \
                  $parents [join $body \n] $ctl "method=trap"]
    return [list $deck $windows $tmax $ests]
}

# Run one transient of code points in dir; returns one dict a point after the discarded first:
# f (Hz), drift_ppm (second half of the measured cycles against the first), p_dco, p_bias (W);
# with count, the last element is instead {count_errors captures}. A run whose windows come out
# short of their cycles (dcochar::window_scale), or whose fastest point took fewer than 50 steps
# a cycle (dcochar::step_ratio), is made once more with the estimate or the step corrected.
proc dcochar::run {dir name points opts} {
    variable scale; variable tscale
    file mkdir $dir
    set vdd [dict get [spice::corner] vdd]
    set half [expr {$vdd / 2.0}]
    lassign [dcochar::deck $dir $name $points $opts] deck windows tmax ests
    spice::run $dir $name $deck $name.dat
    set d [spice::read_wrdata [file join $dir $name.dat]]
    # periods from the ring's tap node n1, whose edges span more time steps than ck's, so
    # that the interpolated crossings scatter less (0.1 ps against 0.4 ps at 4 GHz, tt)
    set t [dict get $d time]; set v [dict get $d v(xd.n1)]
    set idco [dict get $d i(vdco)]; set ibs [dict get $d i(vbs)]
    set nset [dict get $opts nset]; set ncyc [dict get $opts ncyc]
    set rises [spice::crossings $t $v $half rise]
    set k [dcochar::window_scale $rises $windows $ests $nset $ncyc]
    set r [dcochar::step_ratio $rises $windows $ests $tmax]
    if {$k > 1.0 || $r ne ""} {
        if {[dict exists $opts rerun]} {
            error "dcochar::run: $name: after a second run, windows short ([format %.3f $k]) or steps coarse ($r) at estimate scale $scale, step ratio $tscale"
        }
        set scale [expr {$scale * $k}]
        if {$r ne ""} { set tscale [expr {$r / $k}] }
        puts [format "# %s: %s: estimate scale %.3f, step ratio %.3f, run again" $name \
            [expr {$k > 1.0 ? "windows short of their cycles (the ring slower than the estimate)" \
                 : "fewer than 50 steps a cycle at the fastest point (the ring faster than the estimate)"}] $scale $tscale]
        return [dcochar::run $dir $name $points [dict merge $opts {rerun 1}]]
    }
    set out {}
    foreach w [lrange $windows 1 end] p [lrange $points 1 end] {
        lassign $w a b
        set per [freq::period $t $v $half $a $b $nset $ncyc]
        set c [lrange [freq::rises $t $v $half $a $b] $nset end]
        set m0 [lindex $c 0]; set m1 [lindex $c end]
        # settling: mean period of the second half of the measured cycles against the first
        set h [expr {([llength $c] - 1) / 2}]
        set ta [expr {([lindex $c $h] - $m0) / $h}]
        set tb [expr {($m1 - [lindex $c end-$h]) / $h}]
        set drift [expr {1e6 * ($ta / $tb - 1.0)}]
        set dv [lindex $p 3]; if {$dv eq ""} { set dv 0.0 }
        set pd [expr {-($vdd + $dv) * [freq::mean $t $idco $m0 $m1]}]
        set pb [expr {-($vdd + $dv) * [freq::mean $t $ibs $m0 $m1]}]
        lappend out [dict create f [expr {1.0 / $per}] drift_ppm $drift p_dco $pd p_bias $pb]
    }
    if {[dict exists $opts count] && [dict get $opts count]} {
        set q [lmap n {q4 q3 q2 q1 q0} { dict get $d v($n) }]
        # counting is judged after the ring's start-up (2 ns after en)
        lappend out [freq::count_check $t [dict get $d v(ck)] $q [dict get $d v(rrd)] $half 2e-9]
    }
    return $out
}

# The integer counter on the DCO at one code point (the top band in the bench): REF at fref, the
# retimer and the counter on ck, from en's rise to tstop; captures are judged from t0 on (after
# the ring's start-up). No frequency is read. Returns {count_errors captures}.
proc dcochar::count {dir code fref t0 tstop} {
    file mkdir $dir
    set half [expr {[dict get [spice::corner] vdd] / 2.0}]
    set opts [dict create ncyc 0 nset 0 count 1 fref $fref settle [expr {$tstop - 5e-12}]]
    lassign [dcochar::deck $dir count [list $code] $opts] deck
    spice::run $dir count $deck count.dat
    set d [spice::read_wrdata [file join $dir count.dat]]
    set q [lmap n {q4 q3 q2 q1 q0} { dict get $d v($n) }]
    freq::count_check [dict get $d time] [dict get $d v(ck)] $q [dict get $d v(rrd)] $half $t0
}

# The characterisation (see the period model above). dir: run folder; codes: more points {band
# acq trk} for the first run, measured with the fit's own points (the fit uses them all).
proc dcochar::measure {dir {codes {}}} {
    set cpu0 $spice::cpu
    set f0 4.0e9
    # a ladder of bands at acquisition 15, tracking 16 (the band nearest 4 GHz at any corner, and
    # with 62, 61 and 31 every band weight), acquisition 0 and tracking 0 at the top band
    set pts1 {{63 15 16} {62 15 16} {61 15 16} {57 15 16} {51 15 16} {45 15 16} {39 15 16}
              {31 15 16} {63 0 16} {63 15 0}}
    foreach c $codes {
        if {[llength $c] != 3} { error "dcochar::measure: code point '$c' is not {band acq trk}" }
        if {$c ni $pts1} { lappend pts1 $c }
    }
    set r1 [dcochar::run $dir char1 [concat {{63 15 16}} $pts1] {ncyc 3 nset 2}]
    set res [dict create]
    set fhz {}
    foreach p $pts1 x $r1 { lappend fhz [list {*}$p [dict get $x f]] }
    set m [dcochar::fit $fhz]
    # an acquisition or tracking step adds more period in a slow band than at the top (the stage
    # after a loaded node switches on a slower ramp): about as the period squared (bench dco)
    set k [expr {(1.0 / $f0) / [dcochar::period $m 63 15 16]}]
    lassign [dcochar::preset $fhz $f0 [expr {[dict get $m wacq_s] * $k * $k}] \
                 [expr {[dict get $m wtrk_s] * $k * $k}]] b4 a4 t4
    # second run: the preset with tracking 16, acquisition +-1, tracking 12 and 20, the preset again
    # after another history (memory), and the supply at +-10 mV
    set a4 [expr {max(1, min(30, $a4))}]
    # (after a supply step the ring jumps, then the bias follows in about 0.7 ns: each supply is
    # held for one window more, which is left out)
    set pts2 [list [list $b4 $a4 16] [list $b4 $a4 16] [list $b4 [expr {$a4 - 1}] 16] \
                  [list $b4 [expr {$a4 + 1}] 16] [list $b4 $a4 12] [list $b4 $a4 20] \
                  [list $b4 $a4 16] [list $b4 $a4 16 0.010] [list $b4 $a4 16 0.010] \
                  [list $b4 $a4 16 -0.010] [list $b4 $a4 16 -0.010]]
    set r2 [dcochar::run $dir char2 $pts2 {ncyc 5 nset 3}]
    set r2 [lreplace [lreplace $r2 8 8] 6 6]
    lassign [lmap x $r2 {dict get $x f}] fa fm fp f12 f20 fb fvp fvm
    foreach p [lrange $pts2 1 6] x [lrange $r2 0 5] { lappend fhz [list {*}[lrange $p 0 2] [dict get $x f]] }
    set m [dcochar::fit $fhz]
    set kdco [expr {($f20 - $f12) / 8.0}]
    # named apart from the model's `steps` (modelrun::local_steps), which this point feeds
    dict set res step_point [dcochar::steps $b4 $a4 $fm $fp $f12 $f20]
    # the acquisition code nearest f0 of the three measured, then the tracking code from K_DCO
    set fn $fa
    foreach a [list [expr {$a4 - 1}] [expr {$a4 + 1}]] f [list $fm $fp] {
        if {abs($f - $f0) < abs($fn - $f0)} { set fn $f; set an $a }
    }
    if {[info exists an]} { set a4 $an }
    set t4 [dcochar::trk_for $fn 16 $kdco $f0]
    dict set res f_hz $fhz
    dict set res t0_s [dict get $m t0_s]
    dict set res wband_s [dict get $m wband_s]
    dict set res wacq_s [dict get $m wacq_s]
    dict set res wtrk_s [dict get $m wtrk_s]
    dict set res fit_ppm [dict get $m fit_ppm]
    dict set res band4 $b4
    dict set res acq4 $a4
    dict set res trk4 $t4
    dict set res kdco_hz $kdco
    dict set res kvdd_ppm_mv [dcochar::pushing $fvp $fvm $fb 10.0]
    dict set res cpu_min [expr {($spice::cpu - $cpu0) / 60.0}]
    # for the DCO bench: the acquisition step, the memory, the power and the settling at the preset
    dict set res acq_step_ppm [expr {1e6 * ($fp - $fm) / 2.0 / $fa}]
    dict set res memory_ppm [expr {1e6 * ($fb - $fa) / $fa}]
    dict set res f_preset_hz [expr {$fn + $kdco * ($t4 - 16)}]
    dict set res p_dco_w [dict get [lindex $r2 0] p_dco]
    dict set res p_bias_w [dict get [lindex $r2 0] p_bias]
    dict set res drift_ppm [tcl::mathfunc::max {*}[lmap x [concat $r1 $r2] {expr {abs([dict get $x drift_ppm])}}]]
    return $res
}

package provide dcochar 1.0
