# loop: bench loop at one corner (argument full: bench loop_full)
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl lock.tcl]

namespace eval loop {
    variable here [file dirname [file normalize [info script]]]
    variable fref 250e6
    variable fcw 16
    # logic: preset mode, re-zero at REF falling edge START_CYC
    variable logic_fixed [dict create MODE 1 FCW 16 F_REF_HZ 250e6 ALPHA 0.08984375 \
        RHO 0.002197265625 GEAR_MAX 24 GEAR_THR_UI 0.0 LOCK_THR_UI 0.0625 LOL_THR_UI 0.25 \
        START_CYC 2 FINE_EN 1]
    variable offs {C0P0 C0P1 C1P0 C1P1 C2P0 C2P1 C3P0 C3P1 C4P0 C4P1}
    # runs: cycles after the re-zero; the settling run's start; the step
    variable n_settle 40
    variable n_tr 10
    variable phase_err_ui 0.3
    variable step_ui 0.35
    variable step_after 3
    # word of the ten-cycle run by corner (16 elsewhere): at ss word 8, where the TDC's input is
    # longest (two 2 GHz periods and the slowest retimer); there the REF step comes early, so
    # that the input grows towards its end
    variable tr_words {ss 8}
    # ten-cycle run: REF idle (low) until td_pre; the pre-run fits the ring's rising edges of
    # the last fit_ns before it (at 4 GHz; as many periods at other words). A fit in the start-up put the tt start 0.17 UI off its lock
    # point, and at ss the ring still moved 7285 ppm in the 2 ns before 6 ns: 10 ns, as the DCO
    # bench settles.
    variable td_pre 10.0e-9
    variable fit_ns 2.0
    variable settle_ppm 2000.0
    # settling run: REF from td_settle; retimer delay (tap buffer and retimer, ck to rrd) taken
    # for its lock point, which only sets where its phase error starts
    variable td_settle 0.75e-9
    variable t_rt_settle 50e-12
    # logic reset release; largest time step. Nearly every step sits at the ceiling (the charge
    # test of the truncation error never acts on femtofarad nodes), so the ceiling sets the
    # accuracy: the transistor ring's period grew 6600 ppm from 3 to 4.8 ps at tt, so the
    # transistor runs keep 3 ps. The settling run (behavioural DCO) steps at a fifth of the
    # TDC's stage delay at every corner; at a third (7 ps at tt, 5 ps at ff) it stopped on
    # "timestep too small" (design failures, "The step ceiling is the accuracy control")
    variable t_rst 0.2e-9
    variable tmax 3e-12
    variable stage_steps 5.0
    # CPU seconds of this bench's ngspice runs
    variable cpu_s 0.0
}

# Bus names, MSB first.
proc loop::bus {name hi} {
    set out {}
    for {set i $hi} {$i >= 0} {incr i -1} { lappend out $name$i }
    return $out
}

# The logic's parameters (preset mode) from the two characterisations: dco (tcl/dcochar.tcl:
# band4 acq4 trk4 kdco_hz) and tdc (tcl/tdcchar.tcl: kcf delta_ps off {10} off_r0). Errors on a
# missing or non-numeric figure.
proc loop::presets {dco tdc} {
    variable logic_fixed; variable offs; variable fref
    foreach k {band4 acq4 trk4 kdco_hz} { loop::need "the DCO figures" $dco $k }
    foreach k {kcf delta_ps off_r0} { loop::need "the TDC figures" $tdc $k }
    set ov [loop::offsets $tdc]
    foreach k {band4 acq4 trk4} {
        if {![string is integer -strict [dict get $dco $k]]} { error "loop::presets: $k '[dict get $dco $k]' is not a code" }
    }
    if {[dict get $tdc delta_ps] <= 0} { error "loop::presets: delta_ps '[dict get $tdc delta_ps]' is not above 0" }
    set p [dict merge $logic_fixed [dict create BAND [dict get $dco band4] ACQ [dict get $dco acq4] \
        TRK [dict get $dco trk4] K_DCO_HZ [dict get $dco kdco_hz] K_CF [dict get $tdc kcf] \
        T_REF_DELTA [expr {1e12 / $fref / [dict get $tdc delta_ps]}] OFF_R0 [dict get $tdc off_r0]]]
    foreach k $offs v $ov { dict set p OFF_$k $v }
    return $p
}

# The ten (c, parity) offsets of the TDC figures in the order c0p0 c0p1 .. c4p1: `off` is that
# list, or a dict keyed c0p0 .. c4p1. Errors on anything else.
proc loop::offsets {tdc} {
    variable offs
    if {![dict exists $tdc off]} { error "loop: the TDC figures have no off" }
    set o [dict get $tdc off]
    set keys [lmap k $offs {string tolower $k}]
    if {[llength $o] == 20 && [lsort [dict keys $o]] eq [lsort $keys]} {
        set o [lmap k $keys {dict get $o $k}]
    }
    if {[llength $o] != 10} { error "loop: the TDC figures: off = '$o' is not 10 number(s)" }
    foreach x $o { if {![spice::isnum $x]} { error "loop: the TDC figures: off = '$o' is not a number" } }
    return $o
}

# Error unless dict d holds key k as n numbers.
proc loop::need {what d k {n 1}} {
    if {![dict exists $d $k]} { error "loop: $what have no $k" }
    set v [dict get $d $k]
    if {[llength $v] != $n} { error "loop: $what: $k = '$v' is not $n number(s)" }
    foreach x $v { if {![spice::isnum $x]} { error "loop: $what: $k = '$v' is not a number" } }
}

# Period (s) of the DCO's fitted model at logic codes (tcl/dcochar.tcl, "Period model"):
#   T = t0 + sum_i wband_i (1 - b_i) + wacq (31 - acq) + wtrk (32 - trk)
proc loop::period {dco band acq trk} {
    foreach k {t0_s wacq_s wtrk_s} { loop::need "the DCO figures" $dco $k }
    loop::need "the DCO figures" $dco wband_s 6
    set T [dict get $dco t0_s]
    foreach w [dict get $dco wband_s] i {5 4 3 2 1 0} { set T [expr {$T + $w * (1 - (($band >> $i) & 1))}] }
    return [expr {$T + [dict get $dco wacq_s] * (31 - $acq) + [dict get $dco wtrk_s] * (32 - $trk)}]
}

# The DCO figures with the period model made to agree with the ring at the preset codes: T0 moved
# so that T(preset) = 1 / f_preset_hz, and the tracking unit's weight from K_DCO measured there
# (settled windows, tracking 12 and 20): wtrk = K_DCO / f^2. The fit over the whole code space
# (fit_ppm) can miss the preset by thousands of ppm and the tracking step by a factor; the loop
# runs at the preset, so the run's model holds the ring's frequency and gain there, and the
# fit's band and acquisition weights elsewhere.
proc loop::dco_local {dco} {
    foreach k {band4 acq4 trk4 f_preset_hz kdco_hz} { loop::need "the DCO figures" $dco $k }
    set f [dict get $dco f_preset_hz]
    if {$f <= 0 || [dict get $dco kdco_hz] <= 0} { error "loop::dco_local: f_preset_hz or kdco_hz is not above 0" }
    set d [dict replace $dco wtrk_s [expr {[dict get $dco kdco_hz] / ($f * $f)}]]
    set T [loop::period $d [dict get $dco band4] [dict get $dco acq4] [dict get $dco trk4]]
    return [dict replace $d t0_s [expr {[dict get $dco t0_s] + 1.0 / $f - $T}]]
}

# REF: a 250 MHz sine (a crystal oscillator's output), low until td, rising through vdd/2 at
# td + Tref/4 + k Tref; from the REF peak at tc (a quarter period before a falling crossing) its
# edges come tau later (a phase step, smooth over ~0.4 ns, where the sine is far above the
# buffer's threshold). A sine has no corners: a pulse source's corners stopped this deck
# (docs/failures.md). The source resistance leads to the REF pin ref_in.
proc loop::ref_lines {td tau tc} {
    variable fref
    set w [expr {2.0 * acos(-1.0) * $fref}]
    set ph [expr {$w * $tau}]
    return [list "Bref refs 0 V = {vdd/2} - {vdd/2} * cos([format %.9g $w] * max(time - [format %.12g $td], 0)\
 - [format %.9g $ph] * (0.5 + 0.5 * tanh((time - [format %.12g $tc]) / 100e-12)))" \
        "Rref refs ref_in {100*rscale}"]
}

# REF pin's rising crossing k (s) for a REF that starts at td.
proc loop::ref_edge {td k} {
    variable fref
    return [expr {$td + (0.25 + $k) / $fref}]
}

# Lines common to both decks: supply, the logic's reset, the codes' gate loads and adc_bridges,
# the logic (d_cosim, image `vvp` in the run folder; ngspice lower-cases the string, so it is
# named relative to the folder), the dac_bridges and kit inverters that drive en, fine_en and
# (kit lines 1) the bank lines. `din` are the logic's input nets (digital nets d_<name> come from
# adc_bridges on analog nets `codes`), `dout` its output names.
proc loop::common_lines {vvp codes din kit_banks} {
    variable t_rst
    set banks [concat [loop::bus band 5] [loop::bus acq 4] [loop::bus trk 31]]
    set L [list "Vdd vdd 0 PWL(0 0 200p {vdd})" \
        "* the logic's reset: released after the supply has come up" \
        "Vrst rsts 0 PWL(0 0 [format %.12g $t_rst] 0 [format %.12g [expr {$t_rst + 20e-12}]] {vdd})" \
        "Rrst rsts rst_a {1k*rscale}" "Crst rst_a 0 {0.5f*cscale}"]
    foreach c $codes { lappend L "Cl_$c $c 0 {0.5f*cscale}" }
    set ain [concat ref_in rst_a $codes]
    lappend L "aadc \[$ain\] \[[lmap x $ain {string cat d_ $x}]\] adc1" \
        ".model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"
    set dout [concat o_en o_fine_en [lmap x $banks {string cat o_ $x}] o_lock o_lol]
    lappend L "actl \[$din\] \[$dout\] ctl" \
        ".model ctl d_cosim(simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1e-12)"
    # each analog line is the complement of the logic's bit (high connects a capacitor); en and
    # fine_en are wanted at the logic's sense, so their bridges take the complement
    set dac_in {~o_en ~o_fine_en}; set lv {l_en l_fine_en}
    if {$kit_banks} {
        foreach b $banks { lappend dac_in o_$b; lappend lv l_$b }
    } else {
        foreach b $banks { lappend dac_in ~o_$b; lappend lv $b }
    }
    lappend L "adac \[$dac_in\] \[$lv\] dac1" \
        ".model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)"
    set drv {en fine_en}
    if {$kit_banks} { set drv [concat $drv $banks] }
    foreach b $drv { lappend L "xd_$b 0 vdd l_$b $b INVx1_ASAP7_75t_L" "Cw_$b $b 0 {cw}" }
    return $L
}

# Body of the transistor deck (every block: spice/adpll.sp), REF from td with a step tau at tc.
proc loop::body_tr {vvp td tau tc} {
    set banks [concat en fine_en [loop::bus band 5] [loop::bus acq 4] [loop::bus trk 31]]
    set codes [concat [loop::bus m 3] [loop::bus qm 5] [loop::bus qr 7] [loop::bus q 4]]
    set codes [lsearch -all -inline -not -exact $codes qm0]
    set din [lmap x [concat ref_in rst_a $codes] {string cat d_ $x}]
    set L [concat [loop::ref_lines $td $tau $tc] [loop::common_lines $vvp $codes $din 1]]
    lappend L "xtop vdd 0 ref_in clk_out $banks $codes rrd adpll" \
        "* the tile's clock spine" "Cspine clk_out 0 {50f*cscale}"
    return [join $L \n]
}

# Body of the settling run's deck: the DCO model (Verilog-A, .model dcom with parameters `va`)
# behind the DCO's own tap buffers, the counter's behaviour inside the logic's d_cosim image, and
# the REF buffer, bias, retimer, TDC and output path on transistors, wired as spice/adpll.sp.
proc loop::body_settle {vvp va td} {
    set codes [concat [loop::bus m 3] [loop::bus qm 5] [loop::bus qr 7]]
    set codes [lsearch -all -inline -not -exact $codes qm0]
    # the image's input vector: REF, reset, the DCO tap and rrd (for the counter), the TDC code
    set din [concat d_ref_in d_rst_a d_ck d_rrd [lmap x $codes {string cat d_ $x}]]
    set L [concat [loop::ref_lines $td 0.0 0.0] [loop::common_lines $vvp $codes $din 0]]
    set lines [concat [loop::bus band 5] [loop::bus acq 4] [loop::bus trk 31]]
    set pars {}
    dict for {k v} $va { lappend pars "[string tolower $k]=$v" }
    lappend L "aadc2 \[ck rrd\] \[d_ck d_rrd\] adc1" \
        "* REF input buffer (as spice/adpll.sp)" \
        "xrin1 0 vdd ref_in refn INVx2_ASAP7_75t_L" "xrin2 0 vdd refn ref INVx2_ASAP7_75t_L" \
        "Cw_refn refn 0 {cw}" "Cw_ref ref 0 {cw}" \
        "xbias vdd 0 en vbp vbn bias" \
        "* the DCO's behaviour: the fitted period at this corner, phase integrated" \
        "Ndco vdd 0 en $lines ckm ckbm ph per dcom" \
        ".model dcom dco ([join $pars])" \
        "* the DCO's tap buffers (spice/dco.sp): ck is driven as the ring's tap drives it" \
        "xo1 0 vdd ckm m INVx1_ASAP7_75t_L" "xo2 0 vdd m ck INVx2_ASAP7_75t_L" \
        "xo3 0 vdd ck ckb INVx1_ASAP7_75t_L" \
        "Cw_m m 0 {cw}" "Cw_ck ck 0 {cw}" "Cw_ckb ckb 0 {cw}" \
        "* the counter's clock and capture inputs: its TSPC flops' gate load" \
        "Cl_cnt ck 0 {2f*cscale}" \
        "xret vdd 0 ref ck rrd retimer" \
        "xtdc vdd 0 ref rrd fine_en $codes tdc" \
        "xout vdd 0 vbn ck en clk_out clkout" \
        "Cw_rrd rrd 0 {cw}" "Cw_vbp vbp 0 {cw}" "Cw_vbn vbn 0 {cw}" \
        "* the tile's clock spine" "Cspine clk_out 0 {50f*cscale}"
    return [join $L \n]
}

# Control lines: gear order 2 (trap rings numerically in these decks at ff and stopped the
# transistor loop at 65 ns at tt: design review L3, docs/failures.md), the ordinary truncation
# tolerance (XSPICE would cut it to a seventh), the largest step (3 ps unless given).
proc loop::control {tstop vecs {tmax ""}} {
    if {$tmax eq ""} { set tmax $loop::tmax }
    return [list "set xtrtol=7" \
        "tran 1p [format %.6gn [expr {$tstop * 1e9}]] 0 [format %.3gp [expr {$tmax * 1e12}]] uic" \
        "rusage traniter tranpoints trantime" \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop.dat $vecs"]
}
proc loop::options {} { return "method=gear maxord=2" }
# The transistor decks add 1 Tohm from every node to ground and a 10 pA current tolerance (as
# bench tdc), and solve with ngspice's own sparse solver, not KLU (loop::write_tr): a dynamic
# counter flop's inner node, left with no path while both its devices are off, made the matrix
# singular at a strobe, and under KLU the ff ten-cycle run still stopped there on "timestep too
# small" with the shunt and the tolerance (0.7 pA at the supply, against nA of leakage).
proc loop::options_tr {} { return "[loop::options] rshunt=1e12 abstol=1e-11" }

# Largest time step (s) of the settling run from the TDC's stage delay ts_ps (ps): the same
# fraction of a stage at every corner. Errors unless ts_ps is a number above 0.
proc loop::ceiling {ts_ps} {
    variable stage_steps
    if {![spice::isnum $ts_ps] || $ts_ps <= 0} { error "loop::ceiling: stage delay '$ts_ps' ps is not a number above 0" }
    return [expr {$ts_ps * 1e-12 / $stage_steps}]
}

# The ring's rising edges in (t1 - span, t1]: least-squares line through them, as {t_last T}
# (the line's value at the last edge, its slope). Errors with fewer than 3 edges there.
proc loop::edge_fit {edges t1 span} {
    set e {}
    foreach x $edges { if {$x > $t1 - $span && $x <= $t1} { lappend e $x } }
    set n [llength $e]
    if {$n < 3} { error "loop::edge_fit: $n DCO edges in the [format %.3g [expr {$span * 1e9}]] ns before [format %.4g [expr {$t1 * 1e9}]] ns, fewer than 3" }
    set sk 0.0; set st 0.0; set skk 0.0; set skt 0.0
    set k 0
    foreach x $e {
        set sk [expr {$sk + $k}]; set st [expr {$st + $x}]
        set skk [expr {$skk + $k * $k}]; set skt [expr {$skt + $k * $x}]
        incr k
    }
    set T [expr {($n * $skt - $sk * $st) / ($n * $skk - $sk * $sk)}]
    set a [expr {($st - $T * $sk) / $n}]
    return [list [expr {$a + $T * ($n - 1)}] $T]
}

# Error unless the ring's period over the two halves of (t1 - span, t1] agrees within
# settle_ppm: a ring still starting cannot be extrapolated to the lock point.
proc loop::settled {edges t1 span} {
    variable settle_ppm
    lassign [loop::edge_fit $edges [expr {$t1 - $span / 2.0}] [expr {$span / 2.0}]] - Ta
    lassign [loop::edge_fit $edges $t1 [expr {$span / 2.0}]] - Tb
    set d [expr {1e6 * abs($Tb - $Ta) / $Tb}]
    if {$d > $settle_ppm} {
        error "loop: the ring's period moved [format %.0f $d] ppm within [format %.3g [expr {$span * 1e9}]] ns before [format %.4g [expr {$t1 * 1e9}]] ns: still starting"
    }
    return $d
}

# Retimer delay: the first rrd rising edge after `after`, less the last DCO rising edge before
# it. Errors when either is missing.
proc loop::retimer_delay {rrd ck after} {
    set r ""
    foreach x $rrd { if {$x > $after} { set r $x; break } }
    if {$r eq ""} { error "loop::retimer_delay: no rrd edge after [format %.4g [expr {$after * 1e9}]] ns" }
    set c ""
    foreach x $ck { if {$x < $r} { set c $x } }
    if {$c eq ""} { error "loop::retimer_delay: no DCO edge before the rrd edge at $r s" }
    return [expr {$r - $c}]
}

# Lock point: time from the REF pin's edge to the DCO's rising edge at which the logic's phase
# error is zero. The TDC's calibration makes D delta the interval from the REF pin to rrd
# (docs/tdc.md), rrd comes one period plus the retimer's delay t_rt after that DCO edge, and
# phi_E = 0 where D delta / T is 1/2 modulo 1: dt = (T/2 - t_rt) modulo T.
proc loop::lock_dt {T t_rt} {
    set x [expr {$T / 2.0 - $t_rt}]
    return [expr {$x - $T * floor($x / $T)}]
}

# REF start td (s) of a transistor run that puts the ring's first rising edge after REF edge k0
# dt after that edge: the ring's edges are t_a + j T (edge_fit of the pre-run, up to td_pre);
# td is the first such start at or after td_pre (the runs are equal up to td_pre).
proc loop::ref_start {t_a T dt k0 td_pre} {
    set off [loop::ref_edge 0.0 $k0]
    set j [expr {ceil(($td_pre + $dt + $off - $t_a) / $T)}]
    return [expr {$t_a + $j * $T - $dt - $off}]
}

# REF-to-ring interval (s) for the logic's phase error to read `late` UI: the pre-run's first
# conversion read eps0 (the logic's eps = D N / (T_ref/delta), whose fraction less 1/2 is its
# phase error) with the ring's edge dt0 after the REF pin's edge; a later ring edge reads a larger
# eps. Returned within one period [0, T).
proc loop::lock_target {dt0 eps0 T late} {
    set f [expr {$eps0 - 0.5 - floor($eps0)}]
    set x [expr {$dt0 + ($late - $f) * $T}]
    return [expr {$x - $T * floor($x / $T)}]
}

# Initial phase (cycles, in [0, 1)) of the DCO model that puts its edge `late` periods behind
# the lock point at the REF pin's edge t_r, for a DCO of period T that starts at t_en.
proc loop::ph0 {T t_r t_en t_rt late} {
    set dt [expr {[loop::lock_dt $T $t_rt] + $late * $T}]
    set p [expr {-($t_r + $dt - $t_en) / $T}]
    return [expr {$p - floor($p)}]
}

# The logic logs at each REF fall the codes it captured at the fall before (its pipeline): each
# line's fields move to the previous line's cycle and time, so that a line's q, D and phase error
# stand with the rrd edge they came from and its code with the phase error it acted on.
proc loop::captured {cycles} {
    if {[llength $cycles] < 2} { error "loop::captured: [llength $cycles] cycles, fewer than 2" }
    set out {}
    foreach a [lrange $cycles 0 end-1] b [lrange $cycles 1 end] {
        if {[dict get $b n] != [dict get $a n] + 1} { error "loop::captured: cycle [dict get $b n] does not follow [dict get $a n]" }
        lappend out [dict replace $b n [dict get $a n] t [dict get $a t]]
    }
    return $out
}

# Count check: for each log cycle (lock::read_log dicts, t in ps), the change of q from the
# previous cycle (modulo 32) against the DCO rising edges counted between the rrd rising edges
# that precede the two log lines. Returns the number of cycles that disagree; errors when a log
# line has no rrd edge before it or fewer than two cycles are given.
proc loop::count_errors {cycles rrd ck} {
    if {[llength $cycles] < 2} { error "loop::count_errors: [llength $cycles] cycles, fewer than 2" }
    set prev ""; set nerr 0
    foreach c $cycles {
        set t [expr {[dict get $c t] * 1e-12}]
        set r ""
        foreach x $rrd { if {$x < $t} { set r $x } }
        if {$r eq ""} { error "loop::count_errors: no rrd edge before the log line of cycle [dict get $c n]" }
        if {$prev ne ""} {
            lassign $prev r0 q0
            set n 0
            foreach x $ck { if {$x > $r0 && $x <= $r} { incr n } }
            if {(([dict get $c q] - $q0) % 32) != ($n % 32)} { incr nerr }
        }
        set prev [list $r [dict get $c q]]
    }
    return $nerr
}

# Sign of the correction after a REF phase step of s UI (s > 0: REF later) seen first in log
# cycle k: the phase error jumps against s (the TDC saw it with the right sign, by at least half
# of it) and the tracking code set at that cycle moves with the phase error (a late DCO, phi_E
# > 0, speeds up). Returns 1 or 0; errors when cycle k or k-1 is missing.
proc loop::correction_ok {cycles k s} {
    set byn [dict create]
    foreach c $cycles { dict set byn [dict get $c n] $c }
    foreach i [list [expr {$k - 1}] $k] {
        if {![dict exists $byn $i]} { error "loop::correction_ok: cycle $i is not in the log" }
    }
    set a [dict get $byn [expr {$k - 1}]]; set b [dict get $byn $k]
    set dphi [expr {[dict get $b phi] - [dict get $a phi]}]
    set dfine [expr {[dict get $b fine] - [dict get $a fine]}]
    return [expr {$dphi * $s < 0 && abs($dphi) >= 0.5 * abs($s) && $dphi * $dfine > 0}]
}

# The TDC's inputs (s): from each REF pin edge in ref to the first rrd edge after it; the last REF
# edge is left out when no rrd edge follows it. Errors when no interval is found.
proc loop::tdc_inputs {ref rrd} {
    set out {}
    foreach r $ref {
        set x ""
        foreach y $rrd { if {$y > $r} { set x $y; break } }
        if {$x ne ""} { lappend out [expr {$x - $r}] }
    }
    if {![llength $out]} { error "loop::tdc_inputs: no rrd edge after any of [llength $ref] REF edges" }
    return $out
}

# Model agreement: max over cycles n0..n1 of |phi_tr(n) - phi_model(n)| in % of the step s.
# Both are log lists (lock::read_log dicts). Errors when a cycle is missing from either.
proc loop::model_err {tr mod n0 n1 s} {
    if {![spice::isnum $s] || $s == 0} { error "loop::model_err: step '$s' is not a number other than 0" }
    foreach which {tr mod} {
        set by($which) [dict create]
        foreach c [set $which] { dict set by($which) [dict get $c n] [dict get $c phi] }
    }
    set mx 0.0
    for {set n $n0} {$n <= $n1} {incr n} {
        foreach which {tr mod} {
            if {![dict exists $by($which) $n]} { error "loop::model_err: cycle $n is not in the [expr {$which eq "tr" ? "transistor" : "model"}] log" }
        }
        set mx [expr {max($mx, abs([dict get $by(tr) $n] - [dict get $by(mod) $n]))}]
    }
    return [expr {100.0 * $mx / abs($s)}]
}

# Frequency offset (ppm) of clk_out against N fref over REF edges ref (first to last): whole
# clk_out periods from the first clk_out edge at or after the first REF edge to the first at or
# after the last. Errors with fewer than two REF edges or no clk_out edge after the last.
proc loop::offset_ppm {ref clk N} {
    variable fref
    if {[llength $ref] < 2} { error "loop::offset_ppm: fewer than two REF edges" }
    set ia -1; set ib -1; set k 0
    foreach c $clk {
        if {$ia < 0 && $c >= [lindex $ref 0]} { set ia $k }
        if {$ib < 0 && $c >= [lindex $ref end]} { set ib $k }
        incr k
    }
    if {$ib < 0 || $ib - $ia < 1} { error "loop::offset_ppm: no whole clk_out period within the REF edges" }
    set f [expr {($ib - $ia) / ([lindex $clk $ib] - [lindex $clk $ia])}]
    set fr [expr {([llength $ref] - 1) / ([lindex $ref end] - [lindex $ref 0])}]
    return [expr {($f / ($N * $fr) - 1.0) * 1e6}]
}

# Count and largest size (s) of the logic's backsteps in an ngspice log.
proc loop::backsteps {log} {
    set n 0; set mx 0.0
    foreach {- a b} [regexp -all -inline {time reversal \(([-0-9.e+]+)->([-0-9.e+]+)\)} $log] {
        if {![spice::isnum $a] || ![spice::isnum $b]} { error "loop: backstep '$a->$b' is not two times" }
        incr n
        set mx [expr {max($mx, $a - $b)}]
    }
    return [list $n $mx]
}
proc loop::backstep_allow {} { return {{time reversal \([-0-9.e+]+->[-0-9.e+]+\) in Icarus Shim VPI}} }

# The logic's d_cosim image for the transistor deck: the wrapper with parameters p.
proc loop::build_logic {dir p} {
    set root [spice::root]
    set flags {}
    dict for {k v} $p { lappend flags "-Padpll_cosim.$k=$v" }
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root rtl cosim adpll_cosim.sv]]
    exec iverilog -g2012 {*}$flags -Padpll_cosim.LOG=\"logic_cycles.log\" -s adpll_cosim \
        -o [file join $dir ctl.vvp] {*}$src
    return [file join $dir ctl.vvp]
}

# The settling run's d_cosim image: the behavioural counter in front of the logic's wrapper, one
# image (ngspice runs one Icarus simulation a process). Its top is written into the run folder
# with this run's parameters, like the deck.
proc loop::build_settle_logic {dir p} {
    set root [spice::root]
    set pl {}
    dict for {k v} $p { lappend pl ".$k\($v\)" }
    lappend pl ".LOG(\"logic_cycles.log\")"
    set top [file join $dir settle_top.sv]
    set fh [open $top w]
    puts $fh "`timescale 1ps/1fs
// the settling run's digital part: counter behaviour and the loop logic (written by bench/loop.tcl)
// din: ref rst_n ck rrd m3..m0 qm5..qm1 qr7..qr0; dout: as adpll_cosim's
module settle_top (input wire \[20:0\] din, output wire \[14:0\] dout_hi, output wire \[31:0\] dout_lo);
  wire \[4:0\] q;
  counter_behav u_cnt (.din(din\[18:17\]), .dout(q));
  adpll_cosim #([join $pl {, }]) u_logic (.din({din\[20:19\], din\[16:0\], q}), .dout_hi(dout_hi), .dout_lo(dout_lo));
endmodule"
    close $fh
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root rtl cosim adpll_cosim.sv] \
                 [file join $root model counter_behav.sv] $top]
    exec iverilog -g2012 -s settle_top -o [file join $dir ctl.vvp] {*}$src
    return [file join $dir ctl.vvp]
}

# Start a job (bench/loop_job.tcl) in its own process; returns its channel.
proc loop::spawn {args} {
    variable here
    return [open "|[list [info nameofexecutable] [file join $here loop_job.tcl] {*}$args] 2>@1" r]
}
# Wait for a job; returns its result dict (the job's folder, result.txt). Errors with the job's
# output when it fails.
proc loop::collect {chan dir} {
    set out [read $chan]
    if {[catch {close $chan} msg]} { error "loop: job in $dir failed: [string trim $out] $msg" }
    set f [file join $dir result.txt]
    if {![file exists $f]} { error "loop: job in $dir wrote no result: [string trim $out]" }
    set fh [open $f r]; set d [read $fh]; close $fh
    return $d
}

# Word of the ten-cycle run at a corner.
proc loop::tr_word {corner} {
    variable tr_words; variable fcw
    return [expr {[dict exists $tr_words $corner] ? [dict get $tr_words $corner] : $fcw}]
}

# Presets and DCO figures of a ten-cycle run at word N (not the characterisation's 16): the codes
# nearest N fref measured on transistors in dir (a job, dcochar::codes_at); returns {p dco cpu_s}
# with the logic's codes, K_DCO and word, and the DCO dict's preset entries at those codes.
proc loop::word_presets {dir p dco N} {
    variable fref
    file mkdir $dir
    set fh [open [file join $dir in.txt] w]; puts $fh [dict create dco $dco f0 [expr {$N * $fref}]]; close $fh
    set r [loop::collect [loop::spawn codes $dir] $dir]
    set c [dict get $r result]
    foreach k {band acq trk kdco_hz f_preset_hz} { loop::need "the DCO's codes at word $N" $c $k }
    set p [dict replace $p BAND [dict get $c band] ACQ [dict get $c acq] TRK [dict get $c trk] \
        K_DCO_HZ [dict get $c kdco_hz] FCW $N]
    set dco [dict replace $dco band4 [dict get $c band] acq4 [dict get $c acq] trk4 [dict get $c trk] \
        kdco_hz [dict get $c kdco_hz] f_preset_hz [dict get $c f_preset_hz]]
    return [list $p $dco [dict get $r cpu_s]]
}

# Characterise the DCO and the TDC at this corner (two jobs in parallel); returns {dco tdc cpu_s}.
proc loop::characterise {dir} {
    set a [loop::spawn dcochar [file join $dir dcochar]]
    set b [loop::spawn tdcchar [file join $dir tdcchar]]
    set ra [loop::collect $a [file join $dir dcochar]]
    set rb [loop::collect $b [file join $dir tdcchar]]
    return [list [dict get $ra result] [dict get $rb result] [expr {[dict get $ra cpu_s] + [dict get $rb cpu_s]}]]
}

# Edges of a run's wrdata file: dict of rising crossings of each named vector at vdd/2.
proc loop::edges {file vdd names} {
    set w [spice::read_wrdata $file]
    set t [dict get $w time]
    set out [dict create w $w]
    foreach n $names { dict set out $n [spice::crossings $t [dict get $w $n] [expr {$vdd / 2.0}] rise] }
    return $out
}

# Write a transistor deck (pre-run or main) into dir; returns its name.
proc loop::write_tr {dir name p td tau tc tstop vecs} {
    set parents {dco.sp dco_count.sp vernier.sp tdc.sp clkout.sp adpll.sp}
    file mkdir $dir
    loop::build_logic $dir $p
    set fh [open [file join $dir $name.sp] w]
    set deck [spice::deck "ADPLL loop on transistors" $parents [loop::body_tr ctl.vvp $td $tau $tc] \
        [loop::control $tstop $vecs] [loop::options_tr]]
    puts -nonewline $fh [string map {".option klu " ".option sparse "} $deck]
    close $fh
    return $name
}

# Pre-run of a transistor run: the deck up to the first REF falling edge after REF starts at
# td_pre, where the logic logs its first conversion. Returns a dict: t_a T (ring edge fit before
# td_pre), t_rt (retimer delay), dt0 (REF pin's first edge to the ring's next rising edge), d0
# (the logic's TDC code of that edge, fine steps; its first phase error is not yet formed), cpu_s.
proc loop::prerun {dir p vdd} {
    variable td_pre; variable fit_ns; variable fref
    # to REF's second fall: the log line of that fall holds the conversion of REF edge 0 (the
    # first fall's line holds the reset value)
    set tstop [expr {[loop::ref_edge $td_pre 1] + 0.5 / $fref + 0.1e-9}]
    loop::write_tr $dir pre $p $td_pre 0.0 0.0 $tstop {v(ref_in) v(xtop.ck) v(rrd)}
    set r [loop::collect [loop::spawn spice $dir pre] $dir]
    set e [loop::edges [file join $dir loop.dat] $vdd {v(ref_in) v(xtop.ck) v(rrd)}]
    set ck [dict get $e v(xtop.ck)]
    # the same number of ring periods at every word: fit_ns at 4 GHz
    set span [expr {$fit_ns * 1e-9 * 16.0 / [dict get $p FCW]}]
    lassign [loop::edge_fit $ck $td_pre $span] t_a T
    loop::settled $ck $td_pre $span
    set t_rt [loop::retimer_delay [dict get $e v(rrd)] $ck $td_pre]
    set r0 [lindex [lmap x [dict get $e v(ref_in)] {expr {$x > $td_pre ? $x : [continue]}}] 0]
    if {$r0 eq ""} { error "loop: the pre-run in $dir has no REF edge after [format %.4g [expr {$td_pre * 1e9}]] ns" }
    set c1 [lindex [lmap x $ck {expr {$x >= $r0 ? $x : [continue]}}] 0]
    if {$c1 eq ""} { error "loop: the pre-run in $dir has no ring edge after its REF edge" }
    set log [lock::read_log [file join $dir logic_cycles.log]]
    if {[llength $log] < 2} { error "loop: the pre-run in $dir logged [llength $log] REF cycles, fewer than 2" }
    set res [dict create t_a $t_a T $T t_rt $t_rt dt0 [expr {$c1 - $r0}] \
        d0 [expr {[dict get [lindex $log 1] d] / 64.0}] cpu_s [dict get $r cpu_s]]
    # record
    set fh [open [file join $dir pre.txt] w]; puts $fh $res; close $fh
    return $res
}

# Ten cycles on transistors, started in lock, with the phase step: writes and starts the main
# run after its pre-run (both in dir); returns {chan info} where info holds what the caller needs.
proc loop::start_tr {dir p vdd late step} {
    variable fref; variable fcw; variable td_pre; variable n_tr; variable step_after
    set p [dict merge $p [dict create GEAR_OFF [expr {$step != 0 ? 1 : 0}]]]
    set pr [loop::prerun $dir $p $vdd]
    dict with pr {}
    set k0 [dict get $p START_CYC]
    set eps0 [expr {$d0 * [dict get $p FCW] / [dict get $p T_REF_DELTA]}]
    set dt [loop::lock_target $dt0 $eps0 $T $late]
    set td [loop::ref_start $t_a $T $dt $k0 $td_pre]
    set tau [expr {$step / ([dict get $p FCW] * $fref)}]
    # the step: at the REF peak of edge k0 + step_after - 1, so that edge k0 + step_after is the
    # first one later
    set ks [expr {$k0 + $step_after - 1}]
    set tc [expr {[loop::ref_edge $td $ks] + 0.25 / $fref}]
    set ncyc [expr {$step != 0 ? $n_tr : 40}]
    set tstop [expr {[loop::ref_edge $td [expr {$k0 + $ncyc}]] + 0.3e-9}]
    loop::write_tr $dir main $p $td $tau $tc $tstop {v(ref_in) v(clk_out) i(vdd) v(xtop.ck) v(rrd)}
    return [list [loop::spawn spice $dir main] [dict create td $td t_rt $t_rt T_pre $T cpu_pre $cpu_s \
        k0 $k0 ncyc $ncyc kstep [expr {$k0 + $step_after}] p $p step $step]]
}

# Settling run: writes and starts it in dir; returns {chan info}.
proc loop::start_settle {dir p dco vdd ts_ps} {
    variable td_settle; variable t_rt_settle; variable phase_err_ui; variable n_settle; variable t_rst
    file mkdir $dir
    set p [dict merge $p [dict create GEAR_OFF 0]]
    loop::build_settle_logic $dir $p
    set T [loop::period $dco [dict get $p BAND] [dict get $p ACQ] [dict get $p TRK]]
    set k0 [dict get $p START_CYC]
    # the model's phase runs from en's rise, a few ps after reset release (wrapper, bridge)
    set t_en [expr {$t_rst + 15e-12}]
    set ph0 [loop::ph0 $T [loop::ref_edge $td_settle $k0] $t_en $t_rt_settle $phase_err_ui]
    set va [dict create T0 [dict get $dco t0_s] WACQ [dict get $dco wacq_s] WTRK [dict get $dco wtrk_s] \
        KVDD [dict get $dco kvdd_ppm_mv] VNOM $vdd PH0 [format %.9f $ph0]]
    foreach w [dict get $dco wband_s] i {5 4 3 2 1 0} { dict set va WB$i $w }
    set root [spice::root]
    if {[catch {exec openvaf --target_cpu generic [file join $root model dco.va] -o [file join $dir dco.osdi]} msg]} {
        if {![file exists [file join $dir dco.osdi]]} { error "loop: openvaf failed: $msg" }
    }
    set tstop [expr {[loop::ref_edge $td_settle [expr {$k0 + $n_settle}]] + 0.3e-9}]
    set ctl [concat [list "pre_osdi [file join $dir dco.osdi]"] \
        [loop::control $tstop {v(ref_in) v(clk_out) i(vdd) v(ck) v(rrd)} [loop::ceiling $ts_ps]]]
    set parents {vernier.sp tdc.sp clkout.sp}
    set fh [open [file join $dir settle.sp] w]
    puts -nonewline $fh [spice::deck "ADPLL settling run: DCO and counter behavioural, the rest on transistors" \
        $parents [loop::body_settle ctl.vvp $va $td_settle] $ctl [loop::options]]
    close $fh
    return [list [loop::spawn spice $dir settle] [dict create td $td_settle k0 $k0 ncyc $n_settle T $T ph0 $ph0]]
}

# Lock figures of a run folder: edges from REF edge k0 for ncyc cycles, the verdict, the phase
# error at the re-zero. Returns a dict (verdict keys, phi0, refe, clke, edges).
proc loop::judge {dir td k0 ncyc vdd ckname} {
    variable fcw
    set e [loop::edges [file join $dir loop.dat] $vdd [list v(ref_in) v(clk_out) $ckname v(rrd)]]
    set refe [dict get $e v(ref_in)]
    # the run's REF edges: k0 .. k0 + ncyc (REF starts at td, edges after it only)
    set refall [lmap x $refe {expr {$x > $td ? $x : [continue]}}]
    if {[llength $refall] < $k0 + $ncyc + 1} { error "loop: [llength $refall] REF edges in $dir, fewer than [expr {$k0 + $ncyc + 1}]" }
    set refe [lrange $refall $k0 [expr {$k0 + $ncyc}]]
    set log [lock::read_log [file join $dir logic_cycles.log]]
    set phi0 ""
    foreach c $log { if {[dict get $c n] == $k0} { set phi0 [dict get $c phi] } }
    if {$phi0 eq ""} { error "loop: the logic's log in $dir has no cycle $k0" }
    return [dict create refe $refe refall $refall clke [dict get $e v(clk_out)] log $log phi0 $phi0 e $e]
}

# Bench loop: characterisation, then the two runs in parallel, then the model. Each run's
# figures are printed when that run is judged; a run that fails is reported at the end (exit 1)
# without holding back the other's figures.
proc loop::main {} {
    variable step_ui; variable cpu_s
    set c [spice::corner]
    set dir [spice::env dir]
    set vdd [dict get $c vdd]
    set cpu_s 0.0
    lassign [loop::characterise $dir] dco tdc cpu_char
    set cpu_s $cpu_char
    spice::figure char_cpu_min [format %.2f [expr {$cpu_char / 60.0}]]
    set p [loop::presets $dco $tdc]
    set errs {}
    set ca ""; set cb ""
    if {[catch {lassign [loop::start_settle [file join $dir settle] $p [loop::dco_local $dco] $vdd [dict get $tdc t_s_ps]] ca ia} m]} {
        lappend errs "settling run: $m"
    }
    # the ten cycles at this corner's word: codes measured at that word when it is not 16
    set word [loop::tr_word [dict get $c corner]]
    set ptr $p; set dtr $dco; set step $step_ui
    if {$word != [dict get $p FCW]} {
        if {[catch {lassign [loop::word_presets [file join $dir codes$word] $p $dco $word] ptr dtr cw} m]} {
            lappend errs "ten cycles: codes at word $word: $m"; set word ""
        } else {
            set cpu_s [expr {$cpu_s + $cw}]
            set step [expr {-$step_ui}]
        }
    }
    if {$word ne ""} {
        spice::figure tr_word $word
        if {[catch {lassign [loop::start_tr [file join $dir tr] $ptr $vdd 0.0 $step] cb ib} m]} {
            lappend errs "ten cycles: $m"
        }
    }
    if {$cb ne "" && [catch {loop::report_tr $dir $cb $ib [loop::dco_local $dtr] $tdc $vdd} m]} { lappend errs "ten cycles: $m" }
    if {$ca ne "" && [catch {loop::report_settle $dir $ca $ia $vdd} m]} { lappend errs "settling run: $m" }
    spice::figure cpu_min [format %.2f [expr {$cpu_s / 60.0}]]
    if {[llength $errs]} { error [join $errs "; "] }
}

# The ten transistor cycles: wait for the run, measure, run the model, print the figures.
proc loop::report_tr {dir chan info dco tdc vdd} {
    variable fref; variable n_tr; variable cpu_s
    set dtr [file join $dir tr]
    set N [dict get $info p FCW]; set step [dict get $info step]
    set cpu_s [expr {$cpu_s + [dict get $info cpu_pre]}]
    set rb [loop::collect $chan $dtr]
    set cpu_s [expr {$cpu_s + [dict get $rb cpu_s]}]
    spice::figure tr_cpu_min [format %.2f [expr {([dict get $rb cpu_s] + [dict get $info cpu_pre]) / 60.0}]]
    set k0 [dict get $info k0]
    set jb [loop::judge $dtr [dict get $info td] $k0 [dict get $info ncyc] $vdd v(xtop.ck)]
    set refe [dict get $jb refe]; set clke [dict get $jb clke]; set log [dict get $jb log]
    set e [dict get $jb e]
    set w [dict get $e w]
    set isup [lmap x [dict get $w i(vdd)] {expr {-$x}}]
    set ks [dict get $info kstep]
    # the DCO's offset at the preset codes: REF edges 0 .. k0, before the re-zero sets a code,
    # at the ring's tap (clk_out's edges still move with the duty corrector's settling then)
    set off [loop::offset_ppm [lrange [dict get $jb refall] 0 $k0] [dict get $e v(xtop.ck)] $N]
    set run [lmap x $log {expr {[dict get $x n] >= $k0 ? $x : [continue]}}]
    spice::figure power_mw [format %.3f [lock::power_mw $refe [dict get $w time] $isup $vdd]]
    spice::figure tr_count_errors [loop::count_errors [loop::captured $run] [dict get $e v(rrd)] [dict get $e v(xtop.ck)]]
    spice::figure tr_correction_ok [loop::correction_ok [loop::captured $log] $ks $step]
    spice::figure tr_step_ui [format %.4f [expr {([lindex $refe [expr {$ks - $k0}]] \
        - [lindex $refe [expr {$ks - $k0 - 1}]] - 1.0 / $fref) * $N * $fref}]]
    set din [loop::tdc_inputs $refe [dict get $e v(rrd)]]
    spice::figure tr_tdc_input_max_ps [format %.1f [expr {[tcl::mathfunc::max {*}$din] * 1e12}]]
    spice::figure tr_tdc_input_min_ps [format %.1f [expr {[tcl::mathfunc::min {*}$din] * 1e12}]]
    spice::figure tr_phase_err0_ui [format %.4f [dict get $jb phi0]]
    spice::figure tr_offset_ppm [format %.1f $off]
    spice::figure tr_retimer_ps [format %.2f [expr {[dict get $info t_rt] * 1e12}]]
    spice::figure tr_backsteps [dict get $rb backsteps]
    # the model from the same figures, at the transistors' offset and starting phase
    set dm [file join $dir model]
    file mkdir $dm
    set opts [dict create dco $dco tdc $tdc n_cycles [expr {$k0 + $n_tr}] \
        logic [dict get $info p] phase_step_ui $step step_cycle $ks \
        start_offset_ppm $off start_phase_ui [dict get $jb phi0] vdd $vdd]
    set fh [open [file join $dm opts.txt] w]; puts $fh $opts; close $fh
    set rm [loop::collect [loop::spawn model $dm] $dm]
    set cpu_s [expr {$cpu_s + [dict get $rm cpu_s]}]
    spice::figure model_cpu_min [format %.2f [expr {[dict get $rm cpu_s] / 60.0}]]
    set mlog [lock::read_log [file join $dm logic_cycles.log]]
    spice::figure model_err_pct [format %.1f [loop::model_err $log $mlog $k0 [expr {$k0 + $n_tr - 1}] $step]]
}

# The settling run: wait for it, judge the lock, print the figures.
proc loop::report_settle {dir chan info vdd} {
    variable fcw; variable cpu_s
    set da [file join $dir settle]
    set ra [loop::collect $chan $da]
    set cpu_s [expr {$cpu_s + [dict get $ra cpu_s]}]
    spice::figure settle_cpu_min [format %.2f [expr {[dict get $ra cpu_s] / 60.0}]]
    set ja [loop::judge $da [dict get $info td] [dict get $info k0] [dict get $info ncyc] $vdd v(ck)]
    set v [lock::verdict [dict get $ja log] [dict get $ja refe] [dict get $ja clke] $fcw]
    foreach k {locked settle_cycles} { spice::figure $k [dict get $v $k] }
    spice::figure freq_err_ppm [format %.1f [dict get $v freq_err_ppm]]
    spice::figure freq_err_signed_ppm [format %.1f [dict get $v freq_err_signed_ppm]]
    spice::figure settle_dt_final_ps [format %.2f [dict get $v dt_final_ps]]
    spice::figure settle_phi_max_ui [format %.4f [dict get $v phi_max_ui]]
    spice::figure settle_rail [dict get $v rail]
    spice::figure settle_phase_err0_ui [format %.4f [dict get $ja phi0]]
    spice::figure settle_backsteps [dict get $ra backsteps]
}

# Bench loop_full (`make loop`): 40 cycles with every block on transistors, from the preset codes
# with the ring PHASE_ERR_UI late at the re-zero.
proc loop::full {} {
    variable fcw; variable phase_err_ui
    set c [spice::corner]
    set dir [spice::env dir]
    set vdd [dict get $c vdd]
    lassign [loop::characterise $dir] dco tdc cpu_char
    set p [loop::presets $dco $tdc]
    set d [file join $dir full]
    lassign [loop::start_tr $d $p $vdd $phase_err_ui 0.0] ch info
    set r [loop::collect $ch $d]
    set j [loop::judge $d [dict get $info td] [dict get $info k0] [dict get $info ncyc] $vdd v(xtop.ck)]
    set v [lock::verdict [dict get $j log] [dict get $j refe] [dict get $j clke] $fcw]
    set w [dict get [dict get $j e] w]
    set isup [lmap x [dict get $w i(vdd)] {expr {-$x}}]
    foreach k {locked settle_cycles rail} { spice::figure full_$k [dict get $v $k] }
    spice::figure full_freq_err_ppm [format %.1f [dict get $v freq_err_ppm]]
    spice::figure full_freq_err_signed_ppm [format %.1f [dict get $v freq_err_signed_ppm]]
    spice::figure full_dt_final_ps [format %.2f [dict get $v dt_final_ps]]
    spice::figure full_phi_max_ui [format %.4f [dict get $v phi_max_ui]]
    spice::figure full_phase_err0_ui [format %.4f [dict get $j phi0]]
    spice::figure full_power_mw [format %.3f [lock::power_mw [dict get $j refe] [dict get $w time] $isup $vdd]]
    spice::figure full_backsteps [dict get $r backsteps]
    spice::figure char_cpu_min [format %.2f [expr {$cpu_char / 60.0}]]
    spice::figure cpu_min [format %.2f [expr {($cpu_char + [dict get $r cpu_s] + [dict get $info cpu_pre]) / 60.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set what [expr {[llength $::argv] ? [lindex $::argv 0] : "two"}]
    if {$what ni {two full}} { puts stderr "usage: tclsh bench/loop.tcl ?full?"; exit 2 }
    if {[catch {if {$what eq "full"} { loop::full } else { loop::main }} msg]} {
        puts stderr "loop: $msg"; exit 1
    }
}
