# clocking.tcl -- retimer and integer counter (with its capture) at one corner.
#
# A DCO-rate clock (pulse source, 20 ps edges, {R0*rscale}, kit buffer) drives the retimer and the
# counter; REF at 250 MHz enters the same way. The retimer's rrd carries the TDC's load (13
# sense-amplifier clock inputs and the rotation-counter capture, {8f*cscale}) and the counter's
# capture. Each captured bit drives a kit inverter. Two runs, each 13.3 ns (three REF cycles): ck
# at 4.0 GHz (53 cycles) and at the fastest rate the band search can visit at the corner: 7.7 GHz
# at ff (the design review's figure), also run at tt (100 cycles); at ss 5.5 GHz (72 cycles), which
# is the ff figure scaled by the plan's slow-corner factor (0.70) with margin above the slow
# corner's top band (about 4.1 GHz). The counter and the ck buffer (which also clocks the retimer) have their own supply.
# The dynamic flops have no DC state: the run starts
# from zero (uic) with the supplies up, and nothing is read before 0.5 ns.
# At every ck falling edge the running count (the count flops) and the captured word are read:
# the running count must step by one each cycle (mod 32), and the captured word must equal the
# running count at the last capture edge (the first ck falling edge after each rrd rise).
# Figures: retimer_cq_ps (ck rising crossing to rrd crossing, worst of both edges and both runs),
# retimer_errors (rrd edges not on the second ck rising edge after REF's edge, or missing),
# count_errors (both runs), counter_power_mw (4 GHz, counter supply, one whole REF cycle).
source [file join [file dirname [file normalize [info script]]] .. tcl duty.tcl]

set c [spice::corner]
set vdd [dict get $c vdd]
set half [expr {$vdd / 2.0}]
set dir [file join [spice::env dir] clocking]
set tstop 13.3e-9
set t_ref 1.013e-9

proc deck_text {fghz tstep tstop} {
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
    set ctl [list "tran $tstep $tstop 0 $tstep uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata run.dat v(ck) v(ref) v(rrd) v(xcn.c4) v(xcn.c3) v(xcn.c2) v(xcn.c1) v(xcn.c0) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdc)"]
    return [spice::deck "retimer and counter, ck at $fghz GHz" {dco_count.sp} $body $ctl]
}

set cq {}
set errors 0
set rt_errors 0
set power ""
set ffast [dict get {tt 7.7 ss 5.5 ff 7.7} [dict get $c process]]
foreach fghz [list $ffast 4.0] {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    set name clk_[string map {. p} $fghz]g
    set rdir [file join $dir $name]
    spice::run $rdir $name [deck_text $fghz [expr {$tck / 60.0}] $tstop] {run.dat}
    set d [spice::read_wrdata [file join $rdir run.dat]]
    set t [dict get $d time]
    set ckr [spice::crossings $t [dict get $d v(ck)] $half rise]
    set ckf [lmap x [spice::crossings $t [dict get $d v(ck)] $half fall] { if {$x < 0.5e-9} continue; set x }]
    set refe [spice::crossings $t [dict get $d v(ref)] $half both]
    set rrdr [lmap x [spice::crossings $t [dict get $d v(rrd)] $half rise] { if {$x < 0.5e-9} continue; set x }]
    set rrde [lmap x [spice::crossings $t [dict get $d v(rrd)] $half both] { if {$x < 0.5e-9} continue; set x }]
    # Retimer: each REF edge (after 0.5 ns) gives one rrd edge, on the second ck rise after it
    # and before the third; one whose second ck rise comes later than T/2 before the end is not read.
    set refe [lmap x $refe { if {$x < 0.5e-9} continue; set x }]
    foreach re $refe {
        set after [lmap x $ckr { if {$x > $re} { set x } else continue }]
        set k2 [lindex $after 1]; set k3 [lindex $after 2]
        if {$k2 eq "" || $k2 > $tstop - $tck / 2.0} continue
        set e [lmap x $rrde { if {$x > $re && ($k3 eq "" || $x < $k3)} { set x } else continue }]
        if {[llength $e] != 1 || [lindex $e 0] < $k2} {
            puts [format "# %s: REF edge at %.1f ps: rrd edges %s, expected one after the ck rise at %.1f ps" \
                $name [expr {$re * 1e12}] [lmap x $e {format %.1f [expr {$x * 1e12}]}] [expr {$k2 * 1e12}]]
            incr rt_errors
            continue
        }
        lappend cq [expr {([lindex $e 0] - $k2) * 1e12}]
    }
    # Counter: running count and captured word at every ck falling edge.
    set cw [lmap n {c4 c3 c2 c1 c0} { dict get $d v(xcn.$n) }]
    set qw [lmap n {q4 q3 q2 q1 q0} { dict get $d v($n) }]
    set cnt [lmap x $ckf { duty::word $t $cw $half $x }]
    set cap [lmap x $ckf { duty::word $t $qw $half $x }]
    set capt {}
    foreach r $rrdr {
        foreach x $ckf { if {$x > $r} { lappend capt $x; break } }
    }
    set e [duty::count_errors $ckf $cnt $cap $capt 5]
    puts "# $name: [llength $ckf] cycles checked, [llength $capt] captures, $e count errors; captured words: [lsort -unique -integer $cap]"
    incr errors $e
    if {$fghz == 4.0} {
        set i [duty::average $t [dict get $d i(vdc)] 5.0e-9 9.0e-9]
        set power [expr {-$i * $vdd * 1e3}]
    }
}
puts "# retimer ck-to-rrd delays (ps): [lmap x $cq {format %.1f $x}]"
spice::figure retimer_cq_ps [format %.1f [duty::extreme max $cq]]
spice::figure retimer_errors $rt_errors
spice::figure count_errors $errors
spice::figure counter_power_mw [format %.4f $power]
spice::report_cpu
