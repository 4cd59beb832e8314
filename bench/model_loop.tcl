# model_loop.tcl -- the loop model closed at 4 GHz in ngspice: Verilog-A DCO (model/dco.va),
# behavioural retimer, TDC and counter (model/tdc_behav.sv) and the loop logic (rtl/) through
# d_cosim. Starts from the preset codes with the DCO's phase PHASE_ERR_UI behind its lock point
# and runs N_CYCLES REF cycles; every number comes from one parameter file (model/params.txt).
#
#   tclsh bench/model_loop.tcl ?params-file? ?--plot docs/loop_behav.png?
#
# Run folder: $SIGNOFF_DIR when set, else build/model_loop. Prints figures "model_loop.<name> =
# value" and exits 1 when the loop does not lock or anything fails.
# Lock (architecture, "Measurement definitions"): dt_n = REF edge to the next DCO rising edge;
# settled from the first cycle after which |dt_n - dt_final| <= 10 ps holds to the end, dt_final
# the mean of the last 8; locked = settled by cycle 32, the last 8 cycles held, and the mean DCO
# frequency over the last 8 REF cycles within 500 ppm of N * fref; here also |phi_E| < 1/16 UI
# in the logic's log over the last 8 cycles.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. tcl spice.tcl]

namespace eval model_loop {
    # Parameters of each consumer (the rest of the file is run settings).
    variable logic_keys {FCW BAND ACQ TRK K_CF OFF_C0P0 OFF_C0P1 OFF_C1P0 OFF_C1P1 OFF_C2P0
        OFF_C2P1 OFF_C3P0 OFF_C3P1 OFF_C4P0 OFF_C4P1 OFF_R0 T_REF_DELTA K_DCO_HZ F_REF_HZ ALPHA RHO
        GEAR_MAX GEAR_THR_UI LOCK_THR_UI LOL_THR_UI START_CYC FINE_EN}
    variable tdc_keys {T_S DELTA M_FAST T_START T_RT T_LAG}
    variable dco_keys {F_MID BAND_STEP ACQ_STEP TRK_STEP}
    variable run_keys {PHASE_ERR_UI N_CYCLES}
    variable t_ref0 1e-9      ;# first REF rising edge (s)
    variable vdd 0.7
}

# Read "NAME = number" lines ('#' comments). Errors on a missing file, a line that does not
# parse, a repeated name or a missing required name. Returns a dict.
proc model_loop::read_params {file} {
    variable logic_keys; variable tdc_keys; variable dco_keys; variable run_keys
    return [spice::read_params $file [concat $logic_keys $tdc_keys $dco_keys $run_keys]]
}

# iverilog -P flags for top `top` from the names in `keys`.
proc model_loop::pflags {params top keys} {
    set out {}
    foreach k $keys { lappend out "-P$top.$k=[dict get $params $k]" }
    return $out
}

# DCO frequency at the preset codes (the Verilog-A model's equation).
proc model_loop::f_preset {p} {
    dict with p {
        return [expr {$F_MID * pow(1.0 + $BAND_STEP, $BAND - 32) * pow(1.0 + $ACQ_STEP, $ACQ - 16)
                      * (1.0 + $TRK_STEP * ($TRK - 16))}]
    }
}

# Initial DCO phase (cycles) that puts the DCO's edge PHASE_ERR_UI of a period later than its
# lock point at the REF edge of the re-zero cycle. Lock point of the model: phi_E = 0 where
# eps = (rrd - REF - T_START)/T = (dt + T + T_RT - T_START)/T is 1/2 modulo 1, so
# dt_lock = T/2 - (T_RT - T_START).
proc model_loop::ph0 {p} {
    variable t_ref0
    set f [f_preset $p]
    set T [expr {1.0 / $f}]
    set tr [expr {$t_ref0 + [dict get $p START_CYC] / [dict get $p F_REF_HZ] + 10e-12}]
    set dtl [expr {$T / 2.0 - ([dict get $p T_RT] - [dict get $p T_START]) * 1e-12}]
    set dt0 [expr {$dtl + [dict get $p PHASE_ERR_UI] * $T}]
    set x [expr {-$f * ($tr + $dt0)}]
    return [expr {$x - floor($x)}]
}

# Text of the deck. vvp, osdi and log are absolute paths (log: the logic's per-cycle lines).
proc model_loop::deck {p vvp osdi} {
    variable t_ref0; variable vdd
    set tref [expr {1.0 / [dict get $p F_REF_HZ]}]
    set tstop [expr {$t_ref0 + ([dict get $p N_CYCLES] + 0.5) * $tref}]
    set dlog {}; set alog {}; set dac_in {}
    foreach n {en} { lappend dlog ${n}_d; lappend alog $n; lappend dac_in ${n}_d }
    foreach {bus w} {b 6 a 5 t 32} {
        for {set i [expr {$w - 1}]} {$i >= 0} {incr i -1} {
            # Logic sense on the cosim side; the analog bank line is its complement.
            lappend dlog $bus${i}_d; lappend alog $bus$i; lappend dac_in ~$bus${i}_d
        }
    }
    lappend dlog rrd_d; lappend alog rrd; lappend dac_in rrd_d
    set dco_pars {}
    foreach k {F_MID BAND_STEP ACQ_STEP TRK_STEP} { lappend dco_pars "[string tolower $k]=[dict get $p $k]" }
    set L [list "* loop model: Verilog-A DCO, behavioural TDC and counter, loop logic by d_cosim" \
        "Vref refs 0 PULSE(0 $vdd $t_ref0 20p 20p [expr {$tref / 2 - 20e-12}] $tref)" \
        "* REF through a source resistance into a gate load: real 20 ps edges" \
        "Rref refs ref 100" "Cref ref 0 1f" \
        "Vrst rsts 0 PWL(0 0 0.2n 0 0.22n $vdd)" \
        "aadc \[ref ck rsts\] \[ref_d ck_d rst_d\] adc1" \
        ".model adc1 adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=1e-12 fall_delay=1e-12)" \
        "acos \[ref_d ck_d rst_d\] \[$dlog\] ctl" \
        ".model ctl d_cosim(simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1e-12)" \
        "adac \[$dac_in\] \[$alog\] dac1" \
        ".model dac1 dac_bridge(out_low=0 out_high=$vdd t_rise=1e-12 t_fall=1e-12)" \
        "N1 [lrange $alog 0 end-1] ck dcom" \
        ".model dcom dco ([join $dco_pars] ph0=[format %.6f [ph0 $p]] vdd=$vdd)" \
        ".control" "pre_osdi $osdi" "set num_threads=1" \
        "* 1 ps step: bounds the adc_bridge's edge-time error at the TDC and counter" \
        "tran 1p [format %.4gn [expr {$tstop * 1e9}]] 0 1p" \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop.dat v(ref) v(ck)" \
        ".endc" ".end"]
    return [join $L \n]\n
}

# dt_n: for each REF rising edge, the time to the next DCO rising edge (s). Errors when the
# DCO has no edge after a REF edge, or either list is empty.
proc model_loop::dt_series {tref tck} {
    if {[llength $tref] == 0 || [llength $tck] == 0} { error "model_loop::dt_series: no edges" }
    set out {}; set j 0; set n [llength $tck]
    foreach t $tref {
        while {$j < $n && [lindex $tck $j] <= $t} { incr j }
        if {$j >= $n} { error "model_loop::dt_series: no DCO edge after the REF edge at $t" }
        lappend out [expr {[lindex $tck $j] - $t}]
    }
    return $out
}

# Settling: index of the first cycle from which |dt - final| <= tol to the end, with final the
# mean of the last `last` values. Errors when there are fewer than `last` values.
proc model_loop::settle {dts tol {last 8}} {
    if {[llength $dts] < $last} { error "model_loop::settle: [llength $dts] cycles, fewer than $last" }
    set fin 0.0
    foreach v [lrange $dts end-[expr {$last - 1}] end] { set fin [expr {$fin + $v / $last}] }
    set k [llength $dts]
    for {set i [expr {[llength $dts] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $dts $i] - $fin) > $tol} break
        set k $i
    }
    return [list $k $fin]
}

# Mean frequency error (ppm) of the DCO edges within [t0, t1] against fnom.
proc model_loop::freq_err_ppm {tck t0 t1 fnom} {
    set e {}
    foreach t $tck { if {$t >= $t0 && $t <= $t1} { lappend e $t } }
    if {[llength $e] < 9} { error "model_loop::freq_err_ppm: [llength $e] DCO edges in the window" }
    set f [expr {([llength $e] - 1) / ([lindex $e end] - [lindex $e 0])}]
    return [expr {($f / $fnom - 1.0) * 1e6}]
}

# The logic's per-cycle log: lines "cycle time_ps phi_E fine gear lock q D".
# Returns a list of {cycle time phi fine gear lock}. Errors on an empty or garbled file.
proc model_loop::read_log {file} {
    if {![file exists $file]} { error "model_loop::read_log: $file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set out {}; set ln 0
    foreach line [split [string trim $text] \n] {
        incr ln
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 8} { error "model_loop::read_log: $file:$ln has [llength $f] fields, not 8" }
        foreach v $f { if {![spice::isnum $v]} { error "model_loop::read_log: $file:$ln: '$v' is not a number" } }
        lappend out [lrange $f 0 5]
    }
    if {[llength $out] == 0} { error "model_loop::read_log: $file is empty" }
    return $out
}

# A small PNG (ImageMagick): the logic's phase error (UI) and dt_n - dt_final (ps) per REF cycle.
proc model_loop::plot {png cyc phi dtc dterr title} {
    set W 640; set H 380; set x0 60; set x1 620; set ya0 40; set ya1 170; set yb0 200; set yb1 330
    set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    if {![file exists $font]} { error "model_loop::plot: font $font is missing" }
    set nmax [tcl::mathfunc::max {*}$cyc {*}$dtc]
    set sx [expr {($x1 - $x0) / double($nmax)}]
    set pmax 0.5
    set emax [expr {max(20.0, 1.1 * [tcl::mathfunc::max {*}[lmap v $dterr {expr {abs($v)}}]])}]
    set da {}; set db {}
    foreach c $cyc v $phi {
        lappend da [format %.1f,%.1f [expr {$x0 + $c * $sx}] [expr {($ya0 + $ya1) / 2.0 - $v / $pmax * ($ya1 - $ya0) / 2.0}]]
    }
    foreach c $dtc v $dterr {
        lappend db [format %.1f,%.1f [expr {$x0 + $c * $sx}] [expr {($yb0 + $yb1) / 2.0 - $v / $emax * ($yb1 - $yb0) / 2.0}]]
    }
    set ym [expr {($ya0 + $ya1) / 2}]; set ybm [expr {($yb0 + $yb1) / 2}]
    set cmd [list convert -size ${W}x$H xc:white -font $font -pointsize 11 -fill none \
        -stroke gray75 -draw "line $x0,$ym $x1,$ym" -draw "line $x0,$ybm $x1,$ybm"]
    for {set c 0} {$c <= $nmax} {incr c 10} {
        set x [expr {int($x0 + $c * $sx)}]
        lappend cmd -stroke gray75 -draw "line $x,$ya0 $x,$ya1" -draw "line $x,$yb0 $x,$yb1" \
            -stroke none -fill black -annotate +[expr {$x - 6}]+[expr {$yb1 + 14}] $c -fill none
    }
    lappend cmd -stroke gray40 -draw "rectangle $x0,$ya0 $x1,$ya1" -draw "rectangle $x0,$yb0 $x1,$yb1" \
        -stroke blue -strokewidth 1.5 -draw "polyline [join $da]" \
        -stroke red -draw "polyline [join $db]" -stroke none -fill black \
        -annotate +10+18 $title \
        -annotate +66+54 "phase error phi_E read by the logic, UI" \
        -annotate +66+214 "dt_n - dt_final: REF edge to next DCO edge, ps" \
        -annotate +30+[expr {$ya0 + 4}] "+$pmax" -annotate +30+[expr {$ya1 + 4}] "-$pmax" \
        -annotate +44+[expr {$ym + 4}] 0 -annotate +44+[expr {$ybm + 4}] 0 \
        -annotate +20+[expr {$yb0 + 4}] [format "+%.0f" $emax] -annotate +20+[expr {$yb1 + 4}] [format "-%.0f" $emax] \
        -annotate +300+[expr {$H - 8}] "REF cycle" $png
    exec {*}$cmd
}

proc model_loop::main {argv} {
    variable logic_keys; variable tdc_keys; variable t_ref0; variable vdd
    set root [spice::root]
    set pfile [file join $root model params.txt]; set png ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "--plot"} { set png [file normalize [lindex $argv [incr i]]] } else { set pfile [file normalize $a] }
    }
    set p [read_params $pfile]
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ?
                   $::env(SIGNOFF_DIR) : [file join $root build model_loop]}]
    file mkdir $dir
    set osdi [file join $root build osdi dco.osdi]
    if {![file exists $osdi]} { error "model_loop: $osdi is missing: run `make model`" }
    # The logic with this file's presets, built into the run folder.
    set vvp [file join $dir loop_behav.vvp]
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root rtl cosim adpll_cosim.sv] \
                 [file join $root model tdc_behav.sv] [file join $root model loop_behav_cosim.sv]]
    exec iverilog -g2012 {*}[pflags $p loop_behav_cosim [concat $logic_keys $tdc_keys]] \
        -Ploop_behav_cosim.LOG=\"logic_cycles.log\" -s loop_behav_cosim -o $vvp {*}$src
    file delete -force [file join $dir logic_cycles.log]
    set t0 [clock milliseconds]
    spice::run $dir loop_behav [deck $p $vvp $osdi] {loop.dat}
    set cpu [expr {([clock milliseconds] - $t0) / 60000.0}]
    set w [spice::read_wrdata [file join $dir loop.dat]]
    set vh [expr {$vdd / 2.0}]
    set tref [spice::crossings [dict get $w time] [dict get $w v(ref)] $vh rise]
    set tck [spice::crossings [dict get $w time] [dict get $w v(ck)] $vh rise]
    set ncyc [dict get $p N_CYCLES]
    if {[llength $tref] < $ncyc} { error "model_loop: [llength $tref] REF edges, fewer than $ncyc" }
    set tref [lrange $tref 0 [expr {$ncyc - 1}]]
    set dts [dt_series $tref $tck]
    lassign [settle $dts 10e-12 8] k fin
    set fnom [expr {[dict get $p FCW] * [dict get $p F_REF_HZ]}]
    set ferr [freq_err_ppm $tck [lindex $tref end-8] [lindex $tref end] $fnom]
    set log [read_log [file join $dir logic_cycles.log]]
    if {[llength $log] < $ncyc} { error "model_loop: the logic logged [llength $log] cycles, fewer than $ncyc" }
    set start [dict get $p START_CYC]
    set phi0 [lindex $log $start 2]
    # The logic's own view too: |phi_E| over the last 8 cycles within the lock band (1/16 UI).
    # A slow phase drift can stay inside 10 ps of dt_final and still be far from lock.
    set phimax 0.0
    foreach r [lrange $log [expr {$ncyc - 8}] [expr {$ncyc - 1}]] { set phimax [expr {max($phimax, abs([lindex $r 2]))}] }
    set locked [expr {$k <= 32 && $k <= $ncyc - 8 && abs($ferr) <= 500.0 && $phimax < 0.0625}]
    spice::figure model_loop.phi_start_ui $phi0
    spice::figure model_loop.phi_last8_max_ui $phimax
    spice::figure model_loop.settle_cycles $k
    spice::figure model_loop.dt_final_ps [format %.2f [expr {$fin * 1e12}]]
    spice::figure model_loop.freq_err_ppm [format %.1f $ferr]
    spice::figure model_loop.fine_final [lindex $log end 3]
    spice::figure model_loop.locked $locked
    spice::figure model_loop.cpu_min [format %.2f $cpu]
    if {$png ne ""} {
        set cyc {}; set phi {}
        foreach r [lrange $log $start end] { lappend cyc [lindex $r 0]; lappend phi [lindex $r 2] }
        set dtc {}; set dterr {}; set i 0
        foreach d $dts { lappend dtc $i; lappend dterr [expr {($d - $fin) * 1e12}]; incr i }
        plot $png $cyc $phi $dtc $dterr \
            "Model: bench/model_loop.tcl, interim parameters, 4 GHz, DCO [dict get $p PHASE_ERR_UI] UI late at the start"
    }
    if {!$locked} { error "model_loop: not locked (settled at cycle $k, frequency error $ferr ppm, |phi_E| up to $phimax UI in the last 8 cycles)" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_loop::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
