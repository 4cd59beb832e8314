# tdc.tcl -- transfer bench of the phase-scaled Vernier TDC (spice/tdc.sp) at one corner.
#
# REF and RRD are real edges: 20 ps PWL sources through {R0*rscale} into kit buffers (BUFx2);
# REF's net is loaded as in the top by one more gate (INVx1, the retimer's input) and RRD's by
# one (INVx1, the counter's capture); fine_en comes from a kit inverter; each output carries
# {0.5f*cscale}, the wire to the logic's input bridge. The TDC has its own supply source.
# Runs (trap, uic from a 30 ps supply ramp, step at most 3 ps):
#   pre   one conversion as in the loop: REF high 2 ns, RRD 550 ps after REF: t_s and the stage
#         spread (stage delays after the first pass), the power over a REF period of 4 ns, and
#         the number of stage boundaries in 0..550 ps (which sizes phase 2).
#   sweep phase 1: conversions "START to done only" (REF falls HOLD after RRD, rests REST, next
#         REF) uniform over 0..550 ps; phase 2: each coarse boundary phase 1 found +-3 ps (R5, R6)
#         and each p5 edge +-1 ps besides (R7). NCONV in all (150, or $TDC_NCONV); each phase
#         over two ngspice processes.
# Each conversion's input interval is taken from the 50% crossings at the TDC's ref and rrd pins;
# its code from the outputs sampled just before the next REF. Decode and calibration: tcl/tdcmeas.tcl.
# Figures: fine_step_ps range_ps inl_lsb t_s_ps stage_spread_pct kcf done_ns boundary_errors
# (boundary and p5-edge cases more than 2 LSB off the transfer's line, or saturated) fine_min
# fine_max t_arb_ps (worst strobe-to-settled coarse arbiter) decode_ps (last select change after
# the arbiters) decode_budget_ps (6 t_s - t_arb - 20) power_mw cpu_min. The calibration table
# (K_cf, delta, ten offsets, first rotation) goes to $SIGNOFF_DIR/tdc_cal_<corner>.txt.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl tdcmeas.tcl]

set c [spice::corner]
set corner [dict get $c corner]
set vdd [dict get $c vdd]
set half [expr {$vdd / 2.0}]
set dir [file join [spice::env dir] tdc]
file mkdir $dir
# time scale of the corner for the bench's waits (not a measurement)
set ks [dict get {tt 1.0 ss 1.45 ff 0.8} [dict get $c process]]
set HOLD [expr {360e-12 * $ks}]
set REST [expr {160e-12 * $ks}]
set NCONV [expr {[info exists ::env(TDC_NCONV)] ? $::env(TDC_NCONV) : 150}]
set SPAN 550e-12

# Deck body: the TDC, its drivers and loads, REF/RRD edges from `conv` (list of {tref d high}:
# REF rises at tref, RRD d later, both fall `high` after RRD... REF first).
proc body {conv} {
    set tr 20e-12
    set ref {0 0}; set rrd {0 0}
    foreach x $conv {
        lassign $x t0 d hi
        set t1 [expr {$t0 + $d}]
        set tf [expr {$t1 + $hi}]
        lappend ref [expr {$t0}] 0 [expr {$t0+$tr}] vdd [expr {$tf}] vdd [expr {$tf+$tr}] 0
        lappend rrd [expr {$t1}] 0 [expr {$t1+$tr}] vdd [expr {$tf+30e-12}] vdd [expr {$tf+30e-12+$tr}] 0
    }
    set pw {}
    foreach {a b} $ref { lappend pw [format %.9e $a] [expr {$b eq "vdd" ? "{vdd}" : 0}] }
    set ref_pwl [join $pw " "]
    set pw {}
    foreach {a b} $rrd { lappend pw [format %.9e $a] [expr {$b eq "vdd" ? "{vdd}" : 0}] }
    set rrd_pwl [join $pw " "]
    set outs {m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0}
    set b "Vdd vdd 0 pwl(0 0 30p {vdd})\nVdt vddt 0 pwl(0 0 30p {vdd})\n"
    append b "Vrefs refs 0 pwl($ref_pwl)\nVrrds rrds 0 pwl($rrd_pwl)\n"
    append b "Rref refs refr {100*rscale}\nRrrd rrds rrdr {100*rscale}\n"
    append b "xbref 0 vdd refr ref BUFx2_ASAP7_75t_L\nxbrrd 0 vdd rrdr rrd BUFx2_ASAP7_75t_L\n"
    append b "xlref 0 vdd ref reflo INVx1_ASAP7_75t_L\nxlrrd 0 vdd rrd rrdlo INVx1_ASAP7_75t_L\n"
    append b "xen 0 vdd 0 fine_en INVx1_ASAP7_75t_L\n"
    append b "xdut vddt 0 ref rrd fine_en [join $outs " "] tdc\n"
    foreach o $outs { append b "Co$o $o 0 {0.5f*cscale}\n" }
    foreach n {refr rrdr ref rrd reflo rrdlo fine_en} { append b "Cw$n $n 0 {cw}\n" }
    return $b
}

proc deck {title conv tstop full lin} {
    set ctl [list "tran 2p $tstop 0 3p uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata full.dat $full" "linearize $lin" "wrdata codes.dat $lin"]
    return [spice::deck $title {vernier.sp tdc.sp} [body $conv] $ctl]
}


set outs {m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0}

# ---- pre-run: one loop-like conversion ----
set tref0 300e-12
set pre [list [list $tref0 $SPAN [expr {2e-9 - $SPAN}]]]
set taps {xdut.p1 xdut.p2 xdut.p3 xdut.p4 xdut.p5}
set bufs {xdut.pt1 xdut.pt2 xdut.pt3 xdut.pt4 xdut.pt5}
set full "v(ref) v(rrd) v(xdut.rrdb) i(vdt) v(xdut.slow) v(xdut.fast)"
foreach p [concat $taps $bufs] { append full " v($p)" }
set lin [join [lmap o $outs {string cat v($o)}] " "]
set pdir [file join $dir pre]
set log [spice::run $pdir pre [deck "tdc pre-run, $corner" $pre 4.4e-9 $full $lin] {full.dat codes.dat}]
set d [spice::read_wrdata [file join $pdir full.dat]]
set t [dict get $d time]
# edges after the first REF source edge only: the start-up ramp can cross half-supply
set tin_ref [lindex [lmap x [spice::crossings $t [dict get $d v(ref)] $half rise] {expr {$x > $tref0 ? $x : [continue]}}] 0]
set tin_rrd [lindex [lmap x [spice::crossings $t [dict get $d v(rrd)] $half rise] {expr {$x > $tref0 ? $x : [continue]}}] 0]
set t_strobe ""
foreach x [spice::crossings $t [dict get $d v(xdut.rrdb)] $half rise] { if {$x > $tin_rrd} { set t_strobe $x; break } }
set tref_fall [lindex [lmap x [spice::crossings $t [dict get $d v(ref)] $half fall] {expr {$x > $tref0 ? $x : [continue]}}] 0]
if {$tin_ref eq "" || $tin_rrd eq "" || $t_strobe eq "" || $tref_fall eq ""} { error "tdc: pre-run: REF or RRD edges missing" }
set ev {}
foreach p $taps k {1 2 3 4 5} {
    foreach x [spice::crossings $t [dict get $d v($p)] $half both] {
        if {$x > $tin_ref && $x < $tref_fall} { lappend ev [list $x $k] }
    }
}
set ev [lsort -real -index 0 $ev]
if {[llength $ev] < 30} { error "tdc: pre-run: the ring made [llength $ev] tap toggles in 2 ns" }
# stage delays from the 6th toggle on (after the first pass)
set dl {}
for {set i 6} {$i < [llength $ev]} {incr i} {
    lappend dl [expr {([lindex $ev $i 0] - [lindex $ev [expr {$i-1}] 0]) * 1e12}]
}
set ts [expr {[tcl::mathop::+ {*}$dl] / [llength $dl]}]
set smin [tcl::mathfunc::min {*}$dl]; set smax [tcl::mathfunc::max {*}$dl]
set spread [expr {100.0 * ($smax - $smin) / $ts}]
# strobe delay: RRD pin to the arbiters' clock; boundary inputs: the toggle of the buffered tap
# that a coarse arbiter samples, less (strobe - RRD pin), less the REF pin's time
set dstrobe [expr {$t_strobe - $tin_rrd}]
set evb {}
foreach p $bufs k {1 2 3 4 5} {
    foreach x [spice::crossings $t [dict get $d v($p)] $half both] {
        if {$x > $tin_ref && $x < $tref_fall} { lappend evb [list $x $k] }
    }
}
set evb [lsort -real -index 0 $evb]
set bnd {}; set p5e {}
foreach e $evb {
    set tb [expr {([lindex $e 0] - $dstrobe - $tin_ref) * 1e12}]
    if {$tb > 2 && $tb < $SPAN*1e12 - 2} {
        lappend bnd $tb
        if {[lindex $e 1] == 5} { lappend p5e $tb }
    }
}
# power over one REF period (4 ns from REF's rise), TDC supply only
set ia 0.0
set tA $tin_ref; set tB [expr {$tin_ref + 4e-9}]
set tt0 [lindex $t 0]; set ii [dict get $d i(vdt)]
for {set i 1} {$i < [llength $t]} {incr i} {
    set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
    if {$tb <= $tA || $ta >= $tB} continue
    set ia [expr {$ia + 0.5*([lindex $ii [expr {$i-1}]] + [lindex $ii $i]) * (min($tb,$tB) - max($ta,$tA))}]
}
if {[lindex $t end] < $tB} { error "tdc: pre-run ended before a whole REF period" }
set power_mw [expr {-$ia / 4e-9 * $vdd * 1e3}]
puts [format "# %s pre-run: t_s %.2f ps (min %.2f max %.2f, spread %.1f%%), %d boundaries (%d p5 edges) in 0..550 ps, strobe delay %.1f ps, power %.4f mW" \
    $corner $ts $smin $smax $spread [llength $bnd] [llength $p5e] [expr {$dstrobe*1e12}] $power_mw]

# ---- the sweep: run conversions `ins` ({t_in kind}) over two ngspice processes ----
set sfull "v(ref) v(rrd) v(xdut.rrdb) v(qm5) v(qm4) v(qm3) v(qm2) v(qm1)"
foreach j {1 2 3 4 5} { append sfull " v(xdut.xlaunch.e$j)" }
# the bench adds the buffers' skew back: the source interval is the wanted pin interval
# less the (RRD pin - REF pin) delay difference measured in the pre-run
set skew [expr {($tin_rrd - $tref0) - $SPAN - ($tin_ref - $tref0)}]
proc sweep {phase ins} {
    global dir here corner tref0 HOLD REST skew sfull lin
    set ins [lsort -real -index 0 $ins]
    set work {{} {}}
    set i 0
    foreach x $ins { lset work [expr {$i % 2}] [concat [lindex $work [expr {$i % 2}]] [list $x]]; incr i }
    set chans {}
    set meta {}
    foreach w {0 1} {
        set conv {}
        set tnow $tref0
        set kinds {}
        foreach x [lindex $work $w] {
            lassign $x tin kind
            set ds [expr {max(0.0, $tin*1e-12 - $skew)}]
            lappend conv [list $tnow $ds $HOLD]
            lappend kinds [list $tnow $ds $kind]
            set tnow [expr {$tnow + $ds + $HOLD + 30e-12 + $REST}]
        }
        dict set meta $w $kinds
        set wdir [file join $dir $phase$w]
        file mkdir $wdir
        set text [deck "tdc $phase part $w, $corner" $conv [expr {$tnow + 20e-12}] $sfull $lin]
        set fh [open [file join $wdir deck.txt] w]; puts -nonewline $fh $text; close $fh
        set script [file join $wdir worker.tcl]
        set fh [open $script w]
        puts $fh "source [list [file join $here .. tcl spice.tcl]]"
        puts $fh "set fh \[open [list [file join $wdir deck.txt]]\]; set text \[read \$fh\]; close \$fh"
        puts $fh "spice::run [list $wdir] sweep \$text {full.dat codes.dat}"
        close $fh
        lappend chans [open "|tclsh [list $script] 2>@1" r]
    }
    set fails {}
    foreach ch $chans w {0 1} {
        set out [read $ch]
        if {[catch {close $ch} msg]} { lappend fails "$phase $w: $msg $out" }
    }
    foreach w {0 1} {
        set f [file join $dir $phase$w sweep.cpu]
        if {[file exists $f]} { spice::add_cpu $f }
    }
    if {[llength $fails]} { error "tdc: [join $fails \n]" }
    return $meta
}

# Decode the conversions of one phase; appends to the global list pts {t dec kind bits}.
proc decode_phase {phase meta} {
    global dir outs half vdd ts pts done tarb tdec tref0
    foreach w {0 1} {
        set wdir [file join $dir $phase$w]
        set d [spice::read_wrdata [file join $wdir full.dat]]
        set t [dict get $d time]
        set rr [lmap x [spice::crossings $t [dict get $d v(ref)] $half rise] {expr {$x > $tref0 ? $x : [continue]}}]
        set rd [lmap x [spice::crossings $t [dict get $d v(rrd)] $half rise] {expr {$x > $tref0 ? $x : [continue]}}]
        # the start-up ramp can cross half-supply on the strobe: count edges after the first REF
        set sb [lmap x [spice::crossings $t [dict get $d v(xdut.rrdb)] $half rise] {expr {$x > $tref0 ? $x : [continue]}}]
        set kinds [dict get $meta $w]
        if {[llength $rr] != [llength $kinds] || [llength $rd] != [llength $kinds] || [llength $sb] != [llength $kinds]} {
            error "tdc: $phase $w: [llength $rr] REF, [llength $rd] RRD and [llength $sb] strobe edges for [llength $kinds] conversions"
        }
        set cd [spice::read_wrdata [file join $wdir codes.dat]]
        set ct [dict get $cd time]
        set dt [expr {([lindex $ct end] - [lindex $ct 0]) / ([llength $ct] - 1)}]
        set n [llength $kinds]
        for {set i 0} {$i < $n} {incr i} {
            set tin [expr {([lindex $rd $i] - [lindex $rr $i]) * 1e12}]
            set tsam [expr {$i + 1 < $n ? [lindex $kinds [expr {$i+1}] 0] - 10e-12 : [lindex $ct end] - 10e-12}]
            set ks_ [expr {int(round(($tsam - [lindex $ct 0]) / $dt))}]
            set ia [expr {int(ceil(([lindex $rd $i] - [lindex $ct 0]) / $dt))}]
            set bits {}
            set last [lindex $rd $i]
            foreach o $outs {
                set v [lindex [dict get $cd v($o)] $ks_]
                if {abs($v - $half) < 0.2*$vdd} { error "tdc: $phase $w conversion $i: $o at [format %.3f $v] V is not a logic level" }
                lappend bits [expr {$v > $half ? 1 : 0}]
                # done: the last crossing of this output between RRD and the sample
                set seg_t [lrange $ct $ia $ks_]; set seg_v [lrange [dict get $cd v($o)] $ia $ks_]
                foreach x [spice::crossings $seg_t $seg_v $half both] { if {$x > $last} { set last $x } }
            }
            set done [expr {max($done, $last - [lindex $rr $i])}]
            # arbiter and launch-decode timing: from the strobe to the last qm crossing, and from
            # there to the last select crossing, before the arm (strobe + 4 t_s)
            set tsb [lindex $sb $i]
            set tq $tsb
            foreach o {qm5 qm4 qm3 qm2 qm1} {
                foreach x [spice::crossings $t [dict get $d v($o)] $half both] {
                    if {$x > $tsb && $x < $tsb + 200e-12 && $x > $tq} { set tq $x }
                }
            }
            set te $tq
            foreach j {1 2 3 4 5} {
                foreach x [spice::crossings $t [dict get $d v(xdut.xlaunch.e$j)] $half both] {
                    if {$x > $tsb && $x < $tsb + 4*$ts*1e-12 && $x > $te} { set te $x }
                }
            }
            set tarb [expr {max($tarb, $tq - $tsb)}]
            set tdec [expr {max($tdec, $te - $tq)}]
            set dec [tdcmeas::decode [lrange $bits 0 3] [lrange $bits 4 8] [lrange $bits 9 16]]
            lappend pts [list $tin $dec [lindex $kinds $i 2] $bits]
        }
    }
}

set pts {}
set done 0.0
set tarb 0.0
set tdec 0.0
# phase 1: uniform sweep over 0..550 ps
set nb_est [expr {2*[llength $bnd] + 2*[llength $p5e]}]
set nuni [expr {$NCONV - $nb_est}]
if {$nuni < 50} { error "tdc: $NCONV conversions leave $nuni for the uniform sweep" }
set ins {}
for {set i 0} {$i < $nuni} {incr i} { lappend ins [list [expr {$SPAN*1e12 * $i / ($nuni - 1)}] sweep] }
decode_phase sweep [sweep sweep $ins]
# phase 2: each coarse boundary the sweep found (C changes between adjacent inputs), +-3 ps
# (R5, R6); where P changes (a p5 edge, R7) also +-1 ps
set s [lsort -real -index 0 $pts]
set extra {}
for {set i 1} {$i < [llength $s]} {incr i} {
    set a [lindex $s [expr {$i-1}]]; set b [lindex $s $i]
    if {[dict get [lindex $a 1] C] == [dict get [lindex $b 1] C]} continue
    set m [expr {0.5*([lindex $a 0] + [lindex $b 0])}]
    foreach o {-3 3} { if {$m + $o >= 0 && $m + $o <= $SPAN*1e12} { lappend extra [list [expr {$m + $o}] boundary] } }
    if {[dict get [lindex $a 1] P] != [dict get [lindex $b 1] P]} {
        foreach o {-1 1} { lappend extra [list [expr {$m + $o}] p5edge] }
    }
}
if {[llength $extra] < 10} { error "tdc: the sweep found only [llength $extra] boundary cases" }
decode_phase edge [sweep edge $extra]
set nb [llength $extra]

set cal [tdcmeas::calibrate [lmap p $pts {lrange $p 0 1}]]
set tp {}; set rows {}
set berr 0
foreach p $pts {
    lassign $p tin dec kind
    set D [tdcmeas::fine $dec $cal]
    set sat [expr {[dict get $dec f] <= 0 || [dict get $dec f] >= 8}]
    lappend tp [list $tin $D $sat]
    lappend rows [format "%8.2f %-8s C %3d P %2d c %d f %d D %8.2f" $tin $kind [dict get $dec C] [dict get $dec P] [dict get $dec c] [dict get $dec f] $D]
}
set tr [tdcmeas::transfer $tp]
set fs [lmap p $pts {dict get [lindex $p 1] f}]
set fmin [tcl::mathfunc::min {*}$fs]; set fmax [tcl::mathfunc::max {*}$fs]
foreach p $pts q $tp {
    if {[lindex $p 2] eq "sweep"} continue
    set e [expr {abs([lindex $q 1] - ([dict get $tr a] + [dict get $tr b]*[lindex $q 0]))}]
    if {$e > 2.0 || [lindex $q 2]} { incr berr; puts [format "# boundary error at %.2f ps: %.2f LSB off the line" [lindex $q 0] $e] }
}
set fh [open [file join $dir decoded_$corner.txt] w]; puts $fh [join $rows \n]; close $fh
# the raw conversions, in the form tdcmeas::read_conversions reads (a check of the file it writes)
set fh [open [file join $dir conversions_$corner.txt] w]
puts $fh "# bench tdc, $corner, schematic: t_ps m3..m0 qm5..qm1 qr7..qr0"
foreach p [lsort -real -index 0 $pts] { puts $fh [format "%.3f %s" [lindex $p 0] [join [lindex $p 3]]] }
close $fh
if {[llength [tdcmeas::read_conversions [file join $dir conversions_$corner.txt]]] != [llength $pts]} {
    error "tdc: the conversions file does not read back"
}
# calibration table for the logic's presets
set ct [open [file join [spice::env dir] tdc_cal_$corner.txt] w]
puts $ct "# TDC calibration at $corner (bench tdc, transistor schematic): D = C*kcf + f - off(c,parity) - (P==0 ? first : 0)"
puts $ct [format "kcf = %.4f" [dict get $cal kcf]]
puts $ct [format "delta_ps = %.4f" [dict get $cal delta_ps]]
puts $ct [format "first = %.4f" [dict get $cal first]]
dict for {k v} [dict get $cal off] {
    lassign [split $k ,] cc pp
    puts $ct [format "off_c%d_p%d = %.4f" $cc $pp $v]
}
close $ct
puts [format "# %s: %d conversions (%d uniform, %d boundary and p5-edge); calibration from %d fine-code transitions" $corner [llength $pts] $nuni $nb [dict get $cal n]]
spice::figure fine_step_ps [format %.3f [dict get $tr fine_step_ps]]
spice::figure range_ps [format %.1f [dict get $tr range_ps]]
spice::figure inl_lsb [format %.3f [dict get $tr inl_lsb]]
spice::figure t_s_ps [format %.2f $ts]
spice::figure stage_spread_pct [format %.2f $spread]
spice::figure kcf [format %.4f [dict get $cal kcf]]
spice::figure done_ns [format %.3f [expr {$done*1e9}]]
spice::figure boundary_errors $berr
spice::figure fine_min $fmin
spice::figure fine_max $fmax
spice::figure t_arb_ps [format %.2f [expr {$tarb*1e12}]]
spice::figure decode_ps [format %.2f [expr {$tdec*1e12}]]
spice::figure decode_budget_ps [format %.2f [expr {6*$ts - $tarb*1e12 - 20}]]
spice::figure power_mw [format %.4f $power_mw]
spice::report_cpu
