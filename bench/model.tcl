# model: DCO and TDC on transistors, then the loop model from their figures
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
foreach f {spice lock loopgain modelrun dcochar tdcchar} { source [file join $here .. tcl $f.tcl] }

namespace eval model_bench {
    # cold start (MODE 0) to lock, then step_count steps of step_ui, every step_every cycles from
    # step_after_lock cycles after the logic's lock flag rises; at most n_max REF cycles in all
    variable mode 0
    variable fcw 16
    variable step_ui 0.3
    variable step_after_lock 100
    variable step_every 200
    variable step_count 8
    variable n_max 5000
    # samples of each response, and REF cycles before a step that must hold lock
    variable n_resp 190
    variable n_lock 40
    # the plan's filter (the identified gains are relative to it: the logic keeps its own), and
    # the largest rms gap between the mean response and the identified loop
    variable alpha 0.08984375
    variable rho 0.002197265625
    variable fit_max 0.08
    # the cold start's seeds of K_cf and the first rotation's offset: the plan's values (t_s 24 ps
    # over delta 5.5 ps; no offset), not the TDC bench's, so that the logic calibrates K_cf
    variable kcf_design 4.36
    variable off_r0_design 0.0
    # word changes, a second run as the tile runs (gear on): preset start at word 16, the table
    # searched at every word, then word 8 req_gap REF cycles after lock and back to 16 req_gap
    # cycles after that one settled; the run ends req_hold cycles after the last settled. Each
    # settles within settle_ppm and holds settle_hold cycles (the lock test's 32). At most
    # n_words REF cycles.
    # the loop at word 8, as the tile reaches it: preset start at word 16 with the table searched,
    # word 8 req_gap cycles after lock, the steps from w8_after REF cycles after it settled (the
    # gear over); at most n_w8 REF cycles
    variable w8_after 300
    variable n_w8 12000
    # the ring's steps at the 2 GHz codes (dcochar::codes_at)
    variable f8 2.0e9
    variable req_gap 50
    variable req_hold 50
    variable settle_ppm 500.0
    variable settle_hold 32
    variable n_words 6000
    # supply, a third run locked at 4 GHz: a slow ramp of sup_slow_v over sup_slow_s, which
    # forces acquisition steps, held sup_hold_s, then a DVFS-like ramp of sup_fast_v over
    # sup_fast_s; both towards the far end of the corner's +-5% (V, s)
    variable sup_start_s 1.0e-6
    variable sup_slow_v 0.002
    variable sup_slow_s 4e-6
    variable sup_hold_s 0.25e-6
    variable sup_fast_v 0.033
    variable sup_fast_s 3e-6
    variable vdd_nom 0.7
}

# Presets of a preset-mode run at 4 GHz: the logic's constants from the two benches, with the
# period model's own tracking gain and step ratio (modelrun::dco_gains), as a cold start would
# have measured them on the model's DCO.
proc model_bench::preset_logic {dco} {
    set g [modelrun::dco_gains $dco [dict get $dco band4] [dict get $dco acq4] [dict get $dco trk4]]
    return [dict create MODE 1 FCW 16 GEAR_OFF 0 K_DCO_HZ [dict get $g kdco_hz] ACQ_RATIO [dict get $g ratio]]
}

# The word-change run in dir/words: preset start, table search, 16 to 8 and back; its plot in
# png when given.
proc model_bench::words_run {dir c dco tdc {png ""}} {
    variable req_gap; variable req_hold; variable n_words
    set lg [dict merge [preset_logic $dco] [dict create FILL 1 REQ_N 2 REQ_REL 1 \
                REQ_CYC_0 $req_gap REQ_WORD_0 8 REQ_CYC_1 $req_gap REQ_WORD_1 16]]
    set wd [file join $dir words]
    set log [modelrun::run $wd [dict create dco $dco tdc $tdc n_cycles $n_words vdd [dict get $c vdd] logic $lg \
                                    req_hold $req_hold]]
    set st [modelrun::read_steps [file join $wd steps.log]]
    if {[llength [dict get $st requests]] != 2} {
        error "model: the word-change run made [llength [dict get $st requests]] requests in $n_words REF cycles, not 2"
    }
    words $log [modelrun::read_phase [file join $wd dco_phase.log]] $st [dict get [modelrun::presets $dco $tdc] F_REF_HZ]
    if {$png ne ""} { plot_words $wd $png "Model at [dict get $c corner]: word 16 to 8 and back, table searched at start-up, gear on" }
}

# The supply run in dir/supply: locked at 4 GHz, then the two ramps; prints for each the
# slew (mV/us), lock_held (the logic's lock flag up throughout), the worst |phi_E| (UI), the
# DCO's largest phase departure from lock (UI, phase_dev) and the worst |frequency error| (ppm,
# each REF cycle from the DCO's edges) from the ramp's start to the
# end of its hold (the fast ramp: to its end); for the slow ramp also the acquisition steps it
# forced (tracking code moving by more than half the step ratio in one cycle).
proc model_bench::supply {dir c dco tdc} {
    variable sup_start_s; variable sup_slow_v; variable sup_slow_s; variable sup_fast_v; variable sup_fast_s
    variable sup_hold_s; variable vdd_nom; variable n_lock
    set v0 [dict get $c vdd]
    set sg [expr {$v0 <= $vdd_nom ? 1 : -1}]
    set t1 [expr {$sup_start_s + $sup_slow_s}]
    set t2 [expr {$t1 + $sup_hold_s}]
    set t3 [expr {$t2 + $sup_fast_s}]
    set v1 [expr {$v0 + $sg * $sup_slow_v}]
    set v2 [expr {$v1 + $sg * $sup_fast_v}]
    if {abs($v2 - $vdd_nom) > 0.05 * $vdd_nom + 1e-9} { error "model: the supply would leave its +-5% ($v2 V)" }
    set lg [preset_logic $dco]
    set fref [dict get [modelrun::presets $dco $tdc] F_REF_HZ]
    set n [expr {int(ceil($t3 * $fref)) + 2}]
    set sd [file join $dir supply]
    set log [modelrun::run $sd [dict create dco $dco tdc $tdc n_cycles $n vdd $v0 logic $lg start_phase_ui 0.2 \
                 vdd_pwl [lmap x [list $sup_start_s $v0 $t1 $v1 $t2 $v1 $t3 $v2] { format %.6g $x }]]]
    set ph [modelrun::read_phase [file join $sd dco_phase.log]]
    # locked before the first ramp: the verdict over the n_lock cycles before it
    set ks [expr {int(floor($sup_start_s * $fref)) - 1}]
    set kf [expr {$ks - $n_lock - 1}]
    set ref [lmap e $ph { if {[lindex $e 0] >= $kf && [lindex $e 0] <= $ks} { expr {[lindex $e 1] * 1e-12} } else continue }]
    set cyc [lmap r $log { if {[dict get $r n] >= $kf && [dict get $r n] < $ks} { set r } else continue }]
    set v [lock::verdict $cyc $ref [modelrun::dco_edges $ph $kf $ks $fref] 16]
    if {![dict get $v locked]} { error "model: the supply run was not locked before its first ramp" }
    # every REF cycle's error from the ramp's start to the run's end
    set k1 [expr {[lindex $ph end 0] - 1}]
    set ref [lmap e $ph { if {[lindex $e 0] >= $ks && [lindex $e 0] <= $k1} { expr {[lindex $e 1] * 1e-12} } else continue }]
    set ppm [modelrun::cycle_ppm $ref [modelrun::dco_edges $ph $ks $k1 $fref] 16 $fref]
    set ratio [dict get $lg ACQ_RATIO]
    # the DCO's phase against N times REF's, from its value at the first ramp's start: the phase
    # error beyond the logic's phi_E, which saturates at 16 UI
    set x0 [lindex [modelrun::excess $ph 16 $ks $ks] 0]
    foreach name {slow fast} ta [list $sup_start_s $t2] tb [list $t2 $t3] dv [list $sup_slow_v $sup_fast_v] \
            dt [list $sup_slow_s $sup_fast_s] {
        set w [modelrun::window_figures $log $ref $ppm $ta $tb]
        set acq 0; set prev ""
        foreach r $log {
            set t [expr {[dict get $r t] * 1e-12}]
            if {$t >= $ta && $t <= $tb && $prev ne "" && abs([dict get $r fine] - $prev) > $ratio / 2} { incr acq }
            set prev [dict get $r fine]
        }
        spice::figure supply_${name}_mv [format %.1f [expr {$dv * 1e3}]]
        spice::figure supply_${name}_mv_us [format %.3f [expr {$dv / $dt * 1e-3}]]
        spice::figure supply_${name}_lock_held [dict get $w lock_held]
        set dev 0.0
        foreach e $ph {
            set t [expr {[lindex $e 1] * 1e-12}]
            if {$t >= $ta && $t <= $tb} { set dev [expr {max($dev, abs([lindex $e 2] - 16 * [lindex $e 0] - $x0))}] }
        }
        spice::figure supply_${name}_phi_max_ui [format %.4f [dict get $w phi_max_ui]]
        spice::figure supply_${name}_phase_dev_ui [format %.4f $dev]
        spice::figure supply_${name}_ppm_max [format %.1f [dict get $w ppm_max]]
        if {$name eq "slow"} { spice::figure supply_slow_acq_steps $acq }
    }
}

# The two word changes of a run (16 to 8, then back): from each request (the manager's toggle,
# steps log) to the end of the last REF cycle outside settle_ppm of the new word (frequency from
# the DCO's edges), until the next request or the end of the run; and whether `settled` rose
# before that. Prints settle_down_us, settle_up_us, settled_early_down, settled_early_up.
proc model_bench::words {log ph st fref} {
    variable settle_ppm; variable settle_hold
    set wl [modelrun::word_log $log]
    set rq [modelrun::requests $wl]
    set tr [dict get $st requests]
    if {[llength $rq] != 2 || [llength $tr] != 2} {
        error "model: [llength $tr] word requests made and [llength $rq] seen in the log, not 2"
    }
    set last [lindex $ph end 0]
    foreach name {down up} r $rq q $tr from {16 8} to {8 16} next [list [lindex $rq 1] ""] {
        lassign $q tq wq
        if {$wq != $to || [dict get $r from] != $from || [dict get $r to] != $to} {
            error "model: request $name asked for word $wq and ran [dict get $r from] to [dict get $r to], not $from to $to"
        }
        set t_req [expr {$tq * 1e-12}]
        # REF edges from two before the request to the next request's, or the log's last but one
        set k0 [expr {[dict get $r n] - 3}]
        set k1 [expr {$next eq "" ? $last - 1 : [dict get $next n] - 2}]
        set ref [lmap e $ph { if {[lindex $e 0] >= $k0 && [lindex $e 0] <= $k1} { expr {[lindex $e 1] * 1e-12} } else continue }]
        if {[llength $ref] != $k1 - $k0 + 1} { error "model: REF edges $k0..$k1 are not all in the phase log" }
        set clk [modelrun::dco_edges $ph $k0 $k1 $fref]
        set ppm [modelrun::cycle_ppm $ref $clk $to $fref]
        set d [modelrun::settle_time $ref $ppm $t_req $settle_ppm $settle_hold]
        set early [modelrun::settled_early $wl [dict get $r n] [dict get $d t_end]]
        spice::figure settle_${name}_us [format %.4f [expr {[dict get $d settle_s] * 1e6}]]
        spice::figure settled_early_$name $early
    }
}

# A small PNG (ImageMagick): each step's normalised response, their mean and the identified
# loop's response, first 60 cycles.
proc model_bench::plot {png ys ym yid title} {
    set W 640; set H 360; set x0 60; set x1 620; set y0 40; set y1 310
    set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    if {![file exists $font]} { error "model_bench::plot: font $font is missing" }
    set n 60; set ylo -0.1; set yhi 1.4
    set sx [expr {($x1 - $x0) / double($n)}]
    set sy [expr {($y1 - $y0) / ($yhi - $ylo)}]
    set cmd [list convert -size ${W}x$H xc:white -font $font -pointsize 11 -fill none]
    foreach v {0 0.5 1.0} {
        set y [expr {int($y1 - ($v - $ylo) * $sy)}]
        lappend cmd -stroke gray75 -draw "line $x0,$y $x1,$y" -stroke none -fill black \
            -annotate +30+[expr {$y + 4}] $v -fill none
    }
    for {set c 0} {$c <= $n} {incr c 10} {
        set x [expr {int($x0 + $c * $sx)}]
        lappend cmd -stroke gray75 -draw "line $x,$y0 $x,$y1" -stroke none -fill black \
            -annotate +[expr {$x - 6}]+[expr {$y1 + 14}] $c -fill none
    }
    foreach y [concat $ys [list $ym $yid]] col [concat [lrepeat [llength $ys] gray60] blue red] {
        set pts {}
        for {set i 0} {$i <= $n && $i < [llength $y]} {incr i} {
            lappend pts [format %.1f,%.1f [expr {$x0 + $i * $sx}] [expr {$y1 - ([lindex $y $i] - $ylo) * $sy}]]
        }
        lappend cmd -stroke $col -strokewidth [expr {$col eq "gray60" ? 1 : 2}] -draw "polyline [join $pts]"
    }
    lappend cmd -stroke gray40 -strokewidth 1 -draw "rectangle $x0,$y0 $x1,$y1" -stroke none -fill black \
        -annotate +10+18 $title -annotate +66+56 "DCO phase after a REF phase step, in steps (grey: each step, blue: mean, red: identified loop)" \
        -annotate +300+[expr {$H - 8}] "REF cycle after the step" PNG8:$png
    exec {*}$cmd
}

# A small PNG of a word-change run (folder wd): the DCO's frequency each REF cycle from the DCO's
# edges, and its error against the word last asked for, from a little before the first request.
proc model_bench::plot_words {wd png title} {
    set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    if {![file exists $font]} { error "model_bench::plot_words: font $font is missing" }
    set fref 250e6
    set ph [modelrun::read_phase [file join $wd dco_phase.log]]
    set rq [dict get [modelrun::read_steps [file join $wd steps.log]] requests]
    if {[llength $rq] < 1} { error "model_bench::plot_words: no request in $wd" }
    set k0 [expr {int([lindex $rq 0 0] * 1e-12 * $fref) - 25}]
    set k1 [expr {[lindex $ph end 0] - 1}]
    set ref [lmap e $ph { if {[lindex $e 0] >= $k0 && [lindex $e 0] <= $k1} { expr {[lindex $e 1] * 1e-12} } else continue }]
    set ppm [modelrun::cycle_ppm $ref [modelrun::dco_edges $ph $k0 $k1 $fref] 16 $fref]
    set ta [lindex $ref 0]; set tb [lindex $ref end]
    set W 640; set H 420; set x0 70; set x1 620
    set sx [expr {($x1 - $x0) / ($tb - $ta)}]
    set cmd [list convert -size ${W}x$H xc:white -font $font -pointsize 11 -fill none]
    # top: frequency 1.8 .. 4.2 GHz; bottom: error +-2000 ppm (clipped), the 500 ppm band
    set fa {}; set fe {}
    foreach p $ppm r0 [lrange $ref 0 end-1] r1 [lrange $ref 1 end] {
        set t [expr {0.5 * ($r0 + $r1)}]
        set w 16
        foreach q $rq { if {[lindex $q 0] * 1e-12 < $t} { set w [lindex $q 1] } }
        set f [expr {16 * $fref * (1 + $p * 1e-6)}]
        set e [expr {max(-2000.0, min(2000.0, ($f / ($w * $fref) - 1.0) * 1e6))}]
        set x [expr {$x0 + ($t - $ta) * $sx}]
        lappend fa [format %.1f,%.1f $x [expr {200 - ($f / 1e9 - 1.8) / 2.4 * 160}]]
        lappend fe [format %.1f,%.1f $x [expr {390 - ($e + 2000) / 4000 * 150}]]
    }
    foreach {v y} {2.0 0 3.0 0 4.0 0} {
        set y [expr {int(200 - ($v - 1.8) / 2.4 * 160)}]
        lappend cmd -stroke gray75 -draw "line $x0,$y $x1,$y" -stroke none -fill black -annotate +20+[expr {$y + 4}] "$v GHz" -fill none
    }
    foreach v {-2000 -500 0 500 2000} {
        set y [expr {int(390 - ($v + 2000) / 4000.0 * 150)}]
        lappend cmd -stroke [expr {abs($v) == 500 ? "orange" : "gray75"}] -draw "line $x0,$y $x1,$y" \
            -stroke none -fill black -annotate +16+[expr {$y + 4}] "$v ppm" -fill none
    }
    set step [expr {0.1e-6}]
    for {set t [expr {ceil($ta / $step) * $step}]} {$t <= $tb} {set t [expr {$t + $step}]} {
        set x [expr {int($x0 + ($t - $ta) * $sx)}]
        lappend cmd -stroke gray85 -draw "line $x,40 $x,390" -stroke none -fill black \
            -annotate +[expr {$x - 12}]+405 [format %.1f [expr {$t * 1e6}]] -fill none
    }
    foreach q $rq {
        set x [expr {int($x0 + ([lindex $q 0] * 1e-12 - $ta) * $sx)}]
        lappend cmd -stroke red -draw "line $x,40 $x,390" -stroke none -fill red -annotate +[expr {$x + 3}]+52 "word [lindex $q 1]" -fill none
    }
    lappend cmd -stroke blue -strokewidth 1 -draw "polyline [join $fa]" -draw "polyline [join $fe]" \
        -stroke gray40 -draw "rectangle $x0,40 $x1,200" -draw "rectangle $x0,240 $x1,390" \
        -stroke none -fill black -annotate +10+18 $title \
        -annotate +$x0+234 "error against the word asked for, each REF cycle (clipped at 2000 ppm)" \
        -annotate +300+418 "time, us" PNG8:$png
    exec {*}$cmd
}

# The ring's steps as the model carries them: tracking step in Hz at the 2 GHz codes over that at
# the 4 GHz codes (measured), the period model's exponents, and the fit's tracking step against
# the ring's at 4 GHz.
proc model_bench::steps_figures {dco c8} {
    set st [dict get $dco steps]
    set k4 [dict get $dco kdco_hz]; set k8 [dict get $c8 kdco_hz]
    spice::figure trk_hz_ratio_8_16 [format %.3f [expr {$k8 / $k4}]]
    spice::figure kdco8_mhz [format %.4f [expr {$k8 / 1e6}]]
    spice::figure band8 [dict get $c8 band]
    spice::figure steps_ptrk [format %.3f [dict get $st ptrk]]
    spice::figure steps_pacq [format %.3f [dict get $st pacq]]
    spice::figure fit_trk_of_ring [format %.3f [expr {[dict get $dco wtrk_s] / [dict get $st wtrk_s]}]]
    spice::figure fit_acq_of_ring [format %.3f [expr {[dict get $dco wacq_s] / [dict get $st wacq_s]}]]
}

proc model_bench::main {argv} {
    set png ""; set pngw ""
    foreach {k v} $argv {
        switch -- $k {
            --plot { set png [file normalize $v] }
            --plot-words { set pngw [file normalize $v] }
            default { error "model: unknown argument '$k'" }
        }
    }
    set c [spice::corner]
    set dir [spice::env dir]

    # blocks on transistors at this corner, with a record of what the model is built from (this
    # run's, read by nothing); then the model
    set fh [open [file join $dir blocks.txt] w]
    try {
        set dco [dcochar::measure [file join $dir dco]]
        puts $fh [list dco $dco]; flush $fh
        spice::figure dco_fit_ppm [format %.1f [dict get $dco fit_ppm]]
        spice::figure kdco_mhz [format %.4f [expr {[dict get $dco kdco_hz] / 1e6}]]
        set tdc [tdcchar::measure [file join $dir tdc]]
        puts $fh [list tdc $tdc]; close $fh; set fh ""
        spice::figure tdc_delta_ps [format %.3f [dict get $tdc delta_ps]]
        # the ring's own steps at the 4 GHz and the 2 GHz codes, into the model
        set c8 [dcochar::codes_at [file join $dir dco8] $dco $model_bench::f8]
        set dco [modelrun::local_steps $dco [dict get $dco step_point] [dict get $c8 step_point]]
        set fh [open [file join $dir blocks.txt] a]; puts $fh [list dco_steps $dco]; close $fh; set fh ""
        steps_figures $dco $c8
        # each part prints what it can; a failed part fails the bench after the others ran
        set err {}
        foreach part [list [list loop $dir $c $dco $tdc $png 16] [list loop $dir $c $dco $tdc "" 8] \
                          [list words_run $dir $c $dco $tdc $pngw] [list supply $dir $c $dco $tdc]] {
            if {[catch {{*}$part} m]} { lappend err $m }
        }
        if {[llength $err]} { error [join $err \n] }
    } finally {
        if {$fh ne ""} { close $fh }
        spice::report_cpu
    }
}

# The loop model from the two blocks' dicts at word 16 (dir/loop: cold start, gear held off) or
# word 8 (dir/loop8: preset start at 16 with the table searched, then word 8); prints the
# model's figures, bw_mhz and peaking_db at both words, the rest with the word's prefix at 8.
proc model_bench::loop {dir c dco tdc png word} {
    variable mode; variable fcw; variable step_ui; variable step_after_lock; variable step_every
    variable step_count; variable n_max; variable n_resp; variable n_lock; variable alpha; variable rho
    variable fit_max; variable kcf_design; variable off_r0_design; variable w8_after; variable n_w8
    variable req_gap
    set fref 250e6
    if {$word == $fcw} {
        set m $mode; set p ""; set sub loop; set n $n_max; set after $step_after_lock
        set lg [dict create MODE $mode FCW $fcw GEAR_OFF 1]
        if {$mode == 0} { dict set lg K_CF $kcf_design; dict set lg OFF_R0 $off_r0_design }
    } else {
        set m 1; set p w${word}_; set sub loop$word; set n $n_w8; set after $w8_after
        set lg [dict merge [preset_logic $dco] [dict create FILL 1 REQ_N 1 REQ_REL 1 REQ_CYC_0 $req_gap REQ_WORD_0 $word]]
    }
    set opts [dict create dco $dco tdc $tdc n_cycles $n vdd [dict get $c vdd] \
                  phase_step_ui $step_ui step_after_lock $after step_every $step_every \
                  step_count $step_count logic $lg]
    set log [modelrun::run [file join $dir $sub] $opts]
    if {$m == 0} {
        # the cold start's K_cf against the TDC bench's t_s/delta; codes with P = 0 (off_r0 in use)
        set cf [modelrun::cal_figures [modelrun::read_cal [file join $dir $sub cal.log]] $tdc $fref]
        spice::figure kcf_seed $kcf_design
        spice::figure kcf_cal [format %.4f [dict get $cf kcf_cal]]
        spice::figure kcf_tdc [format %.4f [dict get $cf kcf_tdc]]
        spice::figure kcf_err_pct [format %.2f [dict get $cf kcf_err_pct]]
        spice::figure t_ref_delta_cal [format %.2f [dict get $cf t_ref_delta_cal]]
        spice::figure t_ref_delta_err_pct [format %.2f [dict get $cf t_ref_delta_err_pct]]
        spice::figure first_rotation_codes [dict get $cf first_rotation]
    }
    set ph [modelrun::read_phase [file join $dir $sub dco_phase.log]]
    set st [modelrun::read_steps [file join $dir $sub steps.log]]
    set lock_cycle -1
    foreach r $log { if {[dict get $r lock] == 1} { set lock_cycle [dict get $r n]; break } }
    spice::figure ${p}mode $m
    spice::figure ${p}lock_cycle $lock_cycle
    if {[llength [dict get $st steps]] != $step_count || [dict get $st done] < 0} {
        error "model: the logic did not lock at word $word within $n REF cycles (lock flag first at $lock_cycle)"
    }
    set step_cycle [lindex [dict get $st steps] 0]

    # lock over the n_lock REF cycles before the first step (n_lock + 1 edges)
    set byn [dict create]
    foreach r $ph { dict set byn [lindex $r 0] [lindex $r 1] }
    set first [expr {$step_cycle - $n_lock - 1}]
    set ref {}
    for {set i $first} {$i < $step_cycle} {incr i} {
        if {![dict exists $byn $i]} { error "model: REF edge $i is not in the phase log (the DCO was off)" }
        lappend ref [expr {[dict get $byn $i] * 1e-12}]
    }
    set clk [modelrun::dco_edges $ph $first [expr {$step_cycle - 1}] $fref]
    set cyc [lmap r $log { if {[dict get $r n] >= $first && [dict get $r n] < $step_cycle} { set r } else continue }]
    set v [lock::verdict $cyc $ref $clk $word]
    spice::figure ${p}locked [dict get $v locked]
    spice::figure ${p}freq_err_ppm [format %.1f [dict get $v freq_err_signed_ppm]]
    spice::figure ${p}phi_max_ui [format %.4f [dict get $v phi_max_ui]]
    if {![dict get $v locked]} {
        error "model: not locked before the first step ([dict get $v freq_err_signed_ppm] ppm, |phi_E| up to [dict get $v phi_max_ui] UI, [dict get $v rail] cycles at a rail)"
    }

    # closed-loop transfer from the mean of the steps (each towards the tracking code's middle)
    set ys {}; set sum {}
    for {set i 0} {$i < $step_count} {incr i} {
        set k [lindex [dict get $st steps] $i]
        # the wrapper steps REF by step_ui of T_ref/FCW, the start word (16 in both runs): step_ui
        # N/16 of the DCO's period at word N
        set s [expr {[lindex [dict get $st signs] $i] * $step_ui * $word / 16.0}]
        set y [modelrun::step_response $ph $word $k $s $n_resp]
        lappend ys $y
        set sum [expr {$sum eq "" ? $y : [lmap a $sum b $y {expr {$a + $b}}]}]
    }
    set ym [lmap a $sum {expr {$a / double($step_count)}}]
    # the loop identified from the mean response (rows), and |H| read from it directly
    set id [modelrun::identify $ym $alpha $rho $fref]
    set t [modelrun::transfer $ym $fref]
    # tracking code at a rail (0 or 32) during the responses: the step left the linear range
    set rail 0
    foreach r $log {
        if {[dict get $r n] >= $step_cycle && ([dict get $r fine] == 0 || [dict get $r fine] == 32)} { incr rail }
    }
    # both words under the row's own names (each value judged), and under the word's own
    spice::figure bw_mhz [format %.3f [dict get $id bw_mhz]]
    spice::figure peaking_db [format %.3f [dict get $id peaking_db]]
    spice::figure bw${word}_mhz [format %.3f [dict get $id bw_mhz]]
    spice::figure peaking${word}_db [format %.3f [dict get $id peaking_db]]
    spice::figure ${p}latency_cycles [expr {[dict get $id lat] + 0.5}]
    spice::figure ${p}gain_p [format %.4f [dict get $id gp]]
    spice::figure ${p}gain_i [format %.4f [dict get $id gi]]
    spice::figure ${p}fit_rms [format %.4f [dict get $id rms]]
    spice::figure ${p}bw_direct_mhz [format %.3f [dict get $t bw_mhz]]
    spice::figure ${p}peaking_direct_db [format %.3f [dict get $t peaking_db]]
    spice::figure ${p}step_ui $step_ui
    spice::figure ${p}step_rail_cycles $rail
    if {[dict get $id rms] > $fit_max} {
        error "model: the mean response is [dict get $id rms] rms off the built loop's nearest one (limit $fit_max)"
    }
    if {$png ne ""} {
        set yid [modelrun::zstep [modelrun::built [dict get $id gp] [dict get $id gi] $alpha $rho [dict get $id lat]] 61]
        plot $png $ys $ym $yid "Model at [dict get $c corner], 4 GHz: $step_count REF phase steps of $step_ui UI, gear held off"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
