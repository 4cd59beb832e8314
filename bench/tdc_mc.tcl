# tdc_mc.tcl -- the TDC's integral nonlinearity over the fixed-seed mismatch run at one corner
# (method: docs/tdc.md, "Mismatch run"; decks and figures: tcl/tdcchar.tcl; offsets: tcl/mismatch.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl tdcchar.tcl]

set SPAN 550.0
# coarse arbiters' balance by crossing direction, nominal devices (bench tdc's bracketed
# boundaries; tt from decks that start from rest, ss and ff from decks of many conversions):
# places each step's ends; each sample's conversions clamp it (tdcchar::coarse_beta)
set BETA {tt {rise -9.5 fall -16.8} ss {rise -15.2 fall -24.1} ff {rise -7.4 fall -12.0}}
set WORKERS 4

# one conversion from rest; a code still resolving at the sample is converted again with REF
# high until the logic's own sample (2 ns after REF's rise), then 2 ps earlier
proc conv1 {dir x key skew} {
    global HOLD TFALL
    foreach try {1 2 3} {
        set d [file join $dir [format c%02d_%d [incr ::nconv] $try]]
        set ds [expr {max(0.0, $x*1e-12 - $skew)}]
        set high [expr {$try == 1 ? $HOLD : $TFALL - $ds}]
        if {![catch {tdcchar::convert $d $x mc $key $skew $high} r]} { return $r }
        if {![string match "*not a logic level*" $r]} { error $r }
        puts "# seed $::seed: [format %.3f $x] ps unresolved [format %.0f [expr {$high*1e12}]] ps after RRD"
        if {$try == 2} { set x [expr {$x - 2.0}] }
    }
    error "tdc_mc: seed $::seed: no resolved conversion near [format %.3f $x] ps"
}

# one sample: its calibration pre-run and the judged sweep, figures into DIR/result.txt
proc sample {seed dir} {
    global SPAN BETA HOLD TFALL
    set ::seed $seed; set ::nconv 0
    set cfg [tdcchar::setup]
    set beta [dict get $BETA [dict get [spice::corner] process]]
    set tdcchar::mc [list $seed [spice::env avt1]]
    # as bench tdc: every deck from rest, REF 100 ps after the supply ramp, codes read at REF's
    # fall 450 ps x the corner's scale after RRD, current tolerance 10 pA
    set tdcchar::tref0 100e-12
    set tdcchar::opts "$tdcchar::opts abstol=1e-11"
    set HOLD [expr {[dict get $cfg hold]*450.0/360.0}]
    set TFALL 2e-9
    file mkdir $dir
    # calibration as the logic would have it of this chip: REF high for the span and the hold
    set high [expr {$SPAN*1e-12 + $HOLD}]
    set tstop [expr {$tdcchar::tref0 + $high + 40e-12}]
    set pre [tdcchar::pre [file join $dir pre] [expr {$SPAN*1e-12}] $high $tstop]
    set skew [dict get $pre skew]
    set convs {}
    foreach i [tdcchar::mc_plan [dict get $pre bnd] $beta $SPAN] {
        lassign $i x - k
        lappend convs [conv1 $dir $x $k $skew]
    }
    # a step that no conversion reached (its ends were off the plan's): one more conversion in
    # its middle, placed from the neighbour's measured end
    set ts [dict get $pre t_s_ps]
    set have [dict create]
    foreach r $convs { dict set have [dict get [dict get $r dec] C] $r }
    set cs [lsort -integer [dict keys $have]]
    for {set C [lindex $cs 0]} {$C < [lindex $cs end]} {incr C} {
        if {[dict exists $have $C] || ![dict exists $have [expr {$C - 1}]]} continue
        set below [dict get $have [expr {$C - 1}]]
        lassign [tdcchar::step_ends $below $beta] lo hi
        set x [expr {($hi eq "" ? [dict get $below tin] + $ts : $hi) + 0.5*$ts}]
        puts "# seed $seed: step $C without a conversion, one more at [format %.2f $x] ps"
        set r [conv1 $dir $x r$C $skew]
        lappend convs $r
        dict set have [dict get [dict get $r dec] C] $r
    }
    set cs [lsort -integer -unique [lmap r $convs {dict get [dict get $r dec] C}]]
    if {[llength $cs] != [lindex $cs end] - [lindex $cs 0] + 1} {
        error "tdc_mc: seed $seed: coarse steps [join $cs ,] have a gap after the extra conversions"
    }
    set fig [tdcchar::mc_figures $pre $convs $beta $SPAN]
    set fh [open [file join $dir conversions.txt] w]
    puts $fh "# bench tdc_mc, [dict get $cfg corner], seed $seed: t_ps m3..m0 qm5..qm1 qr7..qr0, step ends (ps)"
    foreach r [lsort -real -command {apply {{a b} {expr {[dict get $a tin] < [dict get $b tin] ? -1 : 1}}}} $convs] {
        puts $fh [format "%.3f %s  %s" [dict get $r tin] [join [dict get $r bits]] [tdcchar::step_ends $r [dict get $fig beta]]]
    }
    close $fh
    dict set fig conversions [llength $convs]
    foreach k {t_s_ps delta_ps kcf off_first} { dict set fig $k [dict get $pre $k] }
    dict set fig cpu_s $spice::cpu
    set fh [open [file join $dir result.txt] w]; puts $fh $fig; close $fh
}

if {[lindex $argv 0] eq "sample"} {
    lassign $argv - seed dir
    sample $seed $dir
    exit 0
}

# seeds 1 .. mc_samples in up to four workers, each its own folder and one ngspice at a time
set corner [spice::env corner]
set n [spice::env mc_samples]
if {[info exists ::env(TDC_MC_SAMPLES)]} { set n $::env(TDC_MC_SAMPLES) }
if {![string is integer -strict $n] || $n < 1} { error "tdc_mc: mc_samples '$n' is not a count" }
set root [file join [spice::env dir] tdc_mc]
file mkdir $root
set queue {}
for {set s 1} {$s <= $n} {incr s} { lappend queue $s }
set running 0
proc start {} {
    global queue running root
    while {$running < $::WORKERS && [llength $queue]} {
        set s [lindex $queue 0]; set queue [lrange $queue 1 end]
        set d [file join $root seed$s]
        file delete -force $d; file mkdir $d
        set ch [open "|[list [info nameofexecutable] [file join $::here tdc_mc.tcl] sample $s $d] 2>@1" r]
        fconfigure $ch -blocking 0
        set ::log($s) [open [file join $d worker.log] w]
        fileevent $ch readable [list collect $ch $s]
        incr running
    }
    if {!$running} { set ::done 1 }
}
proc collect {ch s} {
    global running
    puts -nonewline $::log($s) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set ::rc($s) [catch {close $ch} ::msg($s)]
    close $::log($s)
    incr running -1
    start
}
start
vwait done

set fails {}
set rows {}
foreach k {inl_lsb fine_step_ps window_low_ps window_high_ps} { set worst($k) {} }
set cpu 0.0
for {set s 1} {$s <= $n} {incr s} {
    set d [file join $root seed$s]
    set f [file join $d result.txt]
    if {$::rc($s) || ![file exists $f]} {
        set fh [open [file join $d worker.log] r]; set l [split [string trim [read $fh]] \n]; close $fh
        lappend fails "seed $s: [join [lrange $l end-3 end] { / }]"
        continue
    }
    set fh [open $f r]; set r [read $fh]; close $fh
    set cpu [expr {$cpu + [dict get $r cpu_s]}]
    puts [format "# seed %d: inl_lsb %.3f, fine_step_ps %.3f, window_low_ps %.2f, window_high_ps %.2f, %d transitions in %d steps, %d conversions, t_s %.2f ps, delta %.3f ps, K_cf %.4f, first %.3f, Vernier balance +-%.2f ps (%d pooled), cpu %.2f min (%s)" \
        $s [dict get $r inl_lsb] [dict get $r fine_step_ps] [dict get $r window_low_ps] [dict get $r window_high_ps] \
        [dict get $r ntrans] [dict get $r steps] [dict get $r conversions] [dict get $r t_s_ps] [dict get $r delta_ps] \
        [dict get $r kcf] [dict get $r off_first] [dict get $r vbal_half_ps] [dict get $r vbal_open] [expr {[dict get $r cpu_s]/60.0}] $d]
    foreach k {inl_lsb fine_step_ps window_low_ps window_high_ps} { lappend worst($k) [dict get $r $k] }
}
set spice::cpu $cpu
if {[llength $fails]} {
    foreach f $fails { puts "# failed: $f" }
    spice::report_cpu
    error "tdc_mc: [llength $fails] of $n samples failed"
}
spice::figure inl_lsb [format %.3f [tcl::mathfunc::max {*}$worst(inl_lsb)]]
spice::figure fine_step_min_ps [format %.3f [tcl::mathfunc::min {*}$worst(fine_step_ps)]]
spice::figure fine_step_max_ps [format %.3f [tcl::mathfunc::max {*}$worst(fine_step_ps)]]
spice::figure window_low_min_ps [format %.2f [tcl::mathfunc::min {*}$worst(window_low_ps)]]
spice::figure window_high_min_ps [format %.2f [tcl::mathfunc::min {*}$worst(window_high_ps)]]
spice::figure seeds $n
spice::report_cpu
