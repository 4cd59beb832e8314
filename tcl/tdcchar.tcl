# tdcchar: runs of the transistor TDC at the bench's corner
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] tdcmeas.tcl]
source [file join [file dirname [file normalize [info script]]] mismatch.tcl]
namespace eval tdcchar {
    # {seed avt1} of a mismatch run (bench tdc_mc); empty for nominal devices
    variable mc {}
    variable outs {m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0}
    # gear 2: under trap the small nets' RC modes rang and the ff run stopped
    variable opts "method=gear maxord=2"
    variable maxstep 3p
    variable tref0 300e-12
    variable bufs {xdut.pt1 xdut.pt2 xdut.pt3 xdut.pt4 xdut.pt5}
    variable taps {xdut.p1 xdut.p2 xdut.p3 xdut.p4 xdut.p5}
    variable vern {}
    foreach i {1 2 3 4 5 6 7 8} { lappend vern xdut.xvern.s$i xdut.xvern.f$i }
    # coarse arbiters' balance in stage delays by crossing direction (bench tdc's bracketed
    # boundaries at tt, ss, ff: rise -0.39 to -0.44, fall -0.68 to -0.71); it places conversions
    # only, each at least 0.3 t_s inside its step, and the conversions' own decisions correct it
    variable cbeta {rise -0.42 fall -0.70}
}

# Corner settings: vdd, half, the bench's waits (HOLD after RRD until REF falls, REST before the
# next REF: the Vernier's slow line and the ring must be back at rest, or the next conversion
# depends on this one), scaled by the process's rough speed (a wait, not a measurement), and ts_ps,
# the stage delay that sizes the edge-lead windows: bench tdc's at the corner until a run measures it.
proc tdcchar::setup {} {
    variable cfg
    set c [spice::corner]
    set ks [dict get {tt 1.0 ss 1.45 ff 0.8} [dict get $c process]]
    set tsg [dict get {tt 24.1 ss 35.2 ff 17.0} [dict get $c process]]
    set cfg [dict create corner [dict get $c corner] vdd [dict get $c vdd] half [expr {[dict get $c vdd]/2.0}] \
        hold [expr {360e-12*$ks}] rest [expr {300e-12*$ks}] ts_ps $tsg]
    return $cfg
}

# Deck body: the TDC, its drivers and loads; `conv` is a list of {tref d high}: REF rises at
# tref, RRD d later, REF falls `high` after RRD and RRD 30 ps after it.
proc tdcchar::body {conv} {
    variable outs
    set tr 20e-12
    set ref {0 0}; set rrd {0 0}
    foreach x $conv {
        lassign $x t0 d hi
        set t1 [expr {$t0 + $d}]
        set tf [expr {$t1 + $hi}]
        lappend ref $t0 0 [expr {$t0+$tr}] vdd $tf vdd [expr {$tf+$tr}] 0
        lappend rrd $t1 0 [expr {$t1+$tr}] vdd [expr {$tf+30e-12}] vdd [expr {$tf+30e-12+$tr}] 0
    }
    foreach nm {ref rrd} {
        set pw {}
        foreach {a b} [set $nm] { lappend pw [format %.9e $a] [expr {$b eq "vdd" ? "{vdd}" : 0}] }
        set ${nm}_pwl [join $pw " "]
    }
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

proc tdcchar::deck {title conv tstop full} {
    variable outs; variable opts; variable mc; variable maxstep
    set lin [join [lmap o $outs {string cat v($o)}] " "]
    set ctl [list "tran 2p $tstop 0 $maxstep uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata full.dat $full" "linearize $lin" "wrdata codes.dat $lin"]
    if {[llength $mc]} {
        return [mismatch::deck $title {vernier.sp tdc.sp} [tdcchar::body $conv] $ctl $opts {*}$mc]
    }
    return [spice::deck $title {vernier.sp tdc.sp} [tdcchar::body $conv] $ctl $opts]
}

# Crossings of vector v of wrdata dict d at `level` in direction dir, after t0 and before t1.
# The crossings of a whole vector are found once a data set (tdcchar::forget clears them).
proc tdcchar::edges {d v level dir t0 {t1 1}} {
    variable xc
    if {![dict exists $d $v]} { error "tdcchar::edges: no vector $v" }
    set key "$v,$dir,$level,[llength [dict get $d time]],[lindex [dict get $d time] end]"
    if {![info exists xc($key)]} { set xc($key) [spice::crossings [dict get $d time] [dict get $d $v] $level $dir] }
    lmap x $xc($key) { expr {$x > $t0 && $x < $t1 ? $x : [continue]} }
}
proc tdcchar::forget {} { variable xc; array unset xc }

# Ring figures from its toggle times `tg` (s, sorted, from START): t_s (ps) from the line through
# toggles 12 on (codes of rotation 1 on launch toggles C + 7 >= 12), its intercept (ps), the stage
# spread (%) from toggle 6 on, and first_ps, the mean lateness of toggles 7..11 (launched by the
# codes of the first rotation, C = 0..4) against the line. Errors below 20 toggles.
proc tdcchar::ring {tg} {
    if {[llength $tg] < 20} { error "tdcchar::ring: [llength $tg] toggles, fewer than 20" }
    set xs {}; set ys {}
    for {set n 12} {$n <= [llength $tg]} {incr n} { lappend xs $n; lappend ys [expr {[lindex $tg $n-1]*1e12}] }
    lassign [tdcmeas::line $xs $ys] t0 ts
    if {$ts <= 0} { error "tdcchar::ring: toggles not in order" }
    set dl {}
    for {set n 6} {$n < [llength $tg]} {incr n} { lappend dl [expr {([lindex $tg $n] - [lindex $tg $n-1])*1e12}] }
    set spread [expr {100.0*([tcl::mathfunc::max {*}$dl] - [tcl::mathfunc::min {*}$dl])/$ts}]
    set e 0.0
    foreach n {7 8 9 10 11} { set e [expr {$e + [lindex $tg $n-1]*1e12 - ($t0 + $n*$ts)}] }
    return [dict create t_s_ps $ts t0_ps $t0 spread_pct $spread first_ps [expr {$e/5.0}]]
}

# Vernier step (ps) from the rising edges of the slow and fast lines at stages 1..8 (two lists of
# 8 times, s): the slow minus the fast line's delay from stage 1 to stage 8, over 7 stages.
proc tdcchar::vstep {vs vf} {
    if {[llength $vs] != 8 || [llength $vf] != 8} { error "tdcchar::vstep: need 8 slow and 8 fast edges" }
    set dl [expr {(([lindex $vs 7] - [lindex $vs 0]) - ([lindex $vf 7] - [lindex $vf 0]))*1e12/7.0}]
    if {$dl <= 0} { error "tdcchar::vstep: Vernier step $dl ps is not positive" }
    return $dl
}

# Pre-run in folder dir: one loop-like conversion (REF high `high`, 2 ns unless given, RRD `span`
# after REF; the run ends at `tstop`).
# Returns ring figures, delta_ps (Vernier step from its nodes), kcf = t_s/delta, off_first (the
# first rotation's constant in fine steps), dstrobe_ps, skew (s: RRD pin - REF pin less the
# sources' interval), bnd (predicted coarse boundaries {t_ps tap dir}, the input at which a buffered
# tap crosses at the strobe, inside 2 .. span - 2 ps), power_mw (only when the run holds a whole
# 4 ns REF period), done_ps.
proc tdcchar::pre {dir span {high 2e-9} {tstop 4.4e-9}} {
    variable cfg; variable tref0; variable taps; variable bufs; variable vern
    set half [dict get $cfg half]
    set conv [list [list $tref0 $span [expr {$high - $span}]]]
    set full "v(ref) v(rrd) v(xdut.rrdb) i(vdt) v(xdut.slow) v(xdut.fast) v(xdut.hold)"
    foreach p [concat $taps $bufs $vern] { append full " v($p)" }
    spice::run $dir pre [tdcchar::deck "tdc pre-run, [dict get $cfg corner]" $conv $tstop $full] {full.dat codes.dat}
    set d [spice::read_wrdata [file join $dir full.dat]]
    set t [dict get $d time]
    # edges after the first REF source edge only: the start-up ramp can cross half-supply
    lassign [tdcchar::frame $d $half $tref0 "tdcchar::pre"] tin_ref tin_rrd tref_fall t_strobe
    set tg {}
    foreach p $taps { lappend tg {*}[tdcchar::edges $d v($p) $half both $tin_ref $tref_fall] }
    set r [tdcchar::ring [lsort -real [lmap x $tg {expr {$x - $tin_ref}}]]]
    set vs {}; set vf {}
    foreach i {1 2 3 4 5 6 7 8} {
        lappend vs [lindex [tdcchar::edges $d v(xdut.xvern.s$i) $half rise $tin_rrd] 0]
        lappend vf [lindex [tdcchar::edges $d v(xdut.xvern.f$i) $half rise $tin_rrd] 0]
    }
    if {"" in $vs || "" in $vf} { error "tdcchar::pre: a Vernier stage has no edge" }
    set dl [tdcchar::vstep $vs $vf]
    set dstrobe [expr {$t_strobe - $tin_rrd}]
    set bnd {}
    foreach p $bufs k {1 2 3 4 5} {
        foreach dr {rise fall} {
            foreach x [tdcchar::edges $d v($p) $half $dr $tin_ref $tref_fall] {
                set tb [expr {($x - $dstrobe - $tin_ref)*1e12}]
                if {$tb > 2 && $tb < $span*1e12 - 2} { lappend bnd [list $tb $k $dr] }
            }
        }
    }
    # power over one REF period (4 ns from REF's rise), TDC supply only
    set ia 0.0
    set tA $tin_ref; set tB [expr {$tin_ref + 4e-9}]
    set ii [dict get $d i(vdt)]
    # a run asked to hold a whole period must hold it
    set whole [expr {$tstop >= $tref0 + 4.1e-9}]
    if {$whole && [lindex $t end] < $tB} { error "tdcchar::pre: the run ended before a whole REF period" }
    for {set i 1} {$whole && $i < [llength $t]} {incr i} {
        set ta [lindex $t $i-1]; set tb [lindex $t $i]
        if {$tb <= $tA || $ta >= $tB} continue
        set ia [expr {$ia + 0.5*([lindex $ii $i-1] + [lindex $ii $i])*(min($tb,$tB) - max($ta,$tA))}]
    }
    dict set r delta_ps $dl
    dict set r kcf [expr {[dict get $r t_s_ps]/$dl}]
    dict set r off_first [expr {-[dict get $r first_ps]/$dl}]
    dict set r dstrobe_ps [expr {$dstrobe*1e12}]
    dict set r skew [expr {($tin_rrd - $tref0) - $span - ($tin_ref - $tref0)}]
    dict set r bnd [lsort -real -index 0 $bnd]
    if {$whole} { dict set r power_mw [expr {-$ia/4e-9*[dict get $cfg vdd]*1e3}] }
    return $r
}

# One deck of conversions `ins` ({t_in_ps kind key}, t_in the wanted REF-pin to RRD-pin interval)
# in folder dir; `skew` from the pre-run (0 where none). Returns a list of dicts: tin (measured,
# ps), kind, key, bits (m3..qr0), dec, done (s after REF), leadc {tap {lead_ps dir}}, leadv (8
# Vernier leads, ps), tarb (strobe to the last qm crossing, ps), hold (strobe to hold, ps), selm
# (last select change to the launch, ps), tg (ring toggles after REF, s).
proc tdcchar::round {dir ins skew} {
    variable cfg; variable tref0; variable outs; variable bufs; variable vern; variable taps
    set half [dict get $cfg half]; set vdd [dict get $cfg vdd]
    set conv {}; set tnow $tref0; set starts {}
    foreach x $ins {
        set ds [expr {max(0.0, [lindex $x 0]*1e-12 - $skew)}]
        lappend conv [list $tnow $ds [dict get $cfg hold]]
        lappend starts $tnow
        set tnow [expr {$tnow + $ds + [dict get $cfg hold] + 30e-12 + [dict get $cfg rest]}]
    }
    set full "v(ref) v(rrd) v(xdut.rrdb) v(xdut.hold) v(xdut.slow)"
    foreach o {qm5 qm4 qm3 qm2 qm1} { append full " v($o)" }
    foreach j {1 2 3 4 5} { append full " v(xdut.xlaunch.e$j)" }
    foreach p [concat $taps $bufs $vern] { append full " v($p)" }
    spice::run $dir conv [tdcchar::deck "tdc conversions, [dict get $cfg corner]" $conv [expr {$tnow + 20e-12}] $full] {full.dat codes.dat}
    return [tdcchar::parse $dir $ins $starts]
}

# One conversion from rest in folder dir: REF's edge at tref0, RRD t_ps later at the pins (less
# the pre-run's `skew`, s), REF high `high` s after RRD, the codes read at REF's fall. Returns
# the tdcchar::parse dict (with the deck's folder as `dir`); errors as tdcchar::parse does, for
# instance on a code not at a logic level at the sample.
proc tdcchar::convert {dir t_ps kind key skew high} {
    variable cfg; variable tref0; variable taps; variable bufs; variable vern
    set ds [expr {max(0.0, $t_ps*1e-12 - $skew)}]
    set tstop [expr {$tref0 + $ds + $high + 40e-12}]
    set full "v(ref) v(rrd) v(xdut.rrdb) v(xdut.hold) v(xdut.slow)"
    foreach o {qm5 qm4 qm3 qm2 qm1} { append full " v($o)" }
    foreach j {1 2 3 4 5} { append full " v(xdut.xlaunch.e$j)" }
    foreach p [concat $taps $bufs $vern] { append full " v($p)" }
    spice::run $dir conv [tdcchar::deck "tdc conversion, [dict get $cfg corner]" [list [list $tref0 $ds $high]] $tstop $full] {full.dat codes.dat}
    set r [lindex [tdcchar::parse $dir [list [list $t_ps $kind $key]] [list $tref0]] 0]
    dict set r dir $dir
    return $r
}

# Read back the conversions of one deck (tdcchar::round) from its folder; `starts` are the REF
# source edges (s) of the conversions.
proc tdcchar::parse {dir ins starts} {
    variable cfg; variable tref0; variable outs; variable bufs; variable taps
    set half [dict get $cfg half]; set vdd [dict get $cfg vdd]
    set d [spice::read_wrdata [file join $dir full.dat]]
    tdcchar::forget
    set rr [tdcchar::edges $d v(ref) $half rise $tref0]
    set rd [tdcchar::edges $d v(rrd) $half rise $tref0]
    set sb [tdcchar::edges $d v(xdut.rrdb) $half rise $tref0]
    set rf [tdcchar::edges $d v(ref) $half fall $tref0]
    set n [llength $ins]
    if {[llength $rr] != $n || [llength $rd] != $n || [llength $sb] != $n || [llength $rf] != $n} {
        error "tdcchar::round: $dir: [llength $rr] REF, [llength $rd] RRD and [llength $sb] strobe edges for $n conversions"
    }
    set cd [spice::read_wrdata [file join $dir codes.dat]]
    set ct [dict get $cd time]
    set dt [expr {([lindex $ct end] - [lindex $ct 0]) / ([llength $ct] - 1)}]
    set res {}
    set tsp [expr {[dict get $cfg ts_ps]*1e-12}]
    for {set i 0} {$i < $n} {incr i} {
        set tr [lindex $rr $i]; set td [lindex $rd $i]; set tsb [lindex $sb $i]
        set tend [expr {$i + 1 < $n ? [lindex $starts $i+1] : [lindex $ct end]}]
        set k1 [expr {int(round(($tend - 10e-12 - [lindex $ct 0]) / $dt))}]
        set k0 [expr {int(ceil(($td - [lindex $ct 0]) / $dt))}]
        set bits {}; set last $td
        foreach o $outs {
            set v [lindex [dict get $cd v($o)] $k1]
            if {abs($v - $half) < 0.2*$vdd} { error "tdcchar::round: $dir conversion $i: $o at [format %.3f $v] V is not a logic level" }
            lappend bits [expr {$v > $half ? 1 : 0}]
            foreach x [spice::crossings [lrange $ct $k0 $k1] [lrange [dict get $cd v($o)] $k0 $k1] $half both] {
                if {$x > $last} { set last $x }
            }
        }
        set r [dict create tin [expr {($td - $tr)*1e12}] kind [lindex $ins $i 1] key [lindex $ins $i 2] \
            bits $bits done [expr {$last - $tr}]]
        dict set r dec [tdcmeas::decode [lrange $bits 0 3] [lrange $bits 4 8] [lrange $bits 9 16]]
        set lc {}
        foreach p $bufs k {1 2 3 4 5} {
            set best ""
            foreach dr {rise fall} {
                foreach x [tdcchar::edges $d v($p) $half $dr [expr {$tsb - 4*$tsp}] [expr {$tsb + 4*$tsp}]] {
                    set l [expr {($tsb - $x)*1e12}]
                    if {$best eq "" || abs($l) < abs([lindex $best 0])} { set best [list $l $dr] }
                }
            }
            dict set lc $k $best
        }
        dict set r leadc $lc
        set lv {}
        foreach j {1 2 3 4 5 6 7 8} {
            set xs [lindex [tdcchar::edges $d v(xdut.xvern.s$j) $half rise $td $tend] 0]
            set xf [lindex [tdcchar::edges $d v(xdut.xvern.f$j) $half rise $td $tend] 0]
            if {$xs eq "" || $xf eq ""} { error "tdcchar::round: $dir conversion $i: Vernier stage $j has no edge" }
            lappend lv [expr {($xf - $xs)*1e12}]
        }
        dict set r leadv $lv
        set tq $tsb
        foreach o {qm5 qm4 qm3 qm2 qm1} {
            foreach x [tdcchar::edges $d v($o) $half both $tsb $tend] { if {$x > $tq} { set tq $x } }
        }
        set th [lindex [tdcchar::edges $d v(xdut.hold) $half rise $tsb $tend] 0]
        set tl [lindex [tdcchar::edges $d v(xdut.slow) $half rise $tsb $tend] 0]
        if {$th eq "" || $tl eq ""} { error "tdcchar::round: $dir conversion $i: no hold or no launch edge" }
        set te $tsb
        foreach j {1 2 3 4 5} {
            foreach x [tdcchar::edges $d v(xdut.xlaunch.e$j) $half both $tsb $tl] { if {$x > $te} { set te $x } }
        }
        set tg {}
        foreach p $taps { lappend tg {*}[lmap x [tdcchar::edges $d v($p) $half both $tr [lindex $rf $i]] {expr {$x - $tr}}] }
        dict set r tg [lsort -real $tg]
        dict set r strobe [expr {($tsb - $td)*1e12}]
        dict set r tarb [expr {($tq - $tsb)*1e12}]
        dict set r hold [expr {($th - $tsb)*1e12}]
        dict set r selm [expr {($tl - $te)*1e12}]
        lappend res $r
    }
    return $res
}

# Fine-code transitions of conversions `convs` from their Vernier leads: qr_(j-1) = 1 when the
# lead at stage j exceeds the balance `av` (one for all stages, or a list of 8, stage 1 first),
# so f rises to j at t = tin - (lead_j - av). A
# transition counts only inside its conversion's coarse step: no boundary of `blist` (ps) lies
# between the conversion's input and it. The same (C, j) met in several conversions is averaged.
# Returns {eqs spread}: eqs a list of {t j dec} (tdcmeas::calibrate_eqs), spread the largest
# disagreement (ps) of one transition located from two conversions.
proc tdcchar::transitions {convs av blist} {
    set byk [dict create]
    foreach r $convs {
        set x [dict get $r tin]; set dec [dict get $r dec]
        foreach l [dict get $r leadv] j {1 2 3 4 5 6 7 8} {
            set t [expr {$x - ($l - ([llength $av] == 8 ? [lindex $av $j-1] : $av))}]
            if {[tdcmeas::same_step $blist $x $t]} { dict lappend byk "[dict get $dec C],$j" [list $t $dec] }
        }
    }
    return [tdcmeas::group_transitions $byk]
}

# (c, parity) keys "c,par" after the first rotation that no transition of `eqs` reaches.
proc tdcchar::missing {eqs} {
    set have [dict create]
    foreach e $eqs {
        set dec [lindex $e 2]
        if {[dict get $dec P] > 0} { dict set have "[dict get $dec c],[dict get $dec par]" 1 }
    }
    set out {}
    foreach cc {0 1 2 3 4} { foreach pp {0 1} { if {![dict exists $have "$cc,$pp"]} { lappend out "$cc,$pp" } } }
    return $out
}

# Balance point of the Vernier arbiters from the conversions' leads and bits (tdcmeas::balance).
proc tdcchar::vbalance {convs} {
    set pairs {}
    foreach r $convs {
        foreach l [dict get $r leadv] j {0 1 2 3 4 5 6 7} {
            lappend pairs [list $l [lindex [dict get $r bits] [expr {16 - $j}]]]
        }
    }
    set b [tdcmeas::balance $pairs]
    if {[dict get $b mid] eq ""} { error "tdcchar::vbalance: the Vernier arbiters decided one way only" }
    return $b
}

# The model's constants from transitions `eqs` and the ring: with t = t_in - T_START, C = floor(t/t_s)
# and f = floor((t - C t_s + m)/delta), the transition to f = j in step C lies at
# t_in = T_START + C t_s + j delta - m. T_START from the coarse boundaries `bl` ({t_ps C_right}
# pairs, C_right the code above the boundary): T_START = mean(t - C_right t_s); m from the
# transitions after the first rotation. Returns {t_start_ps m_fast_ps}.
proc tdcchar::model_consts {eqs bl ts dl} {
    if {![llength $bl]} { error "tdcchar::model_consts: no coarse boundary" }
    set s 0.0
    foreach b $bl { lassign $b t C; set s [expr {$s + $t - $C*$ts}] }
    set t0 [expr {$s / [llength $bl]}]
    set s 0.0; set n 0
    foreach e $eqs {
        lassign $e t j dec
        if {[dict get $dec P] == 0} continue
        set s [expr {$s + $t0 + [dict get $dec C]*$ts + $j*$dl - $t}]; incr n
    }
    if {!$n} { error "tdcchar::model_consts: no transition after the first rotation" }
    return [list $t0 [expr {$s / $n}]]
}

# Coarse boundaries from one run's buffered tap crossings `xs` ({t_ps dir}, after REF's pin edge)
# and the strobe's delay after RRD's pin edge (ps): for each crossing, the input at which it meets
# the strobe, in order, {tb dir}. Along an odd ring the crossings alternate in direction: two in
# a row of one direction (a crossing missed or doubled) fail.
proc tdcchar::bounds {xs dstrobe} {
    if {![spice::isnum $dstrobe]} { error "tdcchar::bounds: strobe delay '$dstrobe' is not a number" }
    set out {}
    foreach x $xs {
        if {[llength $x] != 2 || ![spice::isnum [lindex $x 0]] || [lindex $x 1] ni {rise fall}} {
            error "tdcchar::bounds: '$x' is not {t_ps rise|fall}"
        }
        lappend out [list [expr {[lindex $x 0] - $dstrobe}] [lindex $x 1]]
    }
    if {[llength $out] < 3} { error "tdcchar::bounds: [llength $out] crossings, fewer than 3" }
    set out [lsort -real -index 0 $out]
    for {set i 1} {$i < [llength $out]} {incr i} {
        if {[lindex $out $i 1] eq [lindex $out $i-1 1]} {
            error "tdcchar::bounds: crossings $i and [expr {$i + 1}] both [lindex $out $i 1]: one missed or doubled"
        }
    }
    return $out
}

# Stage delay (ps) from the boundaries `tb`: their mean spacing over an even count of intervals,
# so that the rising and falling taps' unequal steps weigh alike.
proc tdcchar::bounds_ts {tb} {
    set n [expr {([llength $tb] - 1)/2*2}]
    if {$n < 2} { error "tdcchar::bounds_ts: [llength $tb] boundaries, fewer than 3" }
    return [expr {([lindex $tb $n 0] - [lindex $tb 0 0])/double($n)}]
}

# Inputs (ps) at fraction q of coarse steps `cs` (0.5: the middle) from the boundaries `tb`
# (tdcchar::bounds), the stage delay ts (ps) and the coarse arbiters' balance `beta` (dict
# rise/fall, in stage delays: a tap is counted when it crossed more than beta t_s before the
# strobe): the k-th crossing, moved by its balance, opens step C = k. Returns {t_ps step C} for
# each C. Boundaries out of order, or a step whose upper end the run did not reach, fail.
proc tdcchar::place {tb ts beta cs {q 0.5}} {
    set bl {}
    foreach b $tb { lappend bl [expr {[lindex $b 0] + [dict get $beta [lindex $b 1]]*$ts}] }
    for {set i 1} {$i < [llength $bl]} {incr i} {
        if {[lindex $bl $i] <= [lindex $bl $i-1]} { error "tdcchar::place: boundaries $i and [expr {$i + 1}] out of order" }
    }
    set out {}
    foreach C $cs {
        if {![string is integer -strict $C] || $C < 1} { error "tdcchar::place: step '$C' is not a whole number >= 1" }
        if {$C >= [llength $bl]} { error "tdcchar::place: the run's ring stopped before step $C ended ([llength $bl] boundaries)" }
        lappend out [list [expr {[lindex $bl $C-1] + $q*([lindex $bl $C] - [lindex $bl $C-1])}] step $C]
    }
    return $out
}

# Probe run in folder dir: one conversion from rest, RRD `t_ps` after REF and REF high `high` s
# after RRD, for the ring's run (tdcchar::probe_read).
proc tdcchar::probe {dir t_ps high} {
    tdcchar::convert $dir $t_ps probe 0 0.0 $high
    return [tdcchar::probe_read $dir $t_ps]
}

# Figures of a probe run from its folder's full.dat and codes.dat (REF's first rise after tref0,
# RRD `t_ps` after it at the sources): t_s_ps (tdcchar::bounds_ts), tb (the boundaries of every
# buffered tap crossing until REF falls), skew (s: RRD pin - REF pin less the sources'
# interval) and settle_ps, RRD's pin edge to the last output's first change. A first change, not
# a last: an arbiter left near its balance by this one input may flip back much later.
# A conversion's frame in run data d from t0 on (crossings at half): REF's rise and fall, RRD's
# rise and the strobe's rise after it, as {ref rrd fall strobe}. Errors naming who when one is
# missing.
proc tdcchar::frame {d half t0 who} {
    set tr [lindex [tdcchar::edges $d v(ref) $half rise $t0] 0]
    set td [lindex [tdcchar::edges $d v(rrd) $half rise $t0] 0]
    set tf [lindex [tdcchar::edges $d v(ref) $half fall $t0] 0]
    if {$tr eq "" || $td eq "" || $tf eq ""} { error "$who: REF or RRD edges missing" }
    set ts [lindex [tdcchar::edges $d v(xdut.rrdb) $half rise $td] 0]
    if {$ts eq ""} { error "$who: no strobe edge" }
    return [list $tr $td $tf $ts]
}

proc tdcchar::probe_read {dir t_ps} {
    variable cfg; variable tref0; variable bufs; variable outs
    set half [dict get $cfg half]
    set d [spice::read_wrdata [file join $dir full.dat]]
    set cd [spice::read_wrdata [file join $dir codes.dat]]
    tdcchar::forget
    lassign [tdcchar::frame $d $half $tref0 "tdcchar::probe_read: $dir"] tr td tf tsb
    set xs {}
    foreach p $bufs {
        foreach dr {rise fall} {
            foreach x [tdcchar::edges $d v($p) $half $dr $tr $tf] { lappend xs [list [expr {($x - $tr)*1e12}] $dr] }
        }
    }
    set tb [tdcchar::bounds $xs [expr {($tsb - $td)*1e12}]]
    set settle 0.0
    foreach o $outs {
        set x [lindex [tdcchar::edges $cd v($o) $half both $td] 0]
        if {$x ne ""} { set settle [expr {max($settle, ($x - $td)*1e12)}] }
    }
    return [dict create t_s_ps [tdcchar::bounds_ts $tb] tb $tb skew [expr {($td - $tr) - $t_ps*1e-12}] settle_ps $settle]
}

# Characterise the TDC at the corner in folder dir for the model and loop benches. A probe run
# measures the ring's boundaries at the corner; one deck of conversions, one in the middle of each
# coarse step 2 and 5 to 15 (every (c, parity) after the first rotation, one of them twice, and
# the first rotation); a further deck only for a step or a (c, parity)'s transitions that one
# missed.
# Returns a dict: t_s_ps delta_ps kcf m_fast_ps t_start_ps t_done_ps off {c0p0 c0p1 ... c4p1}
# off_r0 cpu_min (docs/design.md, "TDC: code definition"; model/tdc_behav.sv).
proc tdcchar::measure {dir} {
    variable cfg; variable opts
    tdcchar::setup
    set cpu0 $spice::cpu
    file mkdir $dir
    # At -40 C the default current tolerance (1 pA) doubled the Newton iterations a step (bench
    # tdc); 10 pA as benches tdc and loop
    set opts0 $opts
    set opts "$opts abstol=1e-11"
    try {
        set r [tdcchar::measure_runs $dir]
    } finally {
        set opts $opts0
    }
    dict set r cpu_min [expr {($spice::cpu - $cpu0)/60.0}]
    return $r
}

# The runs of tdcchar::measure, in folder dir; cpu_min is left to it.
proc tdcchar::measure_runs {dir} {
    variable cfg; variable cbeta
    set cs {2 5 6 7 8 9 10 11 12 13 14 15}
    # the probe's REF stays high for one conversion's slot; twice that if the ring did not reach
    # the end of step 15
    set high [expr {[dict get $cfg hold] + [dict get $cfg rest] - 40e-12}]
    foreach try {1 2} {
        set pr [tdcchar::probe [file join $dir probe$try] 40.0 $high]
        if {[llength [dict get $pr tb]] > [lindex $cs end]} break
        set high [expr {2*$high}]
    }
    set tsp [dict get $pr t_s_ps]
    dict set cfg ts_ps $tsp
    set skew [dict get $pr skew]
    # the codes must be settled when REF falls: the wait at least the probe's settling and 10%
    if {[dict get $pr settle_ps]*1.1e-12 > [dict get $cfg hold]} { dict set cfg hold [expr {[dict get $pr settle_ps]*1.1e-12}] }
    set convs [tdcchar::round [file join $dir conv1] [tdcchar::place [dict get $pr tb] $tsp $cbeta $cs] $skew]
    set n 1
    # a step that no conversion met: the arbiters' balance held inside what the conversions
    # decided (tdcchar::coarse_beta), that step's middle again, twice at most
    foreach try {1 2} {
        set met [lsort -unique [lmap r $convs {dict get [dict get $r dec] C}]]
        set need [lmap C $cs {expr {$C in $met ? [continue] : $C}}]
        if {![llength $need]} break
        set beta [dict map {k v} [tdcchar::coarse_beta $convs [dict map {k v} $cbeta {expr {$v*$tsp}}]] {expr {$v/$tsp}}]
        lappend convs {*}[tdcchar::round [file join $dir conv[incr n]] [tdcchar::place [dict get $pr tb] $tsp $beta $need] $skew]
    }
    # ring from the longest conversion's toggles
    set longest [lindex [lsort -real -decreasing -command {apply {{a b} {expr {[llength [dict get $a tg]] - [llength [dict get $b tg]]}}}} $convs] 0]
    set ring [tdcchar::ring [dict get $longest tg]]
    set ts [dict get $ring t_s_ps]
    # a (c, parity) whose conversions gave no transition inside their step gets two more
    # conversions at the quarter points of that step, twice at most
    for {set try 1} {1} {incr try} {
        set bv [tdcchar::vbalance $convs]
        set dls {}
        foreach r $convs {
            set lv [dict get $r leadv]
            lappend dls [expr {([lindex $lv 0] - [lindex $lv 7])/7.0}]
        }
        set dl [expr {[tcl::mathop::+ {*}$dls]/[llength $dls]}]
        # coarse boundaries: the input at which the tap nearest the strobe crossed it, C above it
        set bl {}
        foreach r $convs {
            set best ""
            dict for {k v} [dict get $r leadc] {
                if {$v ne "" && ($best eq "" || abs([lindex $v 0]) < abs($best))} { set best [lindex $v 0] }
            }
            set C [dict get [dict get $r dec] C]
            if {$best ne "" && [dict get [dict get $r dec] P] > 0} {
                # a positive lead: the tap toggled before the strobe, so the boundary into C lies below
                lappend bl [list [expr {[dict get $r tin] - $best}] [expr {$best >= 0 ? $C : $C + 1}]]
            }
        }
        lassign [tdcchar::transitions $convs [dict get $bv mid] [lmap b $bl {lindex $b 0}]] eqs
        set miss [tdcchar::missing $eqs]
        if {![llength $miss] || $try > 2} break
        set beta [dict map {k v} [tdcchar::coarse_beta $convs [dict map {k v} $cbeta {expr {$v*$tsp}}]] {expr {$v/$tsp}}]
        set ins {}
        foreach k $miss {
            lassign [split $k ,] cc pp
            set C [expr {5*(2 - $pp) + $cc}]
            foreach q {0.25 0.75} { lappend ins {*}[tdcchar::place [dict get $pr tb] $tsp $beta [list $C] $q] }
        }
        lappend convs {*}[tdcchar::round [file join $dir conv[incr n]] $ins $skew]
    }
    set cal [tdcmeas::calibrate_eqs $eqs]
    lassign [tdcchar::model_consts $eqs $bl $ts $dl] tstart m
    set off [dict create]
    foreach cc {0 1 2 3 4} { foreach pp {0 1} { dict set off c${cc}p$pp [dict get $cal off "$cc,$pp"] } }
    set done 0.0
    foreach r $convs { set done [expr {max($done, [dict get $r done])}] }
    return [dict create t_s_ps $ts delta_ps [dict get $cal delta_ps] kcf [dict get $cal kcf] \
        m_fast_ps $m t_start_ps $tstart t_done_ps [expr {$done*1e12}] off $off off_r0 [dict get $cal first] \
        cpu_min 0.0]
}

# Balance point of each Vernier arbiter (stages 1..8) from the conversions' leads and bits
# (tdcmeas::balance dicts, stage 1 first): with mismatch every arbiter has its own.
proc tdcchar::vbalances {convs} {
    set out {}
    foreach j {0 1 2 3 4 5 6 7} {
        set pairs {}
        foreach r $convs {
            lappend pairs [list [lindex [dict get $r leadv] $j] [lindex [dict get $r bits] [expr {16 - $j}]]]
        }
        lappend out [tdcmeas::balance $pairs]
    }
    return $out
}

# Inputs of a sweep from 0 to span_ps with one conversion a coarse step: the steps end at the
# predicted boundaries `bnd` ({t_ps tap dir}: a buffered tap crossing at the strobe) moved by the
# coarse arbiters' balance `beta` (dict rise/fall: the edge lead in ps at which a tap is counted,
# negative when counted after the strobe). A conversion sits at 0.25 .. 0.75 of its step, a
# fraction that moves by the golden ratio from step to step, so that each Vernier arbiter meets
# leads on both sides of its balance. Steps shorter than 2 ps are left out. Returns {t_ps mc k}.
proc tdcchar::mc_plan {bnd beta span_ps} {
    set ends [list 0.0]
    foreach b [lsort -real [lmap x $bnd {expr {[lindex $x 0] + [dict get $beta [lindex $x 2]]}}]] {
        if {$b > 0.0 && $b < $span_ps} { lappend ends $b }
    }
    lappend ends $span_ps
    set out {}; set k 0
    for {set i 1} {$i < [llength $ends]} {incr i} {
        set lo [lindex $ends $i-1]; set hi [lindex $ends $i]
        if {$hi - $lo < 2.0} continue
        set ph [expr {0.25 + 0.5*fmod(0.5 + 0.6180339887*$k, 1.0)}]
        lappend out [list [expr {$lo + $ph*($hi - $lo)}] mc $k]
        incr k
    }
    if {[llength $out] < 2} { error "tdcchar::mc_plan: fewer than two coarse steps in 0 .. $span_ps ps" }
    return $out
}

# Was tap k counted as toggled in conversion r (its crossing `dir` before the arbiter decided)?
proc tdcchar::counted {r k dir} {
    set q [lindex [dict get $r bits] [expr {9 - $k}]]
    return [expr {$dir eq "rise" ? $q == 1 : $q == 0}]
}

# The coarse arbiters' balance per crossing direction, `beta` (the nominal estimate, dict
# rise/fall, ps), held inside what the conversions show: a counted tap's lead is above it and a
# tap not counted below it. Where the conversions' leads bracket the balance from both sides
# the estimate is clamped into that bracket. Returns {rise b fall b}.
proc tdcchar::coarse_beta {convs beta} {
    set out [dict create]
    foreach dr {rise fall} {
        set pairs {}
        foreach r $convs {
            dict for {k v} [dict get $r leadc] {
                if {$v ne "" && [lindex $v 1] eq $dr} { lappend pairs [list [lindex $v 0] [tdcchar::counted $r $k $dr]] }
            }
        }
        set b [dict get $beta $dr]
        if {[llength $pairs]} {
            set bb [tdcmeas::balance $pairs]
            if {[dict get $bb mid] ne "" && [dict get $bb nviol] == 0} {
                set b [expr {min(max($b, [dict get $bb lo]), [dict get $bb hi])}]
            }
        }
        dict set out $dr $b
    }
    return $out
}

# The coarse step of conversion r in input ps, {lo hi}: its last counted tap (lead l above the
# balance) flipped at tin - (l - beta), its first tap not counted flips at tin + (beta - l).
# "" for an end no tap crossing near the strobe shows.
proc tdcchar::step_ends {r beta} {
    set x [dict get $r tin]; set lo ""; set hi ""
    dict for {k v} [dict get $r leadc] {
        if {$v eq ""} continue
        lassign $v l dr
        set b [expr {$x - ($l - [dict get $beta $dr])}]
        if {[tdcchar::counted $r $k $dr]} {
            set b [expr {min($b, $x)}]
            if {$lo eq "" || $b > $lo} { set lo $b }
        } else {
            set b [expr {max($b, $x)}]
            if {$hi eq "" || $b < $hi} { set hi $b }
        }
    }
    return [list $lo $hi]
}

# Fine-code transitions of one sample's conversions with each Vernier arbiter's own balance
# `avs` (8, stage 1 first), by the rule of tdcmeas::fine_locate: stage 1's lead moves one for one
# with the input inside a coarse step, the later stages' leads a few percent faster, so stage j's
# transition lies where the stage-1 lead reaches l1*(j), the stage-1 lead at which stage j's lead
# meets its balance (tdcmeas::lead_at over the conversions' {l1 lj}); each conversion puts it at
# tin - l1 + l1*(j), counted only inside its step (no boundary of `blist` between). The same
# (C, j) from several conversions is averaged. Returns {eqs spread l1s}: eqs and spread as
# tdcchar::transitions, l1s the eight l1*(j).
proc tdcchar::mc_transitions {convs avs blist} {
    if {[llength $avs] != 8} { error "tdcchar::mc_transitions: need 8 balances, not [llength $avs]" }
    set ls [list [lindex $avs 0]]
    for {set j 1} {$j < 8} {incr j} {
        lappend ls [tdcmeas::lead_at [lmap r $convs {list [lindex [dict get $r leadv] 0] [lindex [dict get $r leadv] $j]}] [lindex $avs $j]]
    }
    set byk [dict create]
    foreach r $convs {
        set x [dict get $r tin]; set dec [dict get $r dec]; set l1 [lindex [dict get $r leadv] 0]
        foreach l1s $ls j {1 2 3 4 5 6 7 8} {
            set t [expr {$x - $l1 + $l1s}]
            if {[tdcmeas::same_step $blist $x $t]} { dict lappend byk "[dict get $dec C],$j" [list $t $dec] }
        }
    }
    return [concat [tdcmeas::group_transitions $byk] [list $ls]]
}

# Figures of one mismatch sample from its calibration `pre` (tdcchar::pre: kcf, off_first,
# delta_ps, none fitted on the sweep) and the sweep's conversions `convs` (tdcchar::round), with
# the coarse arbiters' nominal balance `beta` (tdcchar::coarse_beta). Each Vernier arbiter's own
# balance: the pooled one held inside the bracket of the arbiter's own decisions (the pooled one
# alone where they went one way only); each step's ends from its
# conversion; the transitions inside each step from 0 to span_ps + 1 ps (tdcchar::mc_transitions);
# the row's line D = C K_cf + f - [P = 0] off_first through them (tdcmeas::line_figures).
# Window margins (the Vernier window [-delta, 8 delta) against the advance at either end of a
# step, inside 0 .. span_ps): low = end - t(f = 1) + delta, high = t(f = 8) + delta - end.
# Returns a dict: inl_lsb fine_step_ps window_low_ps window_high_ps ntrans steps vbal_half_ps
# vbal_open beta loc_ps (the largest disagreement of one transition met twice).
proc tdcchar::mc_figures {pre convs beta span_ps} {
    foreach k {kcf off_first delta_ps} {
        if {![dict exists $pre $k]} { error "tdcchar::mc_figures: the calibration has no $k" }
    }
    if {[llength $convs] < 2} { error "tdcchar::mc_figures: fewer than two conversions" }
    set pooled [dict get [tdcchar::vbalance $convs] mid]
    set avs {}; set half 0.0; set nopen 0
    foreach b [tdcchar::vbalances $convs] {
        if {[dict get $b mid] eq "" || [dict get $b nviol] > 0} {
            lappend avs $pooled; incr nopen
        } else {
            # the pooled balance unless the arbiter's own decisions put it elsewhere
            lappend avs [expr {min(max($pooled, [dict get $b lo]), [dict get $b hi])}]
            set half [expr {max($half, [dict get $b half])}]
        }
    }
    set beta [tdcchar::coarse_beta $convs $beta]
    set ends {}; set blist {}
    foreach r $convs {
        set e [tdcchar::step_ends $r $beta]
        lappend ends $e
        foreach b $e { if {$b ne ""} { lappend blist $b } }
    }
    lassign [tdcchar::mc_transitions $convs $avs $blist] eqs loc l1s
    set rowt {}; set steps [dict create]
    foreach e $eqs {
        lassign $e t j dec
        if {$t < 0.0 || $t > $span_ps + 1.0} continue
        dict set steps [dict get $dec C] 1
        lappend rowt [list $t [expr {[dict get $dec C]*[dict get $pre kcf] + $j - 0.5 - ([dict get $dec P] == 0 ? [dict get $pre off_first] : 0.0)}]]
    }
    if {[llength $rowt] < 2} { error "tdcchar::mc_figures: fewer than two fine-code transitions in 0 .. $span_ps ps" }
    set row [tdcmeas::line_figures $rowt]
    set dl [dict get $pre delta_ps]
    set wlo ""; set whi ""
    foreach r $convs e $ends {
        lassign $e lo hi
        set x [dict get $r tin]; set lv [dict get $r leadv]
        set lo [expr {$lo eq "" ? 0.0 : max($lo, 0.0)}]
        set hi [expr {$hi eq "" ? $span_ps : min($hi, $span_ps)}]
        if {$lo >= $hi} continue
        set t1 [expr {$x - [lindex $lv 0] + [lindex $l1s 0]}]
        set t8 [expr {$x - [lindex $lv 0] + [lindex $l1s 7]}]
        set wl [expr {$lo - $t1 + $dl}]; set wh [expr {$t8 + $dl - $hi}]
        if {$wlo eq "" || $wl < $wlo} { set wlo $wl }
        if {$whi eq "" || $wh < $whi} { set whi $wh }
    }
    if {$wlo eq ""} { error "tdcchar::mc_figures: no conversion inside 0 .. $span_ps ps" }
    return [dict create inl_lsb [dict get $row inl_lsb] fine_step_ps [dict get $row fine_step_ps] \
        window_low_ps $wlo window_high_ps $whi ntrans [llength $rowt] steps [dict size $steps] \
        vbal_half_ps $half vbal_open $nopen beta $beta loc_ps $loc]
}

package provide tdcchar 1.0
