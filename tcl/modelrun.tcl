# modelrun: the loop model in ngspice and its closed-loop transfer
# the TDC model reads the phase at the REF edge, so the time step stays coarse
package require Tcl 8.6
if {[info commands ::spice::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}
if {[info commands ::loopgain::model] eq ""} {
    source [file join [file dirname [file normalize [info script]]] loopgain.tcl]
}
if {[info commands ::lock::read_log] eq ""} {
    source [file join [file dirname [file normalize [info script]]] lock.tcl]
}

namespace eval modelrun {
    # Model constants that no row depends on (each moves only the lock point, not the dynamics):
    # retimer clock to rrd, REF edge to the retimer's decision, rotation-counter capture lag, ps;
    # the DCO's output edge (s).
    variable t_rt 40.0
    variable t_su 0.0
    variable t_lag 6.0
    variable t_edge 18e-12
    # the run: first REF edge and reset release (ps); the logic's outputs reach the DCO this
    # long after reset release (wrapper's register writes, d_cosim delay, half a bridge edge; ps)
    variable t_ref0 1000.0
    variable rst_ps 200.0
    variable en_lag 5.5
    # the logic's parameters that the model run sets from the block benches (preset mode)
    variable logic_keys {MODE FCW BAND ACQ TRK K_CF OFF_C0P0 OFF_C0P1 OFF_C1P0 OFF_C1P1 OFF_C2P0
        OFF_C2P1 OFF_C3P0 OFF_C3P1 OFF_C4P0 OFF_C4P1 OFF_R0 T_REF_DELTA K_DCO_HZ F_REF_HZ ALPHA RHO
        GEAR_MAX GEAR_OFF GEAR_THR_UI LOCK_THR_UI LOL_THR_UI START_CYC FINE_EN BIAS_CYC SETTLE_CYC
        ACQ_RATIO K_MIN K_MAX REACH_UI FILL REQ_N REQ_REL}
    foreach w {8 9 10 11 12 13 14 15 16} { lappend logic_keys TBL_BAND_$w TBL_ACQ_$w TBL_TRK_$w }
    foreach i {0 1 2 3 4 5 6 7} { lappend logic_keys REQ_CYC_$i REQ_WORD_$i }
    # sources of the digital part (a test may point these at copies)
    variable sources {}
    variable offs {C0P0 C0P1 C1P0 C1P1 C2P0 C2P1 C3P0 C3P1 C4P0 C4P1}
    variable pi [expr {acos(-1.0)}]
}

# Error unless dict d has every key of `keys`, each a number (or a list of n numbers).
proc modelrun::need {what d keys {lists {}}} {
    foreach k $keys {
        if {![dict exists $d $k]} { error "modelrun: $what has no $k" }
        set n [expr {[dict exists $lists $k] ? [dict get $lists $k] : 1}]
        set v [dict get $d $k]
        if {[llength $v] != $n} { error "modelrun: $what $k = '$v' is not $n number(s)" }
        foreach x $v { if {![spice::isnum $x]} { error "modelrun: $what $k = '$v' is not a number" } }
    }
}

# Period (s) of the DCO bench's model at logic codes band, acq, trk:
#   tm = t0 + sum_i wband(i) (1 - b_i) + 16 (wacq + wtrk)        (acquisition 15, tracking 16)
#   T  = tm + wa(tm) (15 - acq) + wt(tm) (16 - trk)
# wa and wt are the fit's wacq and wtrk, or with `steps` (modelrun::local_steps) the ring's own
# steps at a reference mid period, as a power of tm.
proc modelrun::period {dco band acq trk} {
    need "the DCO dict" $dco {t0_s wband_s wacq_s wtrk_s} {wband_s 6}
    set tm [expr {[dict get $dco t0_s] + 16.0 * ([dict get $dco wacq_s] + [dict get $dco wtrk_s])}]
    foreach w [dict get $dco wband_s] i {5 4 3 2 1 0} {
        set tm [expr {$tm + $w * (1 - (($band >> $i) & 1))}]
    }
    lassign [steps_at $dco $tm] wa wt
    return [expr {$tm + $wa * (15 - $acq) + $wt * (16 - $trk)}]
}

# The acquisition and tracking steps (s) at mid period tm: {wa wt}.
proc modelrun::steps_at {dco tm} {
    if {![dict exists $dco steps]} { return [list [dict get $dco wacq_s] [dict get $dco wtrk_s]] }
    set st [dict get $dco steps]
    need "the DCO dict's steps" $st {tm_ref_s wacq_s wtrk_s pacq ptrk}
    set x [expr {$tm / [dict get $st tm_ref_s]}]
    return [list [expr {[dict get $st wacq_s] * $x ** [dict get $st pacq]}] \
                [expr {[dict get $st wtrk_s] * $x ** [dict get $st ptrk]}]]
}

# The DCO dict with the ring's own steps measured at two code points (each a dict band acq
# wacq_s wtrk_s, the steps read from acquisition -1/+1 and tracking 12/20 there): the steps at
# the first point's mid period, and the exponents that meet the second's. Errors when the two
# points share a mid period or a step is not above 0.
proc modelrun::local_steps {dco a b} {
    need "the DCO dict" $dco {t0_s wband_s wacq_s wtrk_s} {wband_s 6}
    set fit [dict remove $dco steps]
    foreach p [list $a $b] {
        need "a step point" $p {band acq wacq_s wtrk_s}
        foreach k {wacq_s wtrk_s} { if {[dict get $p $k] <= 0} { error "modelrun::local_steps: $k '[dict get $p $k]' is not above 0" } }
    }
    set ta [period $fit [dict get $a band] 15 16]
    set tb [period $fit [dict get $b band] 15 16]
    if {abs($tb / $ta - 1.0) < 1e-3} { error "modelrun::local_steps: bands [dict get $a band] and [dict get $b band] share a mid period" }
    set l [expr {log($tb / $ta)}]
    return [dict replace $dco steps [dict create tm_ref_s $ta wacq_s [dict get $a wacq_s] wtrk_s [dict get $a wtrk_s] \
        pacq [expr {log([dict get $b wacq_s] / [dict get $a wacq_s]) / $l}] \
        ptrk [expr {log([dict get $b wtrk_s] / [dict get $a wtrk_s]) / $l}]]]
}

# The period model's own gains at codes band, acq, trk: kdco_hz (Hz a tracking unit, one unit
# faster) and ratio (an acquisition LSB in tracking units). A preset-mode run gives the logic
# these, since the model's DCO is the period model: the DCO bench's kdco_hz comes from two codes
# of the transistors and can sit far from the fit's weights.
proc modelrun::dco_gains {dco band acq trk} {
    set t0 [period $dco $band $acq $trk]
    set t1 [period $dco $band $acq [expr {$trk + 1}]]
    set ta [period $dco $band [expr {$acq + 1}] $trk]
    return [dict create kdco_hz [expr {1.0 / $t1 - 1.0 / $t0}] ratio [expr {($t0 - $ta) / ($t0 - $t1)}]]
}

# Verilog-A parameters from the DCO bench's dict (names as the deck's .model line writes them).
proc modelrun::dco_pars {dco} {
    variable t_edge
    need "the DCO dict" $dco {t0_s wband_s wacq_s wtrk_s kvdd_ppm_mv} {wband_s 6}
    set d [dict create T0 [dict get $dco t0_s]]
    foreach w [dict get $dco wband_s] i {5 4 3 2 1 0} { dict set d WB$i $w }
    dict set d WACQ [dict get $dco wacq_s]
    dict set d WTRK [dict get $dco wtrk_s]
    if {[dict exists $dco steps]} {
        set st [dict get $dco steps]
        need "the DCO dict's steps" $st {tm_ref_s wacq_s wtrk_s pacq ptrk}
        foreach {k v} {TM_REF tm_ref_s WACQ_L wacq_s WTRK_L wtrk_s PACQ pacq PTRK ptrk} { dict set d $k [dict get $st $v] }
    }
    dict set d KVDD [dict get $dco kvdd_ppm_mv]
    dict set d T_EDGE $t_edge
    return $d
}

# The ten offsets of a TDC dict, in the order c0p0 c0p1 .. c4p1: `off` is either that list or a
# dict with those keys.
proc modelrun::offsets {tdc} {
    variable offs
    if {![dict exists $tdc off]} { error "modelrun: the TDC dict has no off" }
    set o [dict get $tdc off]
    if {[llength $o] == 20 && [lsort [dict keys $o]] eq [lsort [lmap k $offs {string tolower $k}]]} {
        set o [lmap k $offs {dict get $o [string tolower $k]}]
    }
    if {[llength $o] != 10} { error "modelrun: the TDC dict's off '$o' is not ten offsets" }
    foreach x $o { if {![spice::isnum $x]} { error "modelrun: the TDC dict's off '$o' holds '$x', not a number" } }
    return $o
}

# The TDC behaviour's parameters from the TDC bench's dict: its steps, margin and own offsets.
proc modelrun::tdc_pars {tdc} {
    variable offs; variable t_rt; variable t_su; variable t_lag
    need "the TDC dict" $tdc {t_s_ps delta_ps m_fast_ps t_start_ps off_r0}
    set d [dict create T_S [dict get $tdc t_s_ps] DELTA [dict get $tdc delta_ps] M_FAST [dict get $tdc m_fast_ps] \
               T_START [dict get $tdc t_start_ps] T_RT $t_rt T_SU $t_su T_LAG $t_lag]
    foreach k $offs v [offsets $tdc] { dict set d TDC_OFF_$k $v }
    dict set d TDC_OFF_R0 [dict get $tdc off_r0]
    return $d
}

# The logic's presets from the two benches (preset mode; seeds of the cold start): codes near
# 4 GHz, K_DCO, K_cf, the offsets and T_ref/delta. FCW and the rest keep the wrapper's defaults
# unless `logic` overrides them.
proc modelrun::presets {dco tdc {fref 250e6}} {
    variable offs
    need "the DCO dict" $dco {band4 acq4 trk4 kdco_hz}
    need "the TDC dict" $tdc {kcf delta_ps off_r0}
    set d [dict create BAND [dict get $dco band4] ACQ [dict get $dco acq4] TRK [dict get $dco trk4] \
               K_DCO_HZ [dict get $dco kdco_hz] K_CF [dict get $tdc kcf] \
               T_REF_DELTA [expr {1e12 / $fref / [dict get $tdc delta_ps]}] F_REF_HZ $fref]
    foreach k $offs v [offsets $tdc] { dict set d OFF_$k $v }
    dict set d OFF_R0 [dict get $tdc off_r0]
    return $d
}

# Initial phase (cycles, in [0, 1)) that puts the DCO `late` periods behind its lock point at
# REF edge k0 (the preset mode's re-zero), for a DCO of period T (s) that starts at t_en (s).
# Lock point: phi_E = 0 where eps = D delta / T is 1/2 modulo 1, with D delta = rrd - t_r -
# T_START + q0 on average (q0 = M_FAST - (mean offset + 1/2) delta, model/tdc_behav.sv) and
# rrd - t_r = dt + T + T_RT, dt = the first DCO edge at or after t_r + T_SU, less t_r.
proc modelrun::ph0 {T t_r t_en tp late} {
    variable offs
    set Tp [expr {$T * 1e12}]
    set su [dict get $tp T_SU]
    set om 0.0
    foreach k $offs { set om [expr {$om + [dict get $tp TDC_OFF_$k] / 10.0}] }
    set q0 [expr {[dict get $tp M_FAST] - ($om + 0.5) * [dict get $tp DELTA]}]
    set x [expr {$Tp / 2.0 - [dict get $tp T_RT] + [dict get $tp T_START] - $su - $q0}]
    set dt [expr {$su + ($x - $Tp * floor($x / $Tp)) + $late * $Tp}]
    # phase at t_r is -dt/T modulo 1; back to t_en at the rate 1/T
    set p [expr {-$dt / $Tp - ($t_r - $t_en) / $T}]
    return [expr {$p - floor($p)}]
}

# Text of the deck. p: a dict with vdd, tstop (s), tmax (s), va (Verilog-A parameters), vvp and
# osdi (file names in the run folder); vdd_pwl (optional): the supply's corners {t v ...} (s, V)
# after it starts at vdd. The bridges keep vdd's levels: only the DCO sees the supply move.
proc modelrun::deck {p} {
    set vdd [dict get $p vdd]
    set sup "Vdd vdd 0 $vdd"
    if {[dict exists $p vdd_pwl] && [llength [dict get $p vdd_pwl]]} {
        set sup "Vdd vdd 0 PWL(0 $vdd [dict get $p vdd_pwl])"
    }
    set L [list "* loop model: Verilog-A DCO, phase reader, behavioural TDC and counter, logic by d_cosim" $sup]
    # bank lines: logic sense on the cosim side, the analog line is its complement
    set dout {done_d ref_d en_d}; set dac_in {done_d ref_d en_d}; set alines {done ref en}
    foreach {bus w} {b 6 a 5 t 32} {
        for {set i [expr {$w - 1}]} {$i >= 0} {incr i -1} {
            lappend dout $bus${i}_d; lappend dac_in ~$bus${i}_d; lappend alines $bus$i
        }
    }
    # phase reader: bit j of ph in Q8.24 and of the period code in Q2.22 ns
    set ain {}; set din {}
    for {set j 31} {$j >= 0} {incr j -1} {
        set w [expr {2.0 ** ($j - 24)}]
        lappend L "Bp$j p$j 0 V = $vdd * (floor(v(ph) / $w) - 2 * floor(v(ph) / [expr {2 * $w}]))"
        lappend ain p$j; lappend din p${j}_d
    }
    lappend L "Bpc pc 0 V = max(min(floor(v(per) * 4194304 + 0.5), 16777215), 0)"
    for {set j 23} {$j >= 0} {incr j -1} {
        set w [expr {2 ** $j}]
        lappend L "Bq$j q$j 0 V = $vdd * (floor(v(pc) / $w) - 2 * floor(v(pc) / [expr {2 * $w}]))"
        lappend ain q$j; lappend din q${j}_d
    }
    set va {}
    dict for {k v} [dict get $p va] { lappend va "[string tolower $k]=$v" }
    lappend L \
        "aadc \[$ain\] \[$din\] adc1" \
        ".model adc1 adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1e-12 fall_delay=1e-12)" \
        "acos \[$din\] \[$dout\] ctl" \
        ".model ctl d_cosim(simulation=\"ivlng\" sim_args=\[\"[dict get $p vvp]\"\] delay=1e-12)" \
        "adac \[$dac_in\] \[$alines\] dac1" \
        ".model dac1 dac_bridge(out_low=0 out_high=$vdd t_rise=1e-12 t_fall=1e-12)" \
        "N1 vdd 0 [lrange $alines 2 end] ck ckb ph per dcom" \
        ".model dcom dco ([join $va])" \
        ".control" "pre_osdi [dict get $p osdi]" "set num_threads=1" \
        "* the run ends once the REF phase steps' responses are in" \
        "stop when v(done) > [expr {$vdd / 2}]" \
        "tran 10p [format %.6gn [expr {[dict get $p tstop] * 1e9}]] 0 [format %.6gp [expr {[dict get $p tmax] * 1e12}]]" \
        ".endc" ".end"
    return [join $L \n]\n
}

# Build the logic and the model's digital part (iverilog, into dir/loop_behav.vvp) with the
# parameters `sv` ({NAME value}; strings are quoted), and the DCO (openvaf, dir/dco.osdi).
proc modelrun::build {dir sv} {
    variable sources
    set root [spice::root]
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root rtl cosim adpll_cosim.sv] \
                 [file join $root model tdc_behav.sv] [file join $root model loop_behav_cosim.sv]]
    if {[llength $sources]} { set src $sources }
    set flags {}
    dict for {k v} $sv {
        if {[spice::isnum $v]} { lappend flags "-Ploop_behav_cosim.$k=$v" } else { lappend flags "-Ploop_behav_cosim.$k=\"$v\"" }
    }
    if {[catch {exec iverilog -g2012 {*}$flags -s loop_behav_cosim -o [file join $dir loop_behav.vvp] {*}$src} msg]} {
        error "modelrun::build: iverilog failed: $msg"
    }
    if {[catch {exec openvaf --target_cpu generic [file join $root model dco.va] -o [file join $dir dco.osdi]} msg]} {
        if {![file exists [file join $dir dco.osdi]]} { error "modelrun::build: openvaf failed: $msg" }
    }
}

# Run the model in folder dir; returns the logic's log as a list of dicts {n t phi fine gear lock
# q d extra} (lock::read_log). opts: dco, tdc (the benches' dicts; required); n_cycles (required);
# logic (the logic's parameters over the presets, e.g. MODE FCW GEAR_OFF); phase_step_ui,
# step_cycle, step_every, step_count (step_count REF phase steps at edges step_cycle + i
# step_every, alternately s DCO periods later and back; defaults 0, 0, 1: one step, or none
# while s = 0); step_after_lock (with step_cycle 0: the first step that many REF edges after
# the logic's lock flag first rises, every step the same way, chosen so that the tracking code
# moves towards its middle; the run ends step_every edges after the last step; edges and signs
# in dir/steps.log, modelrun::read_steps); word requests as logic parameters (REQ_N, REQ_REL,
# REQ_CYC_i, REQ_WORD_i; the table FILL or TBL_*): the run then ends once the steps are done and
# the last request is answered and settled req_hold (100) REF cycles, each request's time in
# dir/steps.log; start_offset_ppm (the DCO's frequency at the preset codes is
# set to N fref (1 + ppm 1e-6) by a trim); start_phase_ui (preset mode: the DCO that many
# periods behind its lock point at the re-zero); vdd (0.7); vdd_pwl (the supply's corners {t v
# ...}, s and V, after it starts at vdd; the DCO's pushing acts on it); tmax (largest step, s).
# The DCO's phase at every REF edge is in dir/dco_phase.log (modelrun::read_phase).
proc modelrun::run {dir opts} {
    variable logic_keys; variable t_ref0; variable rst_ps; variable en_lag
    foreach k {dco tdc n_cycles} { if {![dict exists $opts $k]} { error "modelrun::run: opts has no $k" } }
    set o [dict merge [dict create logic {} phase_step_ui 0.0 step_cycle 0 step_every 0 step_count 1 step_after_lock 0 \
                           req_hold 100 vdd 0.7 tmax 500e-12] $opts]
    set dco [dict get $o dco]; set tdc [dict get $o tdc]
    set n [dict get $o n_cycles]
    if {![string is integer -strict $n] || $n < 1} { error "modelrun::run: n_cycles '$n' is not a whole number >= 1" }
    foreach k {phase_step_ui vdd tmax} { need "opts" $o $k }
    foreach k {step_cycle step_every step_count step_after_lock req_hold} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < 0} {
            error "modelrun::run: $k '[dict get $o $k]' is not a whole number >= 0"
        }
    }
    set lg [dict merge [dict create MODE 1 FCW 16 START_CYC 2] [presets $dco $tdc] [dict get $o logic]]
    dict for {k v} $lg {
        if {$k ni $logic_keys} { error "modelrun::run: '$k' is not a logic parameter" }
        if {![spice::isnum $v]} { error "modelrun::run: logic $k = '$v' is not a number" }
    }
    set tp [tdc_pars $tdc]
    set va [dco_pars $dco]
    dict set va VNOM [dict get $o vdd]
    set fref [dict get $lg F_REF_HZ]
    set N [dict get $lg FCW]
    set T [period $dco [dict get $lg BAND] [dict get $lg ACQ] [dict get $lg TRK]]
    if {[dict exists $o start_offset_ppm]} {
        need "opts" $o start_offset_ppm
        dict set va FTRIM_PPM [expr {((1.0 + 1e-6 * [dict get $o start_offset_ppm]) * $N * $fref * $T - 1.0) * 1e6}]
        set T [expr {$T / (1.0 + 1e-6 * [dict get $va FTRIM_PPM])}]
    }
    if {[dict exists $o start_phase_ui]} {
        need "opts" $o start_phase_ui
        if {[dict get $lg MODE] != 1} { error "modelrun::run: start_phase_ui needs the preset mode (MODE 1)" }
        set tr [expr {($t_ref0 + [dict get $lg START_CYC] * 1e12 / $fref) * 1e-12}]
        dict set va PH0 [format %.9f [ph0 $T $tr [expr {($rst_ps + $en_lag) * 1e-12}] $tp [dict get $o start_phase_ui]]]
    }
    set pwl {}
    if {[dict exists $o vdd_pwl]} {
        set pwl [dict get $o vdd_pwl]
        if {[llength $pwl] % 2 || ![llength $pwl]} { error "modelrun::run: vdd_pwl '$pwl' is not pairs of time and supply" }
        set tl 0.0
        foreach {t v} $pwl {
            if {![spice::isnum $t] || ![spice::isnum $v]} { error "modelrun::run: vdd_pwl holds '$t $v', not two numbers" }
            if {$t <= $tl} { error "modelrun::run: vdd_pwl time $t s does not rise" }
            if {$v <= 0} { error "modelrun::run: vdd_pwl supply $v V is not above zero" }
            set tl $t
        }
    }
    file mkdir $dir
    set sv [dict merge $lg $tp [dict create T_REF0 $t_ref0 RST_PS $rst_ps \
                STEP_UI [dict get $o phase_step_ui] STEP_CYC [dict get $o step_cycle] \
                STEP_EVERY [dict get $o step_every] STEP_AFTER_LOCK [dict get $o step_after_lock] \
                STEP_N [expr {[dict get $o phase_step_ui] == 0 ? 0 : [dict get $o step_count]}] REQ_HOLD [dict get $o req_hold] \
                LOG logic_cycles.log MODEL_LOG dco_phase.log STEP_LOG steps.log CAL_LOG cal.log]]
    build $dir $sv
    set tstop [expr {($t_ref0 + ($n + 0.75) * 1e12 / $fref) * 1e-12}]
    set deck [deck [dict create vdd [dict get $o vdd] tstop $tstop tmax [dict get $o tmax] va $va \
                        vvp loop_behav.vvp osdi [file join $dir dco.osdi] vdd_pwl $pwl]]
    foreach f {logic_cycles.log dco_phase.log steps.log cal.log} { file delete -force [file join $dir $f] }
    spice::run $dir model $deck {logic_cycles.log dco_phase.log steps.log cal.log}
    set log [lock::read_log [file join $dir logic_cycles.log]]
    set nreq [expr {[dict exists $lg REQ_N] ? [dict get $lg REQ_N] : 0}]
    if {[dict get $o step_after_lock] == 0 && $nreq == 0 && [llength $log] < $n} {
        error "modelrun::run: the logic logged [llength $log] cycles, fewer than $n"
    }
    return $log
}

# The steps log of a run: lines "step i k sign", "done n" and "request i t_ps word". Returns a
# dict steps (the REF edges of the steps, in order), signs (+1: REF later, -1: earlier), done (the
# edge the steps ended on, or -1 when they did not) and requests (a list of {t_ps word}, the time
# the manager toggled its request). Errors on a missing file or a line that does not parse.
proc modelrun::read_steps {file} {
    if {![file exists $file]} { error "modelrun::read_steps: $file is missing" }
    set fh [open $file r]; set text [string trim [read $fh]]; close $fh
    set ks {}; set sg {}; set done -1; set rq {}; set ln 0
    foreach line [split $text \n] {
        incr ln
        if {[regexp {^step (\d+) (\d+) (-?1)$} $line -> i k g] && $i == [llength $ks]} {
            lappend ks $k; lappend sg $g
        } elseif {[regexp {^done (\d+)$} $line -> d]} {
            set done $d
        } elseif {[regexp {^request (\d+) (\S+) (\d+)$} $line -> i t w] && $i == [llength $rq] && [spice::isnum $t]} {
            lappend rq [list $t $w]
        } elseif {$line ne ""} {
            error "modelrun::read_steps: $file:$ln: '$line' does not parse"
        }
    }
    return [dict create steps $ks signs $sg done $done requests $rq]
}

# The wrapper's calibration log: a line "cal cycle n fail b cause c k x ratio x t_ref_delta x k_cf x
# off_r0 x off_c0p0 x .. off_c4p1 x" when the cold start ends, and "first_rotation cycle n" for
# each code with P = 0 in a fine-mode state. Returns a dict: cal (the fields of the cal line, or
# {} when the start never ended) and first_rotation (the count of those lines). Errors on a
# missing file, a line that does not parse, a cal line given twice or a field not a number.
proc modelrun::read_cal {file} {
    variable offs
    if {![file exists $file]} { error "modelrun::read_cal: $file is missing" }
    set fh [open $file r]; set text [string trim [read $fh]]; close $fh
    set keys [concat {cycle fail cause k ratio t_ref_delta k_cf off_r0} [lmap k $offs {string tolower off_$k}]]
    set cal {}; set nfr 0; set ln 0
    foreach line [split $text \n] {
        incr ln
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "first_rotation" && [llength $f] == 3 && [lindex $f 1] eq "cycle" \
                && [string is integer -strict [lindex $f 2]]} {
            incr nfr
        } elseif {[lindex $f 0] eq "cal" && [llength $f] == 2 * [llength $keys] + 1 \
                && [lmap {k v} [lrange $f 1 end] { set k }] eq $keys} {
            if {[llength $cal]} { error "modelrun::read_cal: $file:$ln: a second cal line" }
            foreach {k v} [lrange $f 1 end] {
                if {![spice::isnum $v]} { error "modelrun::read_cal: $file:$ln: $k '$v' is not a number" }
            }
            set cal [lrange $f 1 end]
        } else {
            error "modelrun::read_cal: $file:$ln: '$line' does not parse"
        }
    }
    return [dict create cal $cal first_rotation $nfr]
}

# The cold start's TDC constants against the TDC bench's (dict tdc: kcf, delta_ps), from a
# calibration log's dict (modelrun::read_cal): kcf_cal, kcf_tdc, kcf_err_pct (calibrated less
# measured, per cent of the measured), t_ref_delta_cal, t_ref_delta_tdc (T_ref/delta, T_ref =
# 1/fref), t_ref_delta_err_pct, first_rotation. Errors when the start never ended or failed.
proc modelrun::cal_figures {cal tdc {fref 250e6}} {
    need "the TDC dict" $tdc {kcf delta_ps}
    set c [dict get $cal cal]
    if {![llength $c]} { error "modelrun::cal_figures: the cold start never ended (no cal line)" }
    if {[dict get $c fail]} { error "modelrun::cal_figures: the cold start failed, cause [dict get $c cause]" }
    set kt [dict get $tdc kcf]
    set tt [expr {1e12 / $fref / [dict get $tdc delta_ps]}]
    return [dict create kcf_cal [dict get $c k_cf] kcf_tdc $kt \
                kcf_err_pct [expr {100.0 * ([dict get $c k_cf] / $kt - 1.0)}] \
                t_ref_delta_cal [dict get $c t_ref_delta] t_ref_delta_tdc $tt \
                t_ref_delta_err_pct [expr {100.0 * ([dict get $c t_ref_delta] / $tt - 1.0)}] \
                first_rotation [dict get $cal first_rotation]]
}

# The model's phase log: lines "n t_ref_ps ph period_ps". Returns a list of {n t ph tp}. Errors on
# a missing or empty file, a line that is not four numbers, or n not rising.
proc modelrun::read_phase {file} {
    if {![file exists $file]} { error "modelrun::read_phase: $file is missing" }
    set fh [open $file r]; set text [string trim [read $fh]]; close $fh
    if {$text eq ""} { error "modelrun::read_phase: $file is empty" }
    set out {}; set ln 0; set last -1
    foreach line [split $text \n] {
        incr ln
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 4} { error "modelrun::read_phase: $file:$ln has [llength $f] fields, not 4" }
        foreach v $f { if {![spice::isnum $v]} { error "modelrun::read_phase: $file:$ln: '$v' is not a number" } }
        if {[lindex $f 0] <= $last} { error "modelrun::read_phase: $file:$ln: n does not rise" }
        set last [lindex $f 0]
        lappend out $f
    }
    return $out
}

# x(n) = ph(n) - N n for REF edges first..last of a phase log (a dict n -> x). Errors when an
# edge in the range is missing.
proc modelrun::excess {phases N first last} {
    set byn [dict create]
    foreach r $phases { dict set byn [lindex $r 0] [lindex $r 2] }
    set out {}
    for {set i $first} {$i <= $last} {incr i} {
        if {![dict exists $byn $i]} { error "modelrun::excess: REF edge $i is not in the phase log" }
        lappend out [expr {[dict get $byn $i] - $N * $i}]
    }
    return $out
}

# Normalised step response from x over a step of s UI at edge k: y(n) = 1 - (x(k+n) - x_b)/s for
# n = 0 .. m-1, x_b the mean of x over the `pre` edges before k. phases: a phase log.
proc modelrun::step_response {phases N k s m {pre 8}} {
    if {![spice::isnum $s] || $s == 0} { error "modelrun::step_response: step '$s' is not a number other than 0" }
    if {$k - $pre < 0} { error "modelrun::step_response: fewer than $pre edges before the step" }
    set xb 0.0
    foreach x [excess $phases $N [expr {$k - $pre}] [expr {$k - 1}]] { set xb [expr {$xb + $x / $pre}] }
    return [lmap x [excess $phases $N $k [expr {$k + $m - 1}]] { expr {1.0 - ($x - $xb) / $s} }]
}

# H(f) of a normalised step response y (one sample a REF cycle) as {re im}; yf the held value.
proc modelrun::h_at {y yf f fref} {
    variable pi
    set w [expr {2.0 * $pi * $f / $fref}]
    set re 0.0; set im 0.0; set prev 0.0; set n 0
    foreach v $y {
        set h [expr {$v - $prev}]
        set re [expr {$re + $h * cos($w * $n)}]
        set im [expr {$im - $h * sin($w * $n)}]
        set prev $v; incr n
    }
    set h [expr {$yf - $prev}]
    set re [expr {$re + $h * cos($w * $n)}]
    set im [expr {$im - $h * sin($w * $n)}]
    return [list $re $im]
}

# Closed-loop transfer of a normalised step response y (y(0) at the step, one sample a REF
# cycle): a dict bw_mhz, peaking_db, f_peak_mhz, y_final. Errors on fewer than 40 samples, a
# sample that is not a number, a response that has not settled (the means of the last `tail`
# samples and of the `tail` before differ by more than `tol`, or y_final is off 1 by more
# than 0.25), and a response with no -3 dB point below f_ref/2.
proc modelrun::transfer {y {fref 250e6} {tail 16} {tol 0.05}} {
    if {[llength $y] < 40 || [llength $y] < 3 * $tail} {
        error "modelrun::transfer: [llength $y] samples, fewer than [expr {max(40, 3 * $tail)}]"
    }
    foreach v $y { if {![spice::isnum $v]} { error "modelrun::transfer: sample '$v' is not a number" } }
    set a 0.0; set b 0.0
    foreach v [lrange $y end-[expr {$tail - 1}] end] { set a [expr {$a + $v / $tail}] }
    foreach v [lrange $y end-[expr {2 * $tail - 1}] end-$tail] { set b [expr {$b + $v / $tail}] }
    if {abs($a - $b) > $tol} {
        error "modelrun::transfer: the response has not settled (tail means [format %.4f $b] then [format %.4f $a])"
    }
    if {abs($a - 1.0) > 0.25} { error "modelrun::transfer: the response settles at [format %.4f $a], not near 1" }
    set yf $a
    set mag [list apply {{y yf fref f} {
        lassign [modelrun::h_at $y $yf $f $fref] re im
        expr {hypot($re, $im) / $yf}
    }} $y $yf $fref]
    # log grid from f_ref 1e-4 to f_ref/2, 400 points a decade
    set lo [expr {log10($fref * 1e-4)}]; set hi [expr {log10($fref / 2.0)}]
    set ng [expr {int(ceil(($hi - $lo) * 400))}]
    set fs {}; set hs {}
    for {set i 0} {$i <= $ng} {incr i} {
        set f [expr {10.0 ** ($lo + ($hi - $lo) * $i / $ng)}]
        lappend fs $f; lappend hs [{*}$mag $f]
    }
    set lim [expr {sqrt(0.5)}]
    set bw {}
    for {set i 1} {$i <= $ng} {incr i} {
        if {[lindex $hs $i] < $lim} {
            set a [expr {log([lindex $fs [expr {$i - 1}]])}]; set b [expr {log([lindex $fs $i])}]
            while {$b - $a > 1e-9} {
                set c [expr {0.5 * ($a + $b)}]
                if {[{*}$mag [expr {exp($c)}]] < $lim} { set b $c } else { set a $c }
            }
            set bw [expr {exp(0.5 * ($a + $b))}]
            break
        }
    }
    if {$bw eq ""} { error "modelrun::transfer: |H| stays above -3 dB up to f_ref/2" }
    set best 1.0; set bi -1; set fpk 0.0
    for {set i 0} {$i <= $ng} {incr i} {
        if {[lindex $hs $i] > $best} { set best [lindex $hs $i]; set bi $i }
    }
    if {$bi > 0 && $bi < $ng} {
        set a [expr {log([lindex $fs [expr {$bi - 1}]])}]; set b [expr {log([lindex $fs [expr {$bi + 1}]])}]
        set gr [expr {(sqrt(5.0) - 1.0) / 2.0}]
        while {$b - $a > 1e-9} {
            set c [expr {$b - $gr * ($b - $a)}]; set d [expr {$a + $gr * ($b - $a)}]
            if {[{*}$mag [expr {exp($c)}]] > [{*}$mag [expr {exp($d)}]]} { set b $d } else { set a $c }
        }
        set fpk [expr {exp(0.5 * ($a + $b))}]
        set best [expr {max($best, [{*}$mag $fpk])}]
    } elseif {$bi >= 0} {
        set fpk [lindex $fs $bi]
    }
    return [dict create bw_mhz [expr {$bw / 1e6}] peaking_db [expr {20.0 * log10($best)}] \
                f_peak_mhz [expr {$fpk / 1e6}] y_final $yf]
}

# The built loop in the z-domain: the logic registers the code on a REF falling edge, `lat`
# whole REF cycles after the one whose phase it acts on, so the DCO runs half a cycle on the old
# code and half on the new: the plant is x^lat (x + x^2)/2/(1 - x), the mean of loopgain's L = lat
# and L = lat + 1 (design review L13; lat = 0 is the logic of one register stage). Proportional
# and integral gains gp*alpha and gi*rho (gp = gi = g for a loop gain g). Returns {num char}.
proc modelrun::built {gp gi alpha rho {lat 0}} {
    set m0 [loopgain::model 1.0 [expr {$gp * $alpha}] [expr {$gi * $rho}] $lat]
    set m1 [loopgain::model 1.0 [expr {$gp * $alpha}] [expr {$gi * $rho}] [expr {$lat + 1}]]
    set n0 [dict get $m0 num]; set n1 [dict get $m1 num]
    set num {}
    for {set i 0} {$i < [llength $n1]} {incr i} {
        set a [expr {$i < [llength $n0] ? [lindex $n0 $i] : 0.0}]
        lappend num [expr {0.5 * ($a + [lindex $n1 $i])}]
    }
    return [list $num [loopgain::padd [dict get $m0 den] $num]]
}

# Step response (m samples) of a loop given as {num char} x-polynomials.
proc modelrun::zstep {nc m} {
    lassign $nc num ch
    set y {}
    for {set i 0} {$i < $m} {incr i} {
        set s 0.0
        for {set k 0} {$k < [llength $num] && $k <= $i} {incr k} { set s [expr {$s + [lindex $num $k]}] }
        for {set k 1} {$k < [llength $ch] && $k <= $i} {incr k} {
            set s [expr {$s - [lindex $ch $k] * [lindex $y [expr {$i - $k}]]}]
        }
        lappend y [expr {$s / [lindex $ch 0]}]
    }
    return $y
}

# rms distance of y from the built loop's step response with gains exp(lp), exp(li).
proc modelrun::fit_cost {y alpha rho lp li lat} {
    set z [zstep [built [expr {exp($lp)}] [expr {exp($li)}] $alpha $rho $lat] [llength $y]]
    set e 0.0
    foreach a $y b $z { set e [expr {$e + ($a - $b) ** 2}] }
    return [expr {sqrt($e / [llength $y])}]
}

# The built loop identified from a normalised step response y: for each latency of `lats`
# (whole register stages, see modelrun::built), the proportional and integral gains (gp, gi,
# each 0.2 .. 5 of alpha and rho) whose step response is nearest y in least squares (a 17 x 17
# log grid, then alternating golden-section searches); the latency and gains of the nearest,
# and that loop's bandwidth and peaking (its |H| on the unit circle, as modelrun::transfer reads
# a response). Returns a dict lat gp gi rms bw_mhz peaking_db. Errors on fewer than 40 samples,
# a sample that is not a number, and a best gain at an end of its range.
proc modelrun::identify {y alpha rho {fref 250e6} {lats {0 1 2}}} {
    if {[llength $y] < 40} { error "modelrun::identify: [llength $y] samples, fewer than 40" }
    foreach v $y { if {![spice::isnum $v]} { error "modelrun::identify: sample '$v' is not a number" } }
    set out {}
    foreach lat $lats {
        set d [fit_gains $y $alpha $rho $lat]
        if {$out eq "" || [dict get $d rms] < [dict get $out rms]} { set out $d }
    }
    foreach k {gp gi} {
        set v [dict get $out $k]
        if {$v < 0.2 * 1.001 || $v > 5.0 / 1.001} { error "modelrun::identify: the best $k lies at the end of 0.2 .. 5" }
    }
    set t [transfer [zstep [built [dict get $out gp] [dict get $out gi] $alpha $rho [dict get $out lat]] 400] $fref]
    return [dict merge $out [dict create bw_mhz [dict get $t bw_mhz] peaking_db [dict get $t peaking_db]]]
}

# Gains at one latency (modelrun::identify): a dict lat gp gi rms.
proc modelrun::fit_gains {y alpha rho lat} {
    set lo [expr {log(0.2)}]; set hi [expr {log(5.0)}]; set ng 16
    set best {}
    for {set i 0} {$i <= $ng} {incr i} {
        for {set j 0} {$j <= $ng} {incr j} {
            set lp [expr {$lo + ($hi - $lo) * $i / $ng}]; set li [expr {$lo + ($hi - $lo) * $j / $ng}]
            set e [fit_cost $y $alpha $rho $lp $li $lat]
            if {$best eq "" || $e < $best} { set best $e; set bp $lp; set bq $li }
        }
    }
    set h [expr {($hi - $lo) / $ng}]
    set gr [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 10} {incr round} {
        foreach which {p i} {
            if {$which eq "p"} { set a [expr {$bp - $h}]; set b [expr {$bp + $h}] } else { set a [expr {$bq - $h}]; set b [expr {$bq + $h}] }
            set a [expr {max($a, $lo)}]; set b [expr {min($b, $hi)}]
            while {$b - $a > 1e-5} {
                set c [expr {$b - $gr * ($b - $a)}]; set d [expr {$a + $gr * ($b - $a)}]
                if {$which eq "p"} {
                    set ec [fit_cost $y $alpha $rho $c $bq $lat]; set ed [fit_cost $y $alpha $rho $d $bq $lat]
                } else {
                    set ec [fit_cost $y $alpha $rho $bp $c $lat]; set ed [fit_cost $y $alpha $rho $bp $d $lat]
                }
                if {$ec < $ed} { set b $d } else { set a $c }
            }
            if {$which eq "p"} { set bp [expr {0.5 * ($a + $b)}] } else { set bq [expr {0.5 * ($a + $b)}] }
        }
        set h [expr {$h / 2.0}]
    }
    return [dict create lat $lat gp [expr {exp($bp)}] gi [expr {exp($bq)}] rms [fit_cost $y $alpha $rho $bp $bq $lat]]
}

# DCO rising edges (s) between REF edges first..last of a phase log, and a little after: the
# phase runs at 1/period from each REF rising edge to its falling edge (t + T_ref/2), where the
# logic's new codes act, then at the rate that meets the next edge's phase.
proc modelrun::dco_edges {phases first last fref} {
    set out {}
    set byn [dict create]
    foreach r $phases { dict set byn [lindex $r 0] $r }
    for {set n $first} {$n <= $last} {incr n} {
        foreach k [list $n [expr {$n + 1}]] {
            if {![dict exists $byn $k]} { error "modelrun::dco_edges: REF edge $k is not in the phase log" }
        }
        lassign [dict get $byn $n] - t0 p0 tp
        lassign [dict get $byn [expr {$n + 1}]] - t1 p1
        set tm [expr {$t0 + 0.5e12 / $fref}]
        set pm [expr {$p0 + ($tm - $t0) / $tp}]
        for {set j [expr {int(floor($p0)) + 1}]} {$j <= $p1} {incr j} {
            if {$j <= $pm} {
                set t [expr {$t0 + ($j - $p0) * $tp}]
            } else {
                set t [expr {$tm + ($j - $pm) / ($p1 - $pm) * ($t1 - $tm)}]
            }
            lappend out [expr {$t * 1e-12}]
        }
    }
    return $out
}

# Frequency error (ppm of N fref, DCO fast positive) of each REF cycle k (REF edges ref(k) to
# ref(k+1), s): whole DCO periods between the first DCO edge at or after each of its two REF
# edges, as lock::freq_error reads its window. Returns one value a cycle (one fewer than
# ref). Errors on unsorted or non-numeric edges, a bad word, or a REF edge with no DCO edge
# after it.
proc modelrun::cycle_ppm {ref clk N fref} {
    lock::times "REF edges" $ref
    lock::times "DCO edges" $clk
    if {![string is integer -strict $N] || $N <= 0} { error "modelrun::cycle_ppm: word '$N' is not a positive whole number" }
    if {![spice::isnum $fref] || $fref <= 0} { error "modelrun::cycle_ppm: fref '$fref' is not a positive number" }
    if {[llength $ref] < 2} { error "modelrun::cycle_ppm: fewer than two REF edges" }
    set idx {}; set j 0; set nc [llength $clk]
    foreach r $ref {
        while {$j < $nc && [lindex $clk $j] < $r} { incr j }
        if {$j >= $nc} { error "modelrun::cycle_ppm: REF edge at $r s has no DCO edge after it" }
        lappend idx $j
    }
    set out {}
    foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
        if {$b - $a < 1} { error "modelrun::cycle_ppm: a REF cycle holds no whole DCO period" }
        set f [expr {($b - $a) / ([lindex $clk $b] - [lindex $clk $a])}]
        lappend out [expr {($f / ($N * $fref) - 1.0) * 1e6}]
    }
    return $out
}

# Settling after a request at t_req (s): cycle k of `ppm` (modelrun::cycle_ppm) ends at REF edge
# ref(k+1). The frequency has settled at the end of the last cycle after t_req outside +-tol
# ppm, and must then hold at least `hold` cycles inside it. Returns a dict settle_s (from t_req
# to that end), t_end (s) and held (cycles inside after it). Errors when no cycle ends after
# t_req, when none is outside (the frequency never moved), and when fewer than `hold` follow
# inside (not settled within the run).
proc modelrun::settle_time {ref ppm t_req {tol 500.0} {hold 32}} {
    lock::times "REF edges" $ref
    lock::times "cycle errors" $ppm any
    if {[llength $ref] != [llength $ppm] + 1} {
        error "modelrun::settle_time: [llength $ref] REF edges for [llength $ppm] cycles"
    }
    if {![spice::isnum $t_req]} { error "modelrun::settle_time: request time '$t_req' is not a number" }
    set last -1; set first -1
    for {set k 0} {$k < [llength $ppm]} {incr k} {
        if {[lindex $ref [expr {$k + 1}]] <= $t_req} continue
        if {$first < 0} { set first $k }
        if {abs([lindex $ppm $k]) > $tol} { set last $k }
    }
    if {$first < 0} { error "modelrun::settle_time: no REF cycle ends after the request at $t_req s" }
    if {$last < 0} { error "modelrun::settle_time: no cycle after the request lies outside $tol ppm: the frequency did not move" }
    set held [expr {[llength $ppm] - 1 - $last}]
    if {$held < $hold} {
        error "modelrun::settle_time: $held cycles inside $tol ppm after the last one outside (need $hold): not settled within the run"
    }
    set te [lindex $ref [expr {$last + 1}]]
    return [dict create settle_s [expr {$te - $t_req}] t_end $te held $held]
}

# The logic's log with the word-change columns: lock::read_log's dicts, each with word req ack
# settled status from the first five further columns. Errors when a line lacks them, or one is
# not a whole number (req, ack and settled: 0 or 1).
proc modelrun::word_log {log} {
    set out {}
    foreach c $log {
        set x [dict get $c extra]
        if {[llength $x] < 5} {
            error "modelrun::word_log: cycle [dict get $c n] has [llength $x] further columns, not word req ack settled status"
        }
        foreach k {word req ack settled status} v [lrange $x 0 4] {
            if {![string is integer -strict $v] || ($k in {req ack settled} && $v ni {0 1})} {
                error "modelrun::word_log: cycle [dict get $c n]: $k '$v' is not valid"
            }
            dict set c $k $v
        }
        lappend out $c
    }
    if {![llength $out]} { error "modelrun::word_log: the log is empty" }
    return $out
}

# The word requests of a log (modelrun::word_log): for each cycle on which req differs from the
# cycle before, a dict n, t (ps, that REF fall, on which the manager makes the request), from
# (the word on that cycle), to (the word on the first later cycle with ack = req) and ack_n (that
# cycle). Errors on a request never answered.
proc modelrun::requests {wl} {
    set out {}
    for {set i 1} {$i < [llength $wl]} {incr i} {
        set c [lindex $wl $i]
        if {[dict get $c req] == [dict get [lindex $wl [expr {$i - 1}]] req]} continue
        set a -1
        for {set j $i} {$j < [llength $wl]} {incr j} {
            if {[dict get [lindex $wl $j] ack] == [dict get $c req]} { set a $j; break }
        }
        if {$a < 0} { error "modelrun::requests: the request at cycle [dict get $c n] is never answered" }
        lappend out [dict create n [dict get $c n] t [dict get $c t] from [dict get $c word] \
                         to [dict get [lindex $wl $a] word] ack_n [dict get [lindex $wl $a] n]]
    }
    return $out
}

# Whether `settled` rose too early after a request made on cycle n_req: 1 when a cycle from
# n_req + grace on (the logic sees a request 2 to 3 REF falls after it) and before t_end (s, the
# frequency's settling) shows settled = 1. Errors when settled never shows 1 after t_end (the
# flag never rose) or n_req is not in the log.
proc modelrun::settled_early {wl n_req t_end {grace 4}} {
    set seen 0; set early 0; set rose 0
    foreach c $wl {
        set n [dict get $c n]
        if {$n == $n_req} { set seen 1 }
        if {$n < $n_req + $grace} continue
        set t [expr {[dict get $c t] * 1e-12}]
        if {[dict get $c settled] == 1} {
            if {$t < $t_end} { set early 1 } else { set rose 1; break }
        }
    }
    if {!$seen} { error "modelrun::settled_early: cycle $n_req is not in the log" }
    if {!$rose} { error "modelrun::settled_early: settled never rose after the request at cycle $n_req" }
    return $early
}

# Figures of a window [t0, t1] (s) of a run: lock_held (1 when the logic's lock flag is up on
# every log line in it), phi_max_ui (largest |phi_E| of those lines) and ppm_max (largest
# |frequency error| of the cycles of `ppm` that lie in it, cycle k from ref(k) to ref(k+1)).
# Errors on an empty window, no log line or no cycle in it.
proc modelrun::window_figures {log ref ppm t0 t1} {
    lock::times "REF edges" $ref
    lock::times "cycle errors" $ppm any
    if {[llength $ref] != [llength $ppm] + 1} {
        error "modelrun::window_figures: [llength $ref] REF edges for [llength $ppm] cycles"
    }
    if {![spice::isnum $t0] || ![spice::isnum $t1] || $t1 <= $t0} {
        error "modelrun::window_figures: window \[$t0, $t1\] is empty"
    }
    set held 1; set phi 0.0; set nl 0
    foreach c $log {
        set t [expr {[dict get $c t] * 1e-12}]
        if {$t < $t0 || $t > $t1} continue
        incr nl
        if {[dict get $c lock] != 1} { set held 0 }
        set phi [expr {max($phi, abs([dict get $c phi]))}]
    }
    set fmax 0.0; set nk 0
    for {set k 0} {$k < [llength $ppm]} {incr k} {
        if {[lindex $ref $k] < $t0 || [lindex $ref [expr {$k + 1}]] > $t1} continue
        incr nk
        set fmax [expr {max($fmax, abs([lindex $ppm $k]))}]
    }
    if {!$nl} { error "modelrun::window_figures: no log line in \[$t0, $t1\]" }
    if {!$nk} { error "modelrun::window_figures: no whole REF cycle in \[$t0, $t1\]" }
    return [dict create lock_held $held phi_max_ui $phi ppm_max $fmax lines $nl cycles $nk]
}

package provide modelrun 1.0
