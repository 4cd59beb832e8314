# loop.tcl -- bench `loop`: the whole ADPLL loop on transistors at one corner.
#
# Every analog block is transistors (spice/adpll.sp and its blocks); the logic that acts during
# the run (rtl/, top adpll_cosim) runs in Icarus through ngspice's d_cosim, behind XSPICE bridges
# whose outputs drive kit inverters, which drive the analog bank lines. REF is a 250 MHz pulse
# with 20 ps edges through a source resistance; clk_out drives the 50 fF spine; the held codes
# carry a gate load each. The run starts from the preset codes of bench/loop_<corner>.txt with
# the DCO's start phase set by the REF pin's delay (a phase error of about a quarter period at
# the logic's re-zero) and runs 40 REF cycles after the re-zero.
#
# Prints (architecture, "Measurement definitions"; tcl/lock.tcl): locked, settle_cycles,
# freq_err_ppm (magnitude), freq_err_signed_ppm, dt_final_ps, power_mw, phase_err0_ui (the
# logic's phase error at the re-zero), cpu_min. Exits non-zero when anything fails.
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl lock.tcl]

namespace eval loop {
    # Names the logic's wrapper (rtl/cosim/adpll_cosim.sv) takes as parameters.
    variable logic_keys {FCW BAND ACQ TRK K_CF OFF_C0P0 OFF_C0P1 OFF_C1P0 OFF_C1P1 OFF_C2P0
        OFF_C2P1 OFF_C3P0 OFF_C3P1 OFF_C4P0 OFF_C4P1 OFF_R0 T_REF_DELTA K_DCO_HZ F_REF_HZ ALPHA RHO
        GEAR_MAX GEAR_THR_UI LOCK_THR_UI LOL_THR_UI START_CYC FINE_EN}
    # Run settings: first REF edge (ns), reset release (ns), REF cycles after the re-zero.
    variable run_keys {TREF0_NS RST_NS N_CYCLES}
}

# The presets: spice::read_params (tcl/spice.tcl) with the names this bench needs.
proc loop::read_presets {file keys} { return [spice::read_params $file $keys] }

# Bus names, MSB first.
proc loop::bus {name hi} {
    set out {}
    for {set i $hi} {$i >= 0} {incr i -1} { lappend out $name$i }
    return $out
}

# The deck's body (everything but the control block).
proc loop::body {p vvp} {
    set tref [expr {1.0 / [dict get $p F_REF_HZ]}]
    set t0 [expr {[dict get $p TREF0_NS] * 1e-9}]
    set trst [expr {[dict get $p RST_NS] * 1e-9}]
    set banks [concat en fine_en [loop::bus band 5] [loop::bus acq 4] [loop::bus trk 31]]
    set codes [concat [loop::bus m 3] [loop::bus qm 5] [loop::bus qr 7] [loop::bus q 4]]
    set codes [lsearch -all -inline -not -exact $codes qm0]
    set L {}
    # REF: a 250 MHz sine (a crystal oscillator's output) through a source resistance to the
    # REF pin, whose kit buffer squares it; its rising crossing of vdd/2 is at t0 + k*Tref.
    # A sine has no corners: a pulse source's corners are breakpoints at which this deck's
    # transient stopped ("timestep too small"; docs/failures.md).
    set ph [expr {-360.0 * $t0 / $tref}]
    set ph [expr {$ph - 360.0 * floor($ph / 360.0)}]
    # the supply comes up in 200 ps: the run is a power-up from zero (uic)
    lappend L "Vdd vdd 0 PWL(0 0 200p {vdd})" \
        "Vref refs 0 SIN({vdd/2} {vdd/2} [dict get $p F_REF_HZ] 0 0 [format %.4f $ph])" \
        "Rref refs ref_in {100*rscale}" \
        "* the logic's reset: released after the supply and the bias have come up" \
        "Vrst rsts 0 PWL(0 0 $trst 0 [expr {$trst + 20e-12}] {vdd})" \
        "Rrst rsts rst_a {1k*rscale}" "Crst rst_a 0 {0.5f*cscale}"
    # Codes into the logic: a gate load each, read by an adc_bridge at vdd/2.
    foreach c $codes { lappend L "Cl_$c $c 0 {0.5f*cscale}" }
    set din [concat ref_in rst_a $codes]
    set ddig [lmap x $din {string cat d_ $x}]
    lappend L "aadc \[$din\] \[$ddig\] adc1" \
        ".model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"
    # The logic: one input vector, one output vector (first element = MSB). The image is named
    # relative to the run folder: ngspice lower-cases the string, which would break a path with
    # capitals in it.
    set dout [concat [lmap x $banks {string cat o_ $x}] o_lock o_lol]
    lappend L "actl \[$ddig\] \[$dout\] ctl" \
        ".model ctl d_cosim(simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1e-12)"
    # Each logic output drives a kit inverter, which drives the analog line. The banks' analog
    # lines are the complement of the logic's code (high connects a capacitor); en and fine_en
    # are wanted at their logic sense, so their bridges take the complement.
    set dac_in {}; set lv {}
    foreach b $banks {
        lappend dac_in [expr {$b in {en fine_en} ? "~o_$b" : "o_$b"}]
        lappend lv l_$b
    }
    lappend L "adac \[$dac_in\] \[$lv\] dac1" \
        ".model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)"
    foreach b $banks { lappend L "xd_$b 0 vdd l_$b $b INVx1_ASAP7_75t_L" "Cw_$b $b 0 {cw}" }
    lappend L "xtop vdd 0 ref_in clk_out $banks $codes rrd adpll" \
        "* the tile's clock spine" "Cspine clk_out 0 {50f*cscale}"
    return [join $L \n]
}

proc loop::main {} {
    variable logic_keys; variable run_keys
    set c [spice::corner]
    set dir [spice::env dir]
    set root [spice::root]
    set p [loop::read_presets [file join $root bench loop_[dict get $c corner].txt] [concat $logic_keys $run_keys]]
    # The logic with this corner's presets, built into the run folder.
    set vvp [file join $dir ctl.vvp]
    set flags {}
    foreach k $logic_keys { lappend flags "-Padpll_cosim.$k=[dict get $p $k]" }
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root rtl cosim adpll_cosim.sv]]
    file delete -force [file join $dir logic_cycles.log]
    exec iverilog -g2012 {*}$flags -Padpll_cosim.LOG=\"logic_cycles.log\" -s adpll_cosim -o $vvp {*}$src
    set tref [expr {1.0 / [dict get $p F_REF_HZ]}]
    set t0 [expr {[dict get $p TREF0_NS] * 1e-9}]
    set ncyc [dict get $p N_CYCLES]
    set start [dict get $p START_CYC]
    set tstop [expr {$t0 + ($start + $ncyc + 0.5) * $tref}]
    # trap, at most 3 ps a step (5 ps stopped on "timestep too small" in the Vernier's
    # arbiters); the ordinary truncation-error tolerance (trtol 7), which XSPICE would cut to 1.
    set ctl [list "set xtrtol=7" \
        "tran 1p [format %.4gn [expr {$tstop * 1e9}]] 0 3p uic" \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop.dat v(ref_in) v(clk_out) i(vdd)"]
    set parents {dco.sp dco_count.sp vernier.sp tdc.sp clkout.sp adpll.sp}
    # Icarus cannot step back when the analog solver rejects a step after a logic event: ngspice
    # says "time reversal (a->b) in Icarus Shim VPI". Each such backstep is counted and bounded
    # here (a figure), not ignored: the logic acts 2 ns after its inputs settle, so a backstep of
    # under 1 ps moves no decision.
    # gear (second order, which damps stiff nodes where trap does not): with trap the run
    # stopped on "timestep too small" in the launch replica at 65 ns (docs/failures.md).
    set log [spice::run $dir loop [spice::deck "ADPLL loop on transistors" $parents [loop::body $p $vvp] $ctl \
        "method=gear maxord=2"] \
        {loop.dat} {{time reversal \([-0-9.e+]+->[-0-9.e+]+\) in Icarus Shim VPI}}]
    lassign [loop::backsteps $log] nback maxback
    if {$maxback > 1e-12} { error "loop: the logic stepped back [format %.3g $maxback] s, more than 1 ps" }
    set w [spice::read_wrdata [file join $dir loop.dat]]
    set t [dict get $w time]
    set vh [expr {[dict get $c vdd] / 2.0}]
    set refe [spice::crossings $t [dict get $w v(ref_in)] $vh rise]
    set clke [spice::crossings $t [dict get $w v(clk_out)] $vh rise]
    # The run's cycles: from the REF edge of the re-zero, 40 cycles (41 edges).
    if {[llength $refe] < $start + $ncyc + 1} {
        error "loop: [llength $refe] REF edges, fewer than [expr {$start + $ncyc + 1}]"
    }
    set refe [lrange $refe $start [expr {$start + $ncyc}]]
    set d [lock::lock $refe $clke [dict get $p FCW]]
    set isup [lmap x [dict get $w i(vdd)] {expr {-$x}}]
    set pw [lock::power_mw $refe $t $isup [dict get $c vdd]]
    set phi0 [loop::phase_at_rezero [file join $dir logic_cycles.log] $start]
    spice::figure locked [dict get $d locked]
    spice::figure settle_cycles [dict get $d settle_cycles]
    spice::figure freq_err_ppm [format %.1f [dict get $d abs_ppm]]
    spice::figure freq_err_signed_ppm [format %.1f [dict get $d ppm]]
    spice::figure dt_final_ps [format %.2f [expr {[dict get $d dt_final] * 1e12}]]
    spice::figure power_mw [format %.3f $pw]
    spice::figure phase_err0_ui [format %.3f $phi0]
    spice::figure cosim_backsteps $nback
    spice::figure cosim_backstep_max_ps [format %.4f [expr {$maxback * 1e12}]]
    spice::report_cpu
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

# The logic's phase error (UI) on the cycle after the re-zero, from its per-cycle log (lines
# "cycle time_ps phi_E fine gear lock q D"). Errors on a missing, garbled or short log.
proc loop::phase_at_rezero {file start} {
    if {![file exists $file]} { error "loop: the logic's log $file is missing" }
    set fh [open $file r]; set lines [split [string trim [read $fh]] \n]; close $fh
    foreach line $lines {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 8} { error "loop: $file: '$line' has [llength $f] fields, not 8" }
        foreach v $f { if {![spice::isnum $v]} { error "loop: $file: '$v' is not a number" } }
        if {[lindex $f 0] == $start} { return [lindex $f 2] }
    }
    error "loop: $file has no line for cycle $start"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main} msg]} { puts stderr "loop: $msg"; exit 1 }
}
