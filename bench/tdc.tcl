# tdc.tcl -- transfer bench of the phase-scaled Vernier TDC at one corner (method: docs/tdc.md,
# "Bench tdc"; decks and node-time readings: tcl/tdcchar.tcl; decode and lines: tcl/tdcmeas.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl tdcchar.tcl]

set cfg [tdcchar::setup]
set corner [dict get $cfg corner]
set dir [file join [spice::env dir] tdc]
file mkdir $dir
set SPAN 550e-12

set pre [tdcchar::pre [file join $dir pre] $SPAN]
foreach k {t_s_ps spread_pct delta_ps kcf off_first first_ps dstrobe_ps skew bnd power_mw} { set $k [dict get $pre $k] }
set ts $t_s_ps; set kline $kcf; set delta_pre $delta_ps; set spread $spread_pct
puts [format "# %s pre-run: t_s %.2f ps (spread %.1f%%), delta %.3f ps, K_cf %.4f, first rotation %.2f ps, %d boundaries, strobe %.1f ps, power %.4f mW" \
    $corner $ts $spread $delta_pre $kline $first_ps [llength $bnd] $dstrobe_ps $power_mw]
proc round {name ins} { return [tdcchar::round [file join $::dir $name] $ins $::skew] }

# boundary k's decision in a conversion: did its tap's arbiter count the tap as toggled?
proc toggled {r k} {
    lassign [lindex $::bnd $k] tb tap dr
    set q [lindex [dict get $r bits] [expr {9 - $tap}]]
    return [expr {$dr eq "rise" ? $q == 1 : $q == 0}]
}
proc lead_of {r k} {
    set tap [lindex $::bnd $k 1]
    set l [dict get [dict get $r leadc] $tap]
    if {$l eq ""} { error "tdc: no crossing of tap $tap near the strobe at [format %.2f [dict get $r tin]] ps" }
    return [lindex $l 0]
}

set nb [llength $bnd]
set all {}
# balance of the coarse arbiters of one crossing direction from the boundary conversions so far,
# and the pre-run's prediction error (the edge lead met at an input placed on the prediction)
proc coarse_balance {dr} {
    set pairs {}; set es {}
    foreach r $::all {
        if {[dict get $r kind] ne "bnd"} continue
        set k [dict get $r key]
        if {[lindex $::bnd $k 2] ne $dr} continue
        lappend pairs [list [lead_of $r $k] [toggled $r $k]]
        lappend es [expr {[lead_of $r $k] - ([dict get $r tin] - [lindex $::bnd $k 0])}]
    }
    set b [tdcmeas::balance $pairs]
    if {[dict get $b mid] eq ""} {
        # one-sided: 2 ps past the bound
        dict set b mid [expr {[dict get $b lo] eq "" ? [dict get $b hi] - 2.0 : [dict get $b lo] + 2.0}]
    }
    dict set b err [expr {[tcl::mathop::+ {*}$es] / [llength $es]}]
    return $b
}
# round 1: five probes a direction, -18 to +2 ps about the prediction (the coarse arbiters decide
# 10 to 15 ps after the strobe), the start, and past the span
set ins [list [list 0.5 start -1] [list [expr {$SPAN*1e12 + 1.0}] end -1]]
foreach dr {rise fall} {
    set ks [lmap k [lsearch -all -index 2 $bnd $dr] {expr {$k}}]
    set n [llength $ks]
    if {$n < 5} { error "tdc: only $n $dr boundaries in the span" }
    foreach o {-18.0 -13.0 -8.0 -3.0 2.0} i {0 1 2 3 4} {
        set k [lindex $ks [expr {int(($i + 0.5) * $n / 5)}]]
        lappend ins [list [expr {[lindex $bnd $k 0] + $o}] bnd $k]
    }
}
lappend all {*}[round round1 $ins]
# round 2: one conversion a boundary 0.6 ps to alternate sides of the balance; rounds 3 and 4 the
# other side of a boundary still open, from its own nearest conversion. TDC_ROUNDS (default 3)
# caps the rounds by count.
set ins {}
foreach dr {rise fall} { set cb($dr) [coarse_balance $dr] }
for {set k 0} {$k < $nb} {incr k} {
    set b $cb([lindex $bnd $k 2])
    set sd [expr {$k % 2 ? 0.6 : -0.6}]
    lappend ins [list [expr {[lindex $bnd $k 0] + [dict get $b mid] + $sd - [dict get $b err]}] bnd $k]
}
set nrounds [expr {[info exists ::env(TDC_ROUNDS)] ? $::env(TDC_ROUNDS) : 3}]
if {$nrounds >= 2} { lappend all {*}[round round2 $ins] }
for {set rnd 3} {$rnd <= $nrounds} {incr rnd} {
    foreach dr {rise fall} { set cb($dr) [coarse_balance $dr] }
    set ins {}
    for {set k 0} {$k < $nb} {incr k} {
        set seen {}; set near ""
        foreach r $all {
            if {[dict get $r kind] ne "bnd" || [dict get $r key] != $k} continue
            dict set seen [toggled $r $k] 1
            if {$near eq "" || abs([lead_of $r $k]) < abs([lead_of $near $k])} { set near $r }
        }
        if {[dict size $seen] == 2} continue
        set want [expr {[dict exists $seen 1] ? 0 : 1}]
        # the previous conversion's code loads the taps (the arbiters hold it until they resolve),
        # so a conversion's lead is known to a few ps only before it is run: step well past
        set lead_t [expr {[dict get $cb([lindex $bnd $k 2]) mid] + ($want ? 1 : -1) * ($rnd == 3 ? 2.0 : 5.0)}]
        lappend ins [list [expr {[dict get $near tin] + $lead_t - [lead_of $near $k]}] bnd $k]
    }
    if {![llength $ins]} break
    lappend all {*}[round round$rnd $ins]
}

# Vernier arbiters' balance point: qr_(j-1) = 1 when the edge lead at stage j exceeds it
set bv [tdcchar::vbalance $all]
set av [dict get $bv mid]
# located boundaries: between the closest inputs of any conversion decided either way (the code
# above boundary k is the one its own conversions read when they counted its tap)
set blist {}; set bracket 0.0; set nopen 0
for {set k 0} {$k < $nb} {incr k} {
    set Cr ""
    foreach r $all {
        if {[dict get $r kind] eq "bnd" && [dict get $r key] == $k && [toggled $r $k]} { set Cr [dict get [dict get $r dec] C]; break }
    }
    set lo ""; set hi ""
    if {$Cr ne ""} {
        foreach r $all {
            set x [dict get $r tin]
            if {[dict get [dict get $r dec] C] >= $Cr} { if {$hi eq "" || $x < $hi} { set hi $x } } else { if {$lo eq "" || $x > $lo} { set lo $x } }
        }
    }
    if {$lo eq "" || $hi eq "" || $hi < $lo} { incr nopen; lappend blist [lindex $bnd $k 0]; continue }
    lappend blist [expr {0.5*($lo + $hi)}]
    set bracket [expr {max($bracket, $hi - $lo)}]
}
# fine-code transitions of each conversion's coarse step, from its Vernier leads
lassign [tdcchar::transitions $all $av $blist] eqs locmax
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
# launched against the wrong coarse code is K_cf - 1, about 3.6 LSB, off)
set berr 0; set rows {}; set fs {}; set bad1 ""
set done 0.0; set tarb 0.0; set hold ""; set selm ""
foreach r [lsort -real -command {apply {{a b} {expr {[dict get $a tin] < [dict get $b tin] ? -1 : 1}}}} $all] {
    set dec [dict get $r dec]; set x [dict get $r tin]
    set D [tdcmeas::fine $dec $cal]
    set e [expr {$D - ([dict get $calf a] + [dict get $calf b]*$x)}]
    set f [dict get $dec f]
    lappend fs $f
    set bad [expr {abs($e) > 1.5}]
    if {$bad && $bad1 eq ""} { set bad1 $x }
    if {$bad && $x <= $SPAN*1e12} { incr berr; puts [format "# wrong code at %.3f ps: C %d f %d, %.2f LSB off the line" $x [dict get $dec C] $f $e] }
    set lv [dict get $r leadv]
    lappend rows [format "%8.3f %-5s C %3d P %2d c %d f %d D %8.2f err %5.2f arb %6.1f lead1 %6.2f lead8 %6.2f" $x [dict get $r kind] [dict get $dec C] [dict get $dec P] [dict get $dec c] $f $D $e [dict get $r tarb] [lindex $lv 0] [lindex $lv 7]]
    # window margins (R6): the advance (first stage's lead less the balance) above -delta, where
    # f = 0 would be ambiguous, and below 8 delta (f = 8), least over all conversions
    set wl [expr {[lindex $lv 0] - $av + $delta_pre}]; set wh [expr {$av - [lindex $lv 7] + $delta_pre}]
    if {![info exists wlo] || $wl < $wlo} { set wlo $wl }
    if {![info exists whi] || $wh < $whi} { set whi $wh }
    set done [expr {max($done, [dict get $r done])}]
    set tarb [expr {max($tarb, [dict get $r tarb])}]
    if {$hold eq "" || [dict get $r hold] > $hold} { set hold [dict get $r hold] }
    if {$selm eq "" || [dict get $r selm] < $selm} { set selm [dict get $r selm] }
}
# range: up to the first wrong conversion or the first fall of the row's transfer by more than a
# step; f = 0 and f = 8 are codes, the window being [-delta, 8 delta) (R6)
set rng [expr {$SPAN*1e12 + 1.0}]
if {$bad1 ne ""} { set rng $bad1 }
set rowt [lsort -real -index 0 $rowt]
set hi ""
foreach p $rowt {
    lassign $p x y
    if {$x > $rng} break
    if {$hi ne "" && $y < $hi - 1.0 - 1e-9} { set rng $x; break }
    if {$hi eq "" || $y > $hi} { set hi $y }
}
set row [tdcmeas::line_figures [lmap p $rowt {expr {[lindex $p 0] <= $rng ? $p : [continue]}}]]
set calr [tdcmeas::line_figures [lmap p $calt {expr {[lindex $p 0] <= $rng ? $p : [continue]}}]]
set fh [open [file join $dir decoded_$corner.txt] w]; puts $fh [join $rows \n]; close $fh
set fh [open [file join $dir conversions_$corner.txt] w]
puts $fh "# bench tdc, $corner, schematic: t_ps m3..m0 qm5..qm1 qr7..qr0"
foreach r [lsort -real -command {apply {{a b} {expr {[dict get $a tin] < [dict get $b tin] ? -1 : 1}}}} $all] {
    puts $fh [format "%.3f %s" [dict get $r tin] [join [dict get $r bits]]]
}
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
puts [format "# %s: %d conversions, %d boundaries (%d open), %d fine-code transitions; Vernier balance %.3f ps (+-%.3f, %d on the wrong side)" \
    $corner [llength $all] $nb $nopen [llength $eqs] $av [dict get $bv half] [dict get $bv nviol]]
spice::figure fine_step_ps [format %.3f [dict get $row fine_step_ps]]
spice::figure range_ps [format %.1f $rng]
spice::figure inl_lsb [format %.3f [dict get $row inl_lsb]]
spice::figure inl_cal_lsb [format %.3f [dict get $calr inl_lsb]]
spice::figure fine_step_cal_ps [format %.3f [dict get $calr fine_step_ps]]
spice::figure t_s_ps [format %.2f $ts]
spice::figure stage_spread_pct [format %.2f $spread]
spice::figure delta_pre_ps [format %.3f $delta_pre]
spice::figure kcf [format %.4f $kline]
spice::figure kcf_cal [format %.4f [dict get $cal kcf]]
spice::figure first_lsb [format %.3f $off_first]
spice::figure done_ns [format %.3f [expr {$done*1e9}]]
spice::figure boundary_errors $berr
spice::figure boundaries $nb
spice::figure boundaries_open $nopen
spice::figure bracket_max_ps [format %.3f $bracket]
spice::figure fine_min [tcl::mathfunc::min {*}$fs]
spice::figure fine_max [tcl::mathfunc::max {*}$fs]
spice::figure fine_loc_lsb [format %.3f [expr {max([dict get $bv half], $locmax/2.0) / [dict get $cal delta_ps]}]]
spice::figure window_low_ps [format %.2f $wlo]
spice::figure window_high_ps [format %.2f $whi]
spice::figure t_arb_ps [format %.2f $tarb]
spice::figure hold_ps [format %.2f $hold]
spice::figure select_margin_ps [format %.2f $selm]
spice::figure conversions [llength $all]
spice::figure power_mw [format %.4f $power_mw]
spice::report_cpu
