# dco.tcl -- the DCO bench: at the corner, the bias and the DCO on transistors, the bank lines and
# en driven the way the logic drives them (an XSPICE dac_bridge into a kit inverter), ck loaded by
# an equivalent of its next stages. Many code points share one transient: the codes step at
# known times and each point's window holds 3 settling cycles and at least 8 measured ones.
#   run "ends"     all capacitors out (logic codes 63/31/32) and all in (0/0/0): places the windows
#   runs "bands_*" bands at both ends of their own range (acq 0 trk 0, acq 31 trk 32)
#   run "near4"    the band for 4 GHz: acquisition codes a-2..a+2 at tracking 16; 12 and 20 at a
#   run "preset"   the preset codes: f_preset and the power at 4 GHz
# Codes are the logic's (a larger code is a faster DCO; each line is the code bit inverted).
# Prints figures as `name = number` and writes the per-band table to $SIGNOFF_DIR/dco_bands.csv.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl freq.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set dir [spice::env dir]

# Window placement: the period at a code is estimated from the "ends" run, which measures the
# two ends of bands 0, 32 and 63: each end is interpolated linearly in the band code between
# those, and within a band the period moves linearly with the switched acquisition and tracking
# capacitance (design: an acquisition LSB is ~19 tracking units).
set W(acq) 1.3; set W(trk) 0.068
proc u_of {acq trk} {
    global W
    expr {((31 - $acq) * $W(acq) + (32 - $trk) * $W(trk)) / (31 * $W(acq) + 32 * $W(trk))}
}
proc interp_band {b key} {
    global CAL
    set pts {0 32 63}
    foreach b1 [lrange $pts 0 end-1] b2 [lrange $pts 1 end] {
        if {$b >= $b1 && $b <= $b2} {
            return [expr {$CAL($b1,$key) + ($CAL($b2,$key) - $CAL($b1,$key)) * ($b - $b1) / double($b2 - $b1)}]
        }
    }
    error "interp_band: band $b out of range"
}
proc t_est {band acq trk} {
    set hi [interp_band $band hi]; set lo [interp_band $band lo]
    expr {$hi + ($lo - $hi) * [u_of $acq $trk]}
}

# Bit lists of a point, MSB first, as the logic drives them.
proc bits {val n} {
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [expr {($val >> $k) & 1}] }
    return $out
}
proc therm {val n} {
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [expr {$k < $val ? 1 : 0}] }
    return $out
}

# The deck of one run. points: list of {band acq trk duration}. The transient starts from zero
# with en low; en rises at 100 ps (bias and ring start-up), and the first point's window opens at
# t_start. Returns {deck windows}: the windows are {start end} of each point.
proc build {name points t_start tmax} {
    global vdd
    set lines {}
    set dnames [list d_en]
    set lnames [list en]
    for {set k 5} {$k >= 0} {incr k -1} { lappend dnames d_band$k; lappend lnames band$k }
    for {set k 4} {$k >= 0} {incr k -1} { lappend dnames d_acq$k;  lappend lnames acq$k }
    for {set k 31} {$k >= 0} {incr k -1} { lappend dnames d_trk$k; lappend lnames trk$k }
    # d_source vectors: the logic's values; en's driver input is low to run.
    set rows {}
    lassign [lindex $points 0] b a t
    lappend rows [concat 0 1 [bits $b 6] [bits $a 5] [therm $t 32]]
    lappend rows [concat 1.0e-10 0 [bits $b 6] [bits $a 5] [therm $t 32]]
    set windows {}
    set now $t_start
    set first 1
    foreach p $points {
        lassign $p b a t dur
        if {!$first} { lappend rows [concat $now 0 [bits $b 6] [bits $a 5] [therm $t 32]] }
        lappend windows [list $now [expr {$now + $dur}]]
        set now [expr {$now + $dur}]
        set first 0
    }
    set fh [open [file join [spice::env dir] $name.vec] w]
    foreach r $rows {
        set v [lassign $r tt]
        # d_source reads plain decimals with a unit (it misreads exponents): write ns.
        puts $fh "[format %.6fns [expr {$tt * 1e9}]] [join [lmap x $v {expr {$x ? "1s" : "0s"}}] { }]"
    }
    close $fh
    set body {}
    lappend body "Vdco vdd 0 {vdd}" "Vbs vddb 0 {vdd}" "Vdrv vddl 0 {vdd}"
    lappend body "Xb vddb 0 en vbp vbn bias"
    # the start from zero (uic) begins in the bias's off state (en low): without it, ff's first
    # 50 ps did not converge (time step too small at the bias's en inverter)
    lappend body ".ic v(xb.enb)={vdd} v(vbp)={vdd} v(vbn)=0"
    set dl [lrange $lnames 1 end]
    lappend body "Xd vdd 0 en vbp vbn $dl ck ckb dco"
    lappend body "* ck load: stands for the retimer (2 flops), the 5-bit TSPC counter with its capture"
    lappend body "* register, and the output block's edge-adjust inverter: 6 kit INVx2 inputs and 1 fF"
    for {set k 0} {$k < 6} {incr k} { lappend body "Xl$k 0 vddl ck y$k INVx2_ASAP7_75t_L" "Cy$k y$k 0 {cw}" }
    lappend body "Cl ck 0 {1f*cscale}" "Cwck ck 0 {cw}" "Cwckb ckb 0 {cw}"
    lappend body "* the logic: vectors through dac_bridges (1 ps edges) into kit inverters"
    lappend body "Asrc \[[join $dnames { }]\] src"
    lappend body ".model src d_source(input_file=\"$name.vec\")"
    lappend body "Adac \[[join $dnames { }]\] \[[join [lmap n $lnames {string cat a_$n}] { }]\] dac"
    lappend body ".model dac dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd/2}] input_load=1e-15 t_rise=1e-12 t_fall=1e-12)"
    foreach n $lnames {
        lappend body "Xi_$n 0 vddl a_$n $n INVx1_ASAP7_75t_L" "Cw_$n $n 0 {cw}"
    }
    set tstop [expr {$now + 5e-12}]
    set ctl [list "tran 0.2p [format %.9e $tstop] 0 [format %.3e $tmax] uic" \
                 "set wr_singlescale" "set wr_vecnames" "wrdata $name.dat v(ck) i(vdco) i(vbs)"]
    set deck [spice::deck "DCO bench, run $name, corner [dict get [spice::corner] corner]" \
                  {dco.sp} [join $body \n] $ctl "method=trap"]
    return [list $deck $windows]
}

# Run one set of points; returns a list of {f_hz p_dco_w p_bias_w} for its windows.
proc measure {name points t_start tmax {ncyc 8}} {
    global vdd
    lassign [build $name $points $t_start $tmax] deck windows
    spice::run [spice::env dir] $name $deck $name.dat
    set d [spice::read_wrdata [file join [spice::env dir] $name.dat]]
    set t [dict get $d time]; set v [dict get $d v(ck)]
    set idco [dict get $d i(vdco)]; set ibs [dict get $d i(vbs)]
    set out {}
    foreach w $windows {
        lassign $w a b
        set c [freq::rises $t $v [expr {$vdd / 2.0}] $a $b]
        set per [freq::period $t $v [expr {$vdd / 2.0}] $a $b 3 $ncyc]
        # power over the measured cycles (after settling)
        set m0 [lindex $c 3]; set m1 [lindex $c end]
        set pd [expr {-$vdd * [freq::mean $t $idco $m0 $m1]}]
        set pb [expr {-$vdd * [freq::mean $t $ibs $m0 $m1]}]
        lappend out [list [expr {1.0 / $per}] $pd $pb]
    }
    return $out
}

# Largest time step: T/50 of the fastest point of a run, and never above 8 ps (4 ps at ff): at
# 11.7 ps and 15 ps the ring's first edge after the bias start-up failed to converge (time step
# too small), with trap and with gear alike; at ff (-40 C) 8 ps failed likewise at the bias's en
# inverter, where 2 ps (trap) and gear ran.
set tcap [expr {[dict get $corner process] eq "ff" ? 4e-12 : 8e-12}]
proc tmax_of {T} { global tcap; expr {min($T / 50.0, $tcap)} }

# ---- run "ends": both ends of bands 63, 32 and 0, 2 cycles each after 3 settling ---------------
# Only to place the windows of the other runs; its windows hold >= 7 cycles at ss.
set t_start 3e-9
set cal {{63 31 32 1.8e-9} {63 0 0 2.4e-9} {32 31 32 4.6e-9} {32 0 0 5.8e-9} {0 31 32 6.8e-9} {0 0 0 8.6e-9}}
set r [measure ends $cal $t_start $tcap 2]
foreach p $cal x $r {
    lassign $p b a tk
    set CAL($b,[expr {$a == 0 ? "lo" : "hi"}]) [expr {1.0 / [lindex $x 0]}]
}

# ---- runs "bands_*": bands at both ends of their own range --------------------------------------
# Measured: bands 0..4 (the slowest), the carries of bits 4 and 5 (15/16, 31/32), 47/48, and the
# fastest pair 62/63, where the overlap came out least at every corner: 12 bands, 8 adjacent
# pairs. Every band at both ends would take about four times the bench's CPU budget.
set ncyc 12.5
# the band whose mid codes (acquisition 15, tracking 16) come nearest 4 GHz, by the estimate
set f0 4.0e9
set T0 [expr {1.0 / $f0}]
set b4 0
for {set b 0} {$b < 64} {incr b} {
    if {abs([t_est $b 15 16] - $T0) < abs([t_est $b4 15 16] - $T0)} { set b4 $b }
}
set groups [list bands_slow {0 1 2 3 4} bands_mid {15 16 31 32} bands_fast {47 48 62 63}]
set rows {}
foreach {gname bands} $groups {
    set pts {}
    set tmin 1.0
    foreach b $bands {
        lappend pts [list $b 0 0 [expr {$ncyc * [t_est $b 0 0]}]]
        lappend pts [list $b 31 32 [expr {$ncyc * [t_est $b 31 32]}]]
        set tmin [expr {min($tmin, [t_est $b 31 32])}]
    }
    if {$gname eq "bands_fast"} {
        foreach ak {{0 0} {15 16} {31 32}} {
            lappend pts [list $b4 {*}$ak [expr {$ncyc * [t_est $b4 {*}$ak]}]]
        }
        set tmin [expr {min($tmin, [t_est $b4 31 32])}]
    }
    set r [measure $gname $pts $t_start [tmax_of $tmin]]
    if {$gname eq "bands_fast"} {
        foreach ak {{0 0} {15 16} {31 32}} x [lrange $r end-2 end] { set F4([join $ak ,]) [lindex $x 0] }
    }
    set i 0
    foreach b $bands {
        lappend rows [list $b [lindex $r $i 0] [lindex $r [expr {$i + 1}] 0]]
        incr i 2
    }
}
lassign [freq::overlap $rows] ov_pct ov_b1 ov_b2
foreach row $rows {
    lassign $row b lo hi
    if {$b == 0} { set f_min $lo }
    if {$b == 63} { set f_max $hi }
}

# ---- acquisition code for 4 GHz in band b4 ------------------------------------------------------
# From the three points of band b4 (acquisition/tracking 0/0, 15/16, 31/32), the period is
# interpolated piecewise-linearly in u (the switched fraction of the acquisition and tracking
# capacitance) to the u that gives 4 GHz, and u is turned into an acquisition code at tracking 16.
set up [list [list [u_of 31 32] [expr {1.0 / $F4(31,32)}]] [list [u_of 15 16] [expr {1.0 / $F4(15,16)}]] \
            [list [u_of 0 0] [expr {1.0 / $F4(0,0)}]]]
set u0 {}
foreach p1 [lrange $up 0 end-1] p2 [lrange $up 1 end] {
    lassign $p1 ua Ta; lassign $p2 ub Tb
    if {($Ta - $T0) * ($Tb - $T0) <= 0 && $Ta != $Tb} { set u0 [expr {$ua + ($ub - $ua) * ($T0 - $Ta) / ($Tb - $Ta)}]; break }
}
if {$u0 eq ""} {
    error "dco bench: band $b4 does not reach 4 GHz ([format %.4f [expr {$F4(0,0)/1e9}]] .. [format %.4f [expr {$F4(31,32)/1e9}]] GHz)"
}
set a_est [expr {int(round(31 - ($u0 * (31 * $W(acq) + 32 * $W(trk)) - 16 * $W(trk)) / $W(acq)))}]
set a_est [expr {max(2, min(29, $a_est))}]
set am [expr {$a_est - 1}]; set ap [expr {$a_est + 1}]
set amm [expr {$a_est - 2}]; set app [expr {$a_est + 2}]

# ---- run "near4": acquisition codes around 4 GHz at tracking 16; tracking 12 and 20 -------------
set plist [list [list $amm 16] [list $am 16] [list $a_est 16] [list $ap 16] [list $app 16] \
               [list $a_est 12] [list $a_est 20]]
set pts [lmap p $plist {list $b4 {*}$p [expr {$ncyc * $T0 * 1.05}]}]
set r [measure near4 $pts $t_start [tmax_of [expr {$T0 / 1.1}]]]
foreach p $plist x $r { set F([join $p ,]) [lindex $x 0] }
if {$F($amm,16) > $f0 || $F($app,16) < $f0} {
    error "dco bench: acquisition codes $amm..$app of band $b4 do not bracket 4 GHz ([format %.4f [expr {$F($amm,16)/1e9}]] .. [format %.4f [expr {$F($app,16)/1e9}]] GHz)"
}
set a4 {}
foreach a [list $amm $am $a_est $ap $app] {
    if {$a4 eq "" || abs($F($a,16) - $f0) < abs($F($a4,16) - $f0)} { set a4 $a }
}
set acq_step_ppm [expr {1e6 * ($F($ap,16) - $F($am,16)) / 2.0 / $F($a_est,16)}]
set kdco [expr {($F($a_est,20) - $F($a_est,12)) / 8.0}]
set trk_step_ppm [expr {1e6 * $kdco / $F($a_est,16)}]
# tracking code nearest 4 GHz at the chosen acquisition code; the step to a4 is known
set t4 [expr {16 + int(round(($f0 - $F($a4,16)) / $kdco))}]
set t4 [expr {max(0, min(32, $t4))}]

# ---- run "preset": the preset codes, their frequency and the power at 4 GHz --------------------
set r [measure preset [list [list $b4 $a4 $t4 [expr {14.0 * $T0}]]] $t_start [tmax_of $T0]]
lassign [lindex $r 0] f_pre p_dco p_bias

# ---- table and figures -------------------------------------------------------------------------
set fh [open [file join $dir dco_bands.csv] w]
puts $fh "# DCO bench, corner [dict get $corner corner]: band (logic code), f_lo (acq 0 trk 0), f_hi (acq 31 trk 32), overlap with the next band"
puts $fh "band,f_lo_ghz,f_hi_ghz,overlap_next_pct"
foreach r1 $rows r2 [concat [lrange $rows 1 end] {{}}] {
    lassign $r1 b lo hi
    set ov ""
    if {$r2 ne "" && [lindex $r2 0] == $b + 1} {
        set ov [format %.3f [expr {100.0 * ($hi - [lindex $r2 1]) / [lindex $r2 1]}]]
    }
    puts $fh [format "%d,%.5f,%.5f,%s" $b [expr {$lo / 1e9}] [expr {$hi / 1e9}] $ov]
}
close $fh

spice::figure f_min_ghz [format %.4f [expr {$f_min / 1e9}]]
spice::figure f_max_ghz [format %.4f [expr {$f_max / 1e9}]]
spice::figure band_overlap_min_pct [format %.3f $ov_pct]
spice::figure band_overlap_worst_band [expr {$ov_b1}]
spice::figure trk_step_ppm [format %.1f $trk_step_ppm]
spice::figure acq_step_ppm [format %.1f $acq_step_ppm]
spice::figure acq_lsb_of_trk_range [format %.3f [expr {$acq_step_ppm / (32.0 * $trk_step_ppm)}]]
spice::figure kdco_mhz_per_trk [format %.4f [expr {$kdco / 1e6}]]
spice::figure preset_band $b4
spice::figure preset_acq $a4
spice::figure preset_trk $t4
spice::figure f_preset_ghz [format %.5f [expr {$f_pre / 1e9}]]
spice::figure power_mw [format %.4f [expr {($p_dco + $p_bias) * 1e3}]]
spice::figure bias_power_mw [format %.4f [expr {$p_bias * 1e3}]]
spice::report_cpu
