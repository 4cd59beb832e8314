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
}

# DCO rising edges (s) between REF edges first..last of a phase log, and a little after: the
# phase runs at 1/period from each REF rising edge to its falling edge (t + T_ref/2), where the
# logic's new codes act, then at the rate that meets the next edge's phase.
proc model_bench::dco_edges {phases first last fref} {
    set out {}
    set byn [dict create]
    foreach r $phases { dict set byn [lindex $r 0] $r }
    for {set n $first} {$n <= $last} {incr n} {
        foreach k [list $n [expr {$n + 1}]] {
            if {![dict exists $byn $k]} { error "model_bench::dco_edges: REF edge $k is not in the phase log" }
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

proc model_bench::main {argv} {
    set png ""
    foreach {k v} $argv {
        if {$k eq "--plot"} { set png [file normalize $v] } else { error "model: unknown argument '$k'" }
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
        loop $dir $c $dco $tdc $png
    } finally {
        if {$fh ne ""} { close $fh }
        spice::report_cpu
    }
}

# The loop model from the two blocks' dicts, in dir/loop; prints the model's figures.
proc model_bench::loop {dir c dco tdc png} {
    variable mode; variable fcw; variable step_ui; variable step_after_lock; variable step_every
    variable step_count; variable n_max; variable n_resp; variable n_lock; variable alpha; variable rho
    variable fit_max; variable kcf_design; variable off_r0_design
    set fref 250e6
    set lg [dict create MODE $mode FCW $fcw GEAR_OFF 1]
    if {$mode == 0} { dict set lg K_CF $kcf_design; dict set lg OFF_R0 $off_r0_design }
    set opts [dict create dco $dco tdc $tdc n_cycles $n_max vdd [dict get $c vdd] \
                  phase_step_ui $step_ui step_after_lock $step_after_lock step_every $step_every \
                  step_count $step_count logic $lg]
    set log [modelrun::run [file join $dir loop] $opts]
    if {$mode == 0} {
        # the cold start's K_cf against the TDC bench's t_s/delta; codes with P = 0 (off_r0 in use)
        set cf [modelrun::cal_figures [modelrun::read_cal [file join $dir loop cal.log]] $tdc $fref]
        spice::figure kcf_seed $kcf_design
        spice::figure kcf_cal [format %.4f [dict get $cf kcf_cal]]
        spice::figure kcf_tdc [format %.4f [dict get $cf kcf_tdc]]
        spice::figure kcf_err_pct [format %.2f [dict get $cf kcf_err_pct]]
        spice::figure t_ref_delta_cal [format %.2f [dict get $cf t_ref_delta_cal]]
        spice::figure t_ref_delta_err_pct [format %.2f [dict get $cf t_ref_delta_err_pct]]
        spice::figure first_rotation_codes [dict get $cf first_rotation]
    }
    set ph [modelrun::read_phase [file join $dir loop dco_phase.log]]
    set st [modelrun::read_steps [file join $dir loop steps.log]]
    set lock_cycle -1
    foreach r $log { if {[dict get $r lock] == 1} { set lock_cycle [dict get $r n]; break } }
    spice::figure mode $mode
    spice::figure lock_cycle $lock_cycle
    if {[llength [dict get $st steps]] != $step_count || [dict get $st done] < 0} {
        error "model: the logic did not lock within $n_max REF cycles (lock flag first at $lock_cycle)"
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
    set clk [dco_edges $ph $first [expr {$step_cycle - 1}] $fref]
    set cyc [lmap r $log { if {[dict get $r n] >= $first && [dict get $r n] < $step_cycle} { set r } else continue }]
    set v [lock::verdict $cyc $ref $clk $fcw]
    spice::figure locked [dict get $v locked]
    spice::figure freq_err_ppm [format %.1f [dict get $v freq_err_signed_ppm]]
    spice::figure phi_max_ui [format %.4f [dict get $v phi_max_ui]]
    if {![dict get $v locked]} {
        error "model: not locked before the first step ([dict get $v freq_err_signed_ppm] ppm, |phi_E| up to [dict get $v phi_max_ui] UI, [dict get $v rail] cycles at a rail)"
    }

    # closed-loop transfer from the mean of the steps (each towards the tracking code's middle)
    set ys {}; set sum {}
    for {set i 0} {$i < $step_count} {incr i} {
        set k [lindex [dict get $st steps] $i]
        set s [expr {[lindex [dict get $st signs] $i] * $step_ui}]
        set y [modelrun::step_response $ph $fcw $k $s $n_resp]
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
    spice::figure bw_mhz [format %.3f [dict get $id bw_mhz]]
    spice::figure peaking_db [format %.3f [dict get $id peaking_db]]
    spice::figure latency_cycles [expr {[dict get $id lat] + 0.5}]
    spice::figure gain_p [format %.4f [dict get $id gp]]
    spice::figure gain_i [format %.4f [dict get $id gi]]
    spice::figure fit_rms [format %.4f [dict get $id rms]]
    spice::figure bw_direct_mhz [format %.3f [dict get $t bw_mhz]]
    spice::figure peaking_direct_db [format %.3f [dict get $t peaking_db]]
    spice::figure step_ui $step_ui
    spice::figure step_rail_cycles $rail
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
