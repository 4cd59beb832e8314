# clocking: retimer and integer counter at one corner
source [file join [file dirname [file normalize [info script]]] .. tcl duty.tcl]

set c [spice::corner]
set vdd [dict get $c vdd]
set half [expr {$vdd / 2.0}]
set dir [file join [spice::env dir] clocking]
# top bands from the dco bench before the junction change
set f_top [dict get {tt 6.26 ss 4.49 ff 8.27} [dict get $c process]]
set f_fast [format %.1f [expr {1.15 * $f_top}]]

proc count_deck {fghz tstep tstop} {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    set body [string map [list @TCK@ $tck] {
.param tck=@TCK@
Vdd vdd 0 {vdd}
Vdc vdc 0 {vdd}
* DCO-rate clock and REF: 20 ps edges, source resistance, kit buffers
Vck cks 0 pulse(0 {vdd} 0.05n 20p 20p {tck/2-20p} {tck})
Rck cks cki {1k*rscale}
Xbc 0 vdc cki ck BUFx2_ASAP7_75t_L
Vrf rfs 0 pulse(0 {vdd} 1.003n 20p 20p 1.98n 4n)
Rrf rfs rfi {1k*rscale}
Xbr 0 vdd rfi ref BUFx2_ASAP7_75t_L
Xrt vdd 0 ref ck rrd retimer
Crrd rrd 0 {8f*cscale}
Xcn vdc 0 ck rrd q4 q3 q2 q1 q0 dco_count
Xl4 0 vdd q4 l4 INVx1_ASAP7_75t_L
Xl3 0 vdd q3 l3 INVx1_ASAP7_75t_L
Xl2 0 vdd q2 l2 INVx1_ASAP7_75t_L
Xl1 0 vdd q1 l1 INVx1_ASAP7_75t_L
Xl0 0 vdd q0 l0 INVx1_ASAP7_75t_L
Cw1 ck 0 {cw}
Cw2 ref 0 {cw}
Cw3 q4 0 {cw}
Cw4 q3 0 {cw}
Cw5 q2 0 {cw}
Cw6 q1 0 {cw}
Cw7 q0 0 {cw}
Cw8 cki 0 {cw}
Cw9 rfi 0 {cw}
}]
    # dynamic flops have no DC state: start from zero, read after 0.5 ns
    set ctl [list "tran $tstep $tstop 0 $tstep uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata run.dat v(ck) v(ref) v(rrd) v(xcn.c4) v(xcn.c3) v(xcn.c2) v(xcn.c1) v(xcn.c0) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdc)"]
    return [spice::deck "retimer and counter, ck at $fghz GHz" {dco_count.sp} $body $ctl]
}

# retimer alone; REF's source rises at td (s), ck's k-th source rise is at 0.05 ns + k T
proc resolve_deck {fghz td tstop} {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    set body [string map [list @TCK@ $tck @TD@ [format %.5fp [expr {$td * 1e12}]]] {
.param tck=@TCK@
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0.05n 20p 20p {tck/2-20p} {tck})
Rck cks cki {1k*rscale}
Xbc 0 vdd cki ck BUFx2_ASAP7_75t_L
Vrf rfs 0 pulse(0 {vdd} @TD@ 20p 20p 1.98n 4n)
Rrf rfs rfi {1k*rscale}
Xbr 0 vdd rfi ref BUFx2_ASAP7_75t_L
Xrt vdd 0 ref ck rrd retimer
Crrd rrd 0 {8f*cscale}
Cw1 ck 0 {cw}
Cw2 ref 0 {cw}
Cw3 cki 0 {cw}
Cw4 rfi 0 {cw}
}]
    # the step is held at 0.25 ps so that the balance point is not moved by the time grid
    set ctl [list "tran 0.25p $tstop 0 0.25p uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata run.dat v(ck) v(xrt.r1) v(xrt.m2)"]
    return [spice::deck "retimer resolution, ck at $fghz GHz, REF at $td s" {} $body $ctl]
}

set cq {}
set errors 0
set rt_errors 0
set power ""
foreach fghz [list $f_fast 4.0] tstop {6.0e-9 9.5e-9} {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    set name clk_[string map {. p} $fghz]g
    set rdir [file join $dir $name]
    # at most 2.5 ps a step: 4.2 ps (T/60 at 4 GHz) stopped at ff on "timestep too small" at cki
    spice::run $rdir $name [count_deck $fghz [expr {min($tck / 60.0, 2.5e-12)}] $tstop] {run.dat}
    set d [spice::read_wrdata [file join $rdir run.dat]]
    set t [dict get $d time]
    set ckr [spice::crossings $t [dict get $d v(ck)] $half rise]
    set ckf [lmap x [spice::crossings $t [dict get $d v(ck)] $half fall] { if {$x < 0.5e-9} continue; set x }]
    set refe [spice::crossings $t [dict get $d v(ref)] $half both]
    set rrdr [lmap x [spice::crossings $t [dict get $d v(rrd)] $half rise] { if {$x < 0.5e-9} continue; set x }]
    set rrde [lmap x [spice::crossings $t [dict get $d v(rrd)] $half both] { if {$x < 0.5e-9} continue; set x }]
    # each REF edge (after 0.5 ns) gives one rrd edge, on the second ck rise after the one that
    # took it and before the third; a REF edge within 5 ps of a ck rise may be taken at that rise
    # or the next (the retimer's aperture: its balance point, measured below, sits a few ps after
    # the ck crossing). One whose window ends later than T/2 before the end is not read.
    set refe [lmap x $refe { if {$x < 0.5e-9} continue; set x }]
    set rc [duty::retimer_check $refe $ckr $rrde 5e-12 [expr {$tstop - $tck / 2.0}]]
    set nref [dict get $rc n]
    foreach x [dict get $rc cq] { lappend cq [expr {$x * 1e12}] }
    foreach x [dict get $rc errors] {
        puts [format "# %s: REF edge at %.1f ps: rrd edges %s, not one in the expected DCO period" \
            $name [expr {[lindex $x 0] * 1e12}] [lmap y [lindex $x 1] {format %.1f [expr {$y * 1e12}]}]]
        incr rt_errors
    }
    if {$nref < 2} { error "clocking: $name: $nref REF edges were read, not 2 or more" }
    # running count and captured word at every ck falling edge
    set cw [lmap n {c4 c3 c2 c1 c0} { dict get $d v(xcn.$n) }]
    set qw [lmap n {q4 q3 q2 q1 q0} { dict get $d v($n) }]
    set cnt [lmap x $ckf { duty::word $t $cw $half $x }]
    set cap [lmap x $ckf { duty::word $t $qw $half $x }]
    set capt {}
    foreach r $rrdr {
        foreach x $ckf { if {$x > $r} { lappend capt $x; break } }
    }
    if {[llength $capt] < 2} { error "clocking: $name: [llength $capt] captures, not 2 or more" }
    set e [duty::count_errors $ckf $cnt $cap $capt 5]
    puts "# $name: [llength $ckf] cycles checked, [llength $capt] captures, $e count errors; captured words: [lsort -unique -integer $cap]"
    incr errors $e
    if {$fghz == 4.0} {
        set i [duty::average $t [dict get $d i(vdc)] 5.0e-9 9.0e-9]
        set power [expr {-$i * $vdd * 1e3}]
    }
}

# Resolution: bisect REF's source delay around the first ck source rise after 0.3 ns (the
# static flops have settled from the start by then).
set tck [expr {1.0 / ($f_fast * 1e9)}]
set k [expr {int(ceil((0.3e-9 - 0.05e-9) / $tck))}]
set tsrc [expr {0.05e-9 + $k * $tck}]
set tstop [expr {$tsrc + 1.5 * $tck}]
# One run with REF's source edge at td: whether the first flop took REF's edge at this ck edge
# (r1 high one period after it, when the second flop samples), and the master's settling: from
# the ck edge until its output m2 stays within 10% of vdd of a rail, up to the ck fall (T/2),
# when the master opens again; a master still between the rails then counts as T/2.
proc resolve_run {name td} {
    global dir f_fast tstop tsrc tck half vdd
    set rdir [file join $dir resolve $name]
    spice::run $rdir r [resolve_deck $f_fast $td $tstop] {run.dat}
    set d [spice::read_wrdata [file join $rdir run.dat]]
    set t [dict get $d time]
    set edge [lmap x [spice::crossings $t [dict get $d v(ck)] $half rise] {
        if {abs($x - $tsrc) < $tck / 2.0} { set x } else continue }]
    if {[llength $edge] != 1} { error "clocking: resolve $name: [llength $edge] ck edges near [expr {$tsrc * 1e12}] ps" }
    set edge [lindex $edge 0]
    set taken [expr {[duty::at $t [dict get $d v(xrt.r1)] [expr {$edge + $tck}]] > $half}]
    lassign [duty::settle_time $t [dict get $d v(xrt.m2)] $edge [expr {$edge + $tck / 2.0}] [expr {0.1 * $vdd}]] ts vf
    if {$vf > 0.1 * $vdd && $vf < 0.9 * $vdd} { set ts [expr {$tck / 2.0}] }
    return [list $taken $ts]
}
# the bracket's ends are not whole picoseconds, so that no REF source corner falls on a ck source
# corner: two breakpoints together stopped a run on "timestep too small"
set lo [expr {$tsrc - 23.3e-12}]
set hi [expr {$tsrc + 13.7e-12}]
if {[lindex [resolve_run early $lo] 0] != 1 || [lindex [resolve_run late $hi] 0] != 0} {
    error "clocking: REF 23.3 ps before and 13.7 ps after the ck edge did not give r1 = 1 and 0"
}
set nb 0
while {$hi - $lo > 0.1e-12} {
    set mid [expr {($lo + $hi) / 2.0}]
    if {[lindex [resolve_run b$nb $mid] 0]} { set lo $mid } else { set hi $mid }
    incr nb
}
set bal [expr {($lo + $hi) / 2.0}]
lassign [resolve_run m1ps [expr {$bal - 1e-12}]] v_early ts_early
lassign [resolve_run p1ps [expr {$bal + 1e-12}]] v_late ts_late
if {$v_early != 1 || $v_late != 0} {
    error "clocking: REF 1 ps before and after the balance point gave r1 = $v_early and $v_late"
}
set resolve [expr {max($ts_early, $ts_late) * 1e12}]
puts [format "# resolution at %s GHz: balance %.2f ps after the ck source edge (%d bisections); the master settles %.1f ps (REF 1 ps early) and %.1f ps (1 ps late) after the ck edge, against T/2 = %.1f ps" \
    $f_fast [expr {($bal - $tsrc) * 1e12}] $nb [expr {$ts_early * 1e12}] [expr {$ts_late * 1e12}] [expr {$tck * 0.5e12}]]

puts "# retimer ck-to-rrd delays (ps): [lmap x $cq {format %.1f $x}]"
set cqmax [duty::extreme max $cq]
spice::figure f_count_ghz $f_fast
spice::figure retimer_cq_ps [format %.1f $cqmax]
spice::figure retimer_errors $rt_errors
spice::figure count_errors $errors
spice::figure retimer_resolve_ps [format %.1f $resolve]
# the master must resolve before ck falls: under T/2
spice::figure retimer_half_period_frac [format %.3f [expr {max($cqmax, $resolve) / ($tck * 1e12 / 2.0)}]]
spice::figure counter_power_mw [format %.4f $power]
spice::report_cpu
