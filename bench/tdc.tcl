# tdc.tcl -- transfer bench of the phase-scaled Vernier TDC at one corner (method: docs/tdc.md,
# "Bench tdc"; decks and node-time readings: tcl/tdcchar.tcl; decode and lines: tcl/tdcmeas.tcl).
set here [file dirname [file normalize [info script]]]

# worker: `tclsh bench/tdc.tcl job DIR` runs DIR/conv.sp (one conversion) and exits 1 on failure
if {[lindex $argv 0] eq "job"} {
    source [file join $here .. tcl spice.tcl]
    set d [lindex $argv 1]
    if {[catch {
        set fh [open [file join $d conv.sp] r]; set text [read $fh]; close $fh
        spice::run $d conv $text {full.dat codes.dat}
    } msg]} { puts stderr "tdc job $d: $msg"; exit 1 }
    exit 0
}

source [file join $here .. tcl tdcchar.tcl]
set cfg [tdcchar::setup]
set corner [dict get $cfg corner]
set half [dict get $cfg half]
set dir [file join [spice::env dir] tdc]
file mkdir $dir
# At -40 C the default current tolerance (1 pA) took 8.8 Newton iterations a step; at 10 pA 3.9,
# with the same codes and leads within 0.4 ps (tt: equal to 1e-6 ps).
set tdcchar::opts "$tdcchar::opts abstol=1e-11"
# REF's first edge 100 ps after the supply ramp: every deck starts alike, so the leads of all
# conversions and the pre-run carry the same 0.3 ps offset against a 300 ps start
set tdcchar::tref0 100e-12
set t0 $tdcchar::tref0
set SPAN 550e-12
set WORKERS 4
# ngspice runs at once; a batch stays WORKERS conversions
set LIVE [spice::jobs $WORKERS]
# longest REF-to-RRD interval of word 8: 2 T at 2 GHz plus the retimer's clock-to-rrd of the
# corner (bench clocking); the sweep runs to the slowest corner's, plus 5 ps, at every corner
set tcq [dict create tt 41.8 ss 59.4 ff 30.2]
set XT [tdcmeas::rrd_long_ps 2e9 [dict get $tcq [dict get [spice::corner] process]]]
set XE [expr {[tdcmeas::rrd_long_ps 2e9 [tcl::mathfunc::max {*}[dict values $tcq]]] + 5.0}]
# past 550 ps: one coarse boundary in `stride` (0: none) and, with `lcnt`, every counter edge;
# the cost of a conversion grows with its input; 8 CPU-minutes a corner is the aim.
# TDC_LONG_STRIDE (a count) sets both for a whole sweep of the long range.
lassign [dict get {tt {0 0} ss {6 1} ff {0 0}} [dict get [spice::corner] process]] stride lcnt
if {[info exists ::env(TDC_LONG_STRIDE)]} { set stride $::env(TDC_LONG_STRIDE); set lcnt 1 }
# the logic captures the codes on REF's fall, 2 ns after its rise; its setup and clock
# uncertainty take 41 ps (flow: 2000 - 1600 ps arrival - 359 ps slack at ss)
set TFALL 2000.0
set SETUP 41.0

# One deck a conversion, each from rest: no conversion loads the next. `high` is
# REF's high time after RRD (s); the codes are read at REF's fall.
set full "v(ref) v(rrd) v(xdut.rrdb) v(xdut.hold) v(xdut.slow)"
foreach o {qm5 qm4 qm3 qm2 qm1} { append full " v($o)" }
foreach j {1 2 3 4 5} { append full " v(xdut.xlaunch.e$j)" }
foreach p [concat $tdcchar::taps $tdcchar::bufs $tdcchar::vern] { append full " v($p)" }
foreach g {g3 g2 g1 g0} { append full " v(xdut.$g)" }
set nconv 0
set all {}; set unresolved {}
proc job_read {ch d} {
    append ::jout($d) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        if {[catch {close $ch} msg]} { lappend ::jfail "$d: [string trim $::jout($d)] $msg" }
        set ::job_done $d
    }
}
# run the decks of `dirs` on up to LIVE ngspice processes, one thread each
proc run_all {dirs} {
    set queue $dirs; set live 0; set ::jfail {}
    while {[llength $queue] || $live} {
        while {$live < $::LIVE && [llength $queue]} {
            set d [lindex $queue 0]; set queue [lrange $queue 1 end]
            set ::jout($d) ""
            set ch [open "|[list [info nameofexecutable] [file join $::here tdc.tcl] job $d] 2>@1" r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list job_read $ch $d]
            incr live
        }
        vwait ::job_done
        incr live -1
    }
    foreach d $dirs { spice::add_cpu [file join $d conv.cpu] }
    if {[llength $::jfail]} { error "tdc: [join $::jfail "\n"]" }
}
# conversions `specs` ({t_in_ps kind key high_s}); returns their result dicts (tdcchar::parse)
# and keeps them in ::all; a code not at a logic level at the sample is kept in ::unresolved
proc convert {specs} {
    set dirs {}
    foreach s $specs {
        lassign $s x kind key high
        set d [file join $::dir [format c%03d [incr ::nconv]]]
        file mkdir $d
        set ds [expr {max(0.0, $x*1e-12 - $::skew)}]
        set tstop [expr {$::t0 + $ds + $high + 40e-12}]
        set fh [open [file join $d conv.sp] w]
        puts -nonewline $fh [tdcchar::deck "tdc conversion $::nconv, $::corner" [list [list $::t0 $ds $high]] $tstop $::full]
        close $fh
        lappend dirs $d
    }
    run_all $dirs
    set out {}; set late {}
    foreach s $specs d $dirs {
        lassign $s x kind key high
        if {[catch {tdcchar::parse $d [list [list $x $kind $key]] [list $::t0]} rr]} {
            if {![string match "*not a logic level*" $rr]} { error $rr }
            # an arbiter still resolving at the bench's early sample: the conversion again with
            # REF high until the logic's own sample, 2 ns after REF's rise
            set hp [expr {$::TFALL*1e-12 - max(0.0, $x*1e-12 - $::skew)}]
            if {$high < $hp - 1e-12} {
                puts "# unresolved [format %.0f [expr {$high*1e12}]] ps after RRD at [format %.3f $x] ps ($kind $key): run again to REF's fall"
                lappend late [list $x $kind $key $hp]
                continue
            }
            puts "# unresolved at the sample: [format %.3f $x] ps ($kind $key): $rr"
            lappend ::unresolved [list $x $kind $key]
            continue
        }
        set r [lindex $rr 0]
        dict set r dir $d; dict set r high $high
        lappend ::all $r; lappend out $r
    }
    if {[llength $late]} { lappend out {*}[convert $late] }
    return $out
}

# the codes are read 450 ps x the corner's scale after RRD (tdcchar's 360 ps left a Vernier
# arbiter writing a decision against its power-up state half-way at tt, x = 0.5 ps)
set hold [expr {[dict get $cfg hold]*450.0/360.0}]

# Pre-run: the longest input, with REF high the whole 2 ns and low 2 ns as at word 8. From it: t_s
# from the line through the ring's toggles 12 on, the stage spread and the first rotation's
# constant (tdcchar::ring), delta from the Vernier's stage nodes (tdcchar::vstep), K_cf = t_s/delta,
# the strobe delay, the sources' skew and the power over the REF period. Before its strobe every
# deck runs the same, so its tap and counter edges place all other conversions.
set skew 0.0
set dA [file join $dir pre]
file mkdir $dA
set dsA [expr {$XE*1e-12}]
set fh [open [file join $dA conv.sp] w]
puts -nonewline $fh [tdcchar::deck "tdc pre-run and longest conversion, $corner" [list [list $t0 $dsA [expr {$TFALL*1e-12 - $dsA}]]] [expr {$t0 + 4.06e-9}] "$full i(vdt)"]
close $fh
run_all [list $dA]
set d [spice::read_wrdata [file join $dA full.dat]]
tdcchar::forget
lassign [tdcchar::frame $d $half $t0 "tdc: pre-run"] tin_ref tin_rrd tref_fall t_strobe
set tg {}
foreach p $tdcchar::taps { lappend tg {*}[tdcchar::edges $d v($p) $half both $tin_ref $tref_fall] }
set ring [tdcchar::ring [lsort -real [lmap x $tg {expr {$x - $tin_ref}}]]]
set vs {}; set vf {}
foreach i {1 2 3 4 5 6 7 8} {
    lappend vs [lindex [tdcchar::edges $d v(xdut.xvern.s$i) $half rise $tin_rrd] 0]
    lappend vf [lindex [tdcchar::edges $d v(xdut.xvern.f$i) $half rise $tin_rrd] 0]
}
if {"" in $vs || "" in $vf} { error "tdc: pre-run: a Vernier stage has no edge" }
set delta_pre [tdcchar::vstep $vs $vf]
set ts [dict get $ring t_s_ps]; set spread [dict get $ring spread_pct]; set first_ps [dict get $ring first_ps]
set kline [expr {$ts/$delta_pre}]
set off_first [expr {-$first_ps/$delta_pre}]
set dstrobe_ps [expr {($t_strobe - $tin_rrd)*1e12}]
set skew [expr {($tin_rrd - $tin_ref) - $dsA}]
# power over one REF period (4 ns from REF's rise), TDC supply only
set tt_ [dict get $d time]; set ii [dict get $d i(vdt)]
set tB [expr {$tin_ref + 4e-9}]
if {[lindex $tt_ end] < $tB} { error "tdc: pre-run: the run ended before a whole REF period" }
set ia 0.0
for {set i 1} {$i < [llength $tt_]} {incr i} {
    set ta [lindex $tt_ $i-1]; set tb [lindex $tt_ $i]
    if {$tb <= $tin_ref || $ta >= $tB} continue
    set ia [expr {$ia + 0.5*([lindex $ii $i-1] + [lindex $ii $i])*(min($tb,$tB) - max($ta,$tin_ref))}]
}
set power_mw [expr {-$ia/4e-9*[dict get $cfg vdd]*1e3}]
puts [format "# %s pre-run: t_s %.2f ps (spread %.1f%%), delta %.3f ps, K_cf %.4f, first rotation %.2f ps, strobe %.1f ps, power %.4f mW" \
    $corner $ts $spread $delta_pre $kline $first_ps $dstrobe_ps $power_mw]
# its conversion, read at REF's fall (the run goes on to the period's end)
set rA [lindex [tdcchar::parse $dA [list [list $XE long 0]] [list $t0]] 0]
set cd [spice::read_wrdata [file join $dA codes.dat]]
set ct [dict get $cd time]
set k1 [expr {int(round(($tref_fall - [lindex $ct 0])/(([lindex $ct end] - [lindex $ct 0])/([llength $ct] - 1))))}]
set bits {}; set last $tin_rrd; set unreadA 0
foreach o $tdcchar::outs {
    set v [lindex [dict get $cd v($o)] $k1]
    if {abs($v - $half) < 0.2*[dict get $cfg vdd]} { set unreadA 1 }
    lappend bits [expr {$v > $half ? 1 : 0}]
    foreach x [spice::crossings [lrange $ct 0 $k1] [lrange [dict get $cd v($o)] 0 $k1] $half both] { if {$x > $last} { set last $x } }
}
dict set rA bits $bits
dict set rA dec [tdcmeas::decode [lrange $bits 0 3] [lrange $bits 4 8] [lrange $bits 9 16]]
dict set rA done [expr {$last - $tin_ref}]
dict set rA dir $dA; dict set rA high [expr {$TFALL*1e-12 - $dsA}]
if {$unreadA} {
    puts "# unresolved at REF's fall: the longest conversion"
    lappend unresolved [list [dict get $rA tin] long 0]
} else {
    lappend all $rA
}
set strobe [dict get $rA strobe]
set tr [lindex [tdcchar::edges $d v(ref) $half rise $t0] 0]
set tsA [expr {$tr + ([dict get $rA tin] + $strobe)*1e-12}]
# coarse boundaries {tau_ps tap dir}: a buffered tap crossing, at REF + tau, up to 30 ps past the
# strobe (the arbiters take a crossing up to 17 ps late: the last step's upper boundary)
set bnd {}
foreach p $tdcchar::bufs k {1 2 3 4 5} {
    foreach dr {rise fall} {
        foreach x [tdcchar::edges $d v($p) $half $dr $tr [expr {$tsA + 30e-12}]] {
            set tau [expr {($x - $tr)*1e12}]
            if {$tau - $strobe > 2.0} { lappend bnd [list $tau $k $dr] }
        }
    }
}
set bnd [lsort -real -index 0 $bnd]
# counter points {gamma_ps n dir}: the Gray bit that changes on count n crosses at REF + gamma
set gx {}
foreach g {g3 g2 g1 g0} {
    foreach dr {rise fall} { foreach x [tdcchar::edges $d v(xdut.$g) $half $dr $tr $tsA] { lappend gx [list [expr {($x - $tr)*1e12}] $g $dr] } }
}
set cnt {}; set n 0; set gv [dict create g3 0 g2 0 g1 0 g0 0]
foreach e [lsort -real -index 0 $gx] {
    lassign $e gam g dr
    dict set gv $g [expr {$dr eq "rise"}]
    incr n
    if {[tdcmeas::gray2bin [dict values $gv]] != $n} { error "tdc: the counter's Gray code after edge $n reads [dict values $gv]" }
    lappend cnt [list $gam $n $dr]
}
puts [format "# %s: %d coarse boundaries and %d counter edges below %.1f ps" $corner [llength $bnd] [llength $cnt] $XE]

# decisions in the input frame: for every conversion and every edge of the pre-run within 30 ps
# of it, the edge lead = input less the edge's x0 (the input at which the unloaded edge meets the
# strobe) and whether the coarse arbiter took the tap as toggled, or the capture took count n.
# (A conversion's own tap crossing, measured after its strobe, is moved by the arbiter's kickback,
# about 0.3 ps and of opposite sign for a rising and a falling tap at tt.)
proc bnd_pairs {dr} {
    set pairs {}
    foreach r $::all {
        set x [dict get $r tin]
        foreach b $::bnd {
            lassign $b tau k bdr
            set l [expr {$x - ($tau - $::strobe)}]
            if {$bdr ne $dr || abs($l) > 30.0} continue
            set q [lindex [dict get $r bits] [expr {9 - $k}]]
            lappend pairs [list $l [expr {$dr eq "rise" ? $q == 1 : $q == 0}]]
        }
    }
    return $pairs
}
proc cnt_pairs {dr} {
    set pairs {}
    foreach r $::all {
        set x [dict get $r tin]
        set raw [tdcmeas::gray2bin [lrange [dict get $r bits] 0 3]]
        foreach c $::cnt {
            lassign $c gam n cdr
            set l [expr {$x - ($gam - $::strobe)}]
            if {$cdr ne $dr || abs($l) > 30.0} continue
            lappend pairs [list $l [expr {$raw >= $n}]]
        }
    }
    return $pairs
}
# balance of a class from its pairs within 0.45 t_s of the prior lead (a far pair tells nothing
# of the balance, and alone it would start a one-sided search from far away)
proc pairs_of {class} {
    lassign [split $class -] kind dr
    set c [expr {($dr eq "rise" ? -0.385 : -0.73)*$::ts}]
    lmap q [expr {$kind eq "bnd" ? [bnd_pairs $dr] : [cnt_pairs $dr]}] {expr {abs([lindex $q 0] - $c) < 0.45*$::ts ? $q : [continue]}}
}
proc bal_of {class} {
    set p [pairs_of $class]
    if {![llength $p]} { return "" }
    return [tdcmeas::balance $p]
}
# where to place: a coarse arbiter's balance lead came at -0.38 t_s (tt) and -0.39 t_s (ff) for a
# rising tap, -0.71 and -0.75 t_s for a falling one; a counter edge's capture arbiter is the same
# cell, its balance 0 to 1.2 ps from theirs. The search starts at those leads (+-0.4 ps), so that
# a first conversion already lands near its boundary, and while one-sided steps 0.6 ps, doubling.
proc place_leads {class n} {
    set b [bal_of $class]
    lassign [split $class -] kind dr
    set c [expr {($dr eq "rise" ? -0.385 : -0.73)*$::ts}]
    if {$kind eq "cnt"} {
        set cb [bal_of bnd-$dr]
        if {$cb ne "" && [dict get $cb mid] ne ""} { set c [dict get $cb mid] }
    }
    # one-sided: 0.6 ps past the bound, doubling with each conversion already on that side
    set step 0.6
    if {$b ne "" && ([dict get $b lo] eq "" || [dict get $b hi] eq "")} {
        set np [llength [pairs_of $class]]
        set step [expr {min(6.0, 0.6*2**min($np - 1, 4))}]
    }
    return [tdcmeas::next_leads $b $n [expr {$c - 0.4}] [expr {$c + 0.4}] 0.8 0.25 $step]
}
# targets {x0_ps class key}: the input at which the edge meets the strobe; the conversion goes
# at x0 plus the arbiter's balance lead
set targets {}
set k 0; set nl 0
foreach b $bnd {
    lassign $b tau tap dr
    set x0 [expr {$tau - $strobe}]
    if {$x0 > $XE || ($x0 > $SPAN*1e12 + 1.0 && (!$stride || [incr nl] % $stride))} { incr k; continue }
    lappend targets [list $x0 bnd-$dr $k]
    incr k
}
foreach c $cnt {
    lassign $c gam n dr
    set x0 [expr {$gam - $strobe}]
    if {$x0 > $SPAN*1e12 + 1.0 && !$lcnt} continue
    lappend targets [list $x0 cnt-$dr $n]
}
set targets [lsort -real -index 0 $targets]
# placement in batches of WORKERS, in order of input: each batch from the balances so far
proc place {tl} {
    set by [dict create]
    foreach t $tl { dict lappend by [lindex $t 1] $t }
    set specs {}
    dict for {class ts} $by {
        foreach t $ts l [place_leads $class [llength $ts]] {
            lassign $t x0 cl key
            lappend specs [list [expr {max(0.5, $x0 + $l)}] [lindex [split $cl -] 0] $key $::hold]
        }
    }
    return $specs
}
convert [list [list 0.5 start -1 $hold]]
for {set i 0} {$i < [llength $targets]} {incr i $WORKERS} {
    convert [place [lrange $targets $i [expr {$i + $WORKERS - 1}]]]
}
# lead of each target's edge in the conversion nearest to its balance lead `mid`
proc near_lead {t mid} {
    lassign $t x0 class key
    set best ""
    foreach r $::all {
        set l [expr {[dict get $r tin] - $x0}]
        if {$best eq "" || abs($l - $mid) < abs($best - $mid)} { set best $l }
    }
    return $best
}
# second pass: targets whose nearest conversion is more than 1 ps from its balance
set again {}
foreach t $targets {
    set b [bal_of [lindex $t 1]]
    if {$b eq "" || [dict get $b mid] eq "" || abs([near_lead $t [dict get $b mid]] - [dict get $b mid]) + abs([dict get $b half]) > 1.0} { lappend again $t }
}
for {set i 0} {$i < [llength $again]} {incr i $WORKERS} {
    convert [place [lrange $again $i [expr {$i + $WORKERS - 1}]]]
}
set bals [dict create]
foreach class {bnd-rise bnd-fall cnt-rise cnt-fall} { dict set bals $class [bal_of $class] }
# placement figures: worst over the targets of each kind
foreach kind {bnd cnt} {
    set pm($kind) 0.0
    foreach t $targets {
        if {![string match $kind-* [lindex $t 1]]} continue
        set b [dict get $bals [lindex $t 1]]
        if {$b eq "" || [dict get $b mid] eq ""} { set pm($kind) 99.0; continue }
        set pm($kind) [expr {max($pm($kind), [tdcmeas::place_max [list [near_lead $t [dict get $b mid]]] $b])}]
    }
}
# located boundaries: each predicted crossing at its direction's balance
set blist {}
foreach b $bnd {
    lassign $b tau tap dr
    set bb [dict get $bals bnd-$dr]
    lappend blist [expr {$tau - $strobe + ($bb ne "" && [dict get $bb mid] ne "" ? [dict get $bb mid] : 0.0)}]
}
# a coarse step of the 550 ps sweep that no conversion decoded (its boundary's conversion read
# the step below) gets one at its middle: step C lies between the located boundaries C - 1 and C
set have [dict create]
foreach r $all { dict set have [dict get [dict get $r dec] C] 1 }
set fill {}
set bl [concat 0.0 [lsort -real $blist]]
for {set C 0} {$C + 1 < [llength $bl]} {incr C} {
    set a [lindex $bl $C]; set b [lindex $bl $C+1]
    if {$a > $SPAN*1e12} break
    if {![dict exists $have $C]} { lappend fill [list [expr {0.5*($a + $b)}] fill $C $hold] }
}
if {[llength $fill]} { convert $fill }

# Vernier arbiters' balance point: qr_(j-1) = 1 when the edge lead at stage j exceeds it
set bv [tdcchar::vbalance $all]
set av [dict get $bv mid]
# fine-code transitions of each conversion's coarse step, from its Vernier leads, each stage's
# through the first stage's lead at which that stage meets the balance (tdcmeas::fine_locate)
lassign [tdcmeas::fine_locate [lmap r $all {list [dict get $r tin] [dict get $r dec] [dict get $r leadv]}] $av $blist] eqs locmax
set rowt {}
foreach e $eqs {
    lassign $e x j dec
    lappend rowt [list $x [expr {[dict get $dec C]*$kline + $j - 0.5 - ([dict get $dec P] == 0 ? $off_first : 0.0)}]]
}
set cal [tdcmeas::calibrate_eqs $eqs]
set calt {}
foreach e $eqs {
    lassign $e x j dec
    set k "[dict get $dec c],[dict get $dec par]"
    lappend calt [list $x [expr {[dict get $dec C]*[dict get $cal kcf] + $j - 0.5 - [dict get $cal off $k] - ([dict get $dec P] == 0 ? [dict get $cal first] : 0.0)}]]
}
set calf [tdcmeas::line_figures $calt]
# every conversion against its input: the calibrated code within 1.5 LSB of the line (a stage
# launched against the wrong coarse code is K_cf - 1, about 3.6 LSB, off), and each fine bit
# with its own stage's lead (a lead within the balance's bracket, or 0.5 ps, reads either way)
set vtol [expr {max(0.5, abs([dict get $bv half]))}]
set berr 0; set nwrong [llength $unresolved]; set nflip 0; set rows {}; set fs {}
set bad1 [lsort -real [lmap u $unresolved {lindex $u 0}]]
set bad1 [lindex $bad1 0]
set done 0.0; set tarb 0.0; set hold_ps ""; set selm ""; set dones {}
set sorted [lsort -real -command {apply {{a b} {expr {[dict get $a tin] < [dict get $b tin] ? -1 : 1}}}} $all]
foreach r $sorted {
    set dec [dict get $r dec]; set x [dict get $r tin]
    set D [tdcmeas::fine $dec $cal]
    set e [expr {$D - ([dict get $calf a] + [dict get $calf b]*$x)}]
    set f [dict get $dec f]
    lappend fs $f
    set lv [dict get $r leadv]
    set nd [tdcmeas::fine_disagree [lrange [dict get $r bits] 9 16] $lv $av $vtol]
    set bad [expr {abs($e) > 1.5}]
    if {$bad && ($bad1 eq "" || $x < $bad1)} { set bad1 $x }
    if {$bad && $x <= $SPAN*1e12} { incr berr }
    if {$bad || $nd} {
        incr nwrong
        puts [format "# wrong code at %.3f ps: C %d f %d, %.2f LSB off the line, %d fine bits against their leads" $x [dict get $dec C] $f $e $nd]
    }
    if {$nd} { incr nflip }
    lappend rows [format "%8.3f %-5s C %3d P %2d c %d f %d D %8.2f err %5.2f arb %6.1f lead1 %6.2f lead8 %6.2f flips %d" $x [dict get $r kind] [dict get $dec C] [dict get $dec P] [dict get $dec c] $f $D $e [dict get $r tarb] [lindex $lv 0] [lindex $lv 7] $nd]
    # window margins (R6): the advance (first stage's lead less the balance) above -delta, where
    # f = 0 would be ambiguous, and below 8 delta (f = 8), least over all conversions
    set wl [expr {[lindex $lv 0] - $av + $delta_pre}]; set wh [expr {$av - [lindex $lv 7] + $delta_pre}]
    if {![info exists wlo] || $wl < $wlo} { set wlo $wl }
    if {![info exists whi] || $wh < $whi} { set whi $wh }
    if {$x <= $SPAN*1e12 + 1.0} { set done [expr {max($done, [dict get $r done])}] }
    lappend dones [expr {[dict get $r done]*1e12}]
    set tarb [expr {max($tarb, [dict get $r tarb])}]
    if {$hold_ps eq "" || [dict get $r hold] > $hold_ps} { set hold_ps [dict get $r hold] }
    if {$selm eq "" || [dict get $r selm] < $selm} { set selm [dict get $r selm] }
}
# range: up to the first wrong or unread conversion or the first fall of the row's transfer by
# more than a step, within `end`; f = 0 and f = 8 are codes, the window being [-delta, 8 delta)
proc range_to {end} {
    set rng $end
    if {$::bad1 ne "" && $::bad1 < $rng} { set rng $::bad1 }
    set hi ""
    foreach p [lsort -real -index 0 $::rowt] {
        lassign $p x y
        if {$x > $rng} break
        if {$hi ne "" && $y < $hi - 1.0 - 1e-9} { set rng $x; break }
        if {$hi eq "" || $y > $hi} { set hi $y }
    }
    return $rng
}
proc upto {pts rng} { lmap p $pts {expr {[lindex $p 0] <= $rng ? $p : [continue]}} }
set rng [range_to [expr {$SPAN*1e12 + 1.0}]]
set row [tdcmeas::line_figures [upto $rowt $rng]]
set calr [tdcmeas::line_figures [upto $calt $rng]]
set rngl [range_to [expr {$XE + 1.0}]]
set rowl [tdcmeas::line_figures [upto $rowt $rngl]]
set calrl [tdcmeas::line_figures [upto $calt $rngl]]

set fh [open [file join $dir decoded_$corner.txt] w]; puts $fh [join $rows \n]; close $fh
set fh [open [file join $dir conversions_$corner.txt] w]
puts $fh "# bench tdc, $corner, schematic: t_ps m3..m0 qm5..qm1 qr7..qr0"
foreach r $sorted { puts $fh [format "%.3f %s" [dict get $r tin] [join [dict get $r bits]]] }
close $fh
if {[llength [tdcmeas::read_conversions [file join $dir conversions_$corner.txt]]] != [llength $all]} {
    error "tdc: the conversions file does not read back"
}
# calibration table for the logic's presets
set ctf [open [file join [spice::env dir] tdc_cal_$corner.txt] w]
puts $ctf "# TDC calibration at $corner (bench tdc, transistor schematic): D = C*kcf + f - off(c,parity) - (P==0 ? first : 0)"
puts $ctf [format "kcf = %.4f" [dict get $cal kcf]]
puts $ctf [format "delta_ps = %.4f" [dict get $cal delta_ps]]
puts $ctf [format "first = %.4f" [dict get $cal first]]
dict for {k v} [dict get $cal off] {
    lassign [split $k ,] cc pp
    puts $ctf [format "off_c%d_p%d = %.4f" $cc $pp $v]
}
close $ctf
set ncb [llength [lsearch -all -index 1 $targets bnd-*]]
puts [format "# %s: %d conversions (%d unread), %d boundaries (%d placed), %d counter edges, %d fine-code transitions; Vernier balance %.3f ps (+-%.3f, %d on the wrong side)" \
    $corner [expr {[llength $all] + [llength $unresolved]}] [llength $unresolved] [llength $bnd] $ncb [llength $cnt] [llength $eqs] $av [dict get $bv half] [dict get $bv nviol]]
dict for {class b} $bals {
    if {$b eq "" || [dict get $b mid] eq ""} { puts "# $class balance: not bracketed"; continue }
    puts [format "# %s balance: lead %.2f ps (+-%.2f, %d on the wrong side)" $class [dict get $b mid] [dict get $b half] [dict get $b nviol]]
}
spice::figure fine_step_ps [format %.3f [dict get $row fine_step_ps]]
spice::figure range_ps [format %.1f $rng]
spice::figure inl_lsb [format %.3f [dict get $row inl_lsb]]
spice::figure inl_cal_lsb [format %.3f [dict get $calr inl_lsb]]
spice::figure fine_step_cal_ps [format %.3f [dict get $calr fine_step_ps]]
spice::figure range_long_ps [format %.1f $rngl]
spice::figure range_long_target_ps [format %.1f $XT]
spice::figure inl_long_lsb [format %.3f [dict get $rowl inl_lsb]]
spice::figure inl_long_cal_lsb [format %.3f [dict get $calrl inl_lsb]]
spice::figure fine_step_long_ps [format %.3f [dict get $rowl fine_step_ps]]
spice::figure long_stride $stride
spice::figure long_conversions [llength [lmap r $all {expr {[dict get $r tin] > $SPAN*1e12 + 1.0 ? 1 : [continue]}}]]
spice::figure t_s_ps [format %.2f $ts]
spice::figure stage_spread_pct [format %.2f $spread]
spice::figure delta_pre_ps [format %.3f $delta_pre]
spice::figure kcf [format %.4f $kline]
spice::figure kcf_cal [format %.4f [dict get $cal kcf]]
spice::figure first_lsb [format %.3f $off_first]
spice::figure done_ns [format %.3f [expr {$done*1e9}]]
spice::figure done_long_ns [format %.3f [expr {[tcl::mathfunc::max {*}$dones]*1e-3}]]
spice::figure finish_margin_ps [format %.1f [tdcmeas::finish_margin $dones $TFALL $SETUP]]
spice::figure boundary_errors $berr
spice::figure wrong_codes $nwrong
spice::figure fine_flips $nflip
spice::figure unresolved [llength $unresolved]
spice::figure boundaries [llength $bnd]
spice::figure boundary_place_ps [format %.3f $pm(bnd)]
spice::figure counter_place_ps [format %.3f $pm(cnt)]
spice::figure fine_min [tcl::mathfunc::min {*}$fs]
spice::figure fine_max [tcl::mathfunc::max {*}$fs]
spice::figure fine_loc_lsb [format %.3f [expr {max(abs([dict get $bv half]), $locmax/2.0) / [dict get $cal delta_ps]}]]
spice::figure window_low_ps [format %.2f $wlo]
spice::figure window_high_ps [format %.2f $whi]
spice::figure t_arb_ps [format %.2f $tarb]
spice::figure hold_ps [format %.2f $hold_ps]
spice::figure select_margin_ps [format %.2f $selm]
spice::figure conversions [expr {[llength $all] + [llength $unresolved]}]
spice::figure power_mw [format %.4f $power_mw]
spice::report_cpu
