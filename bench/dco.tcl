# dco: the DCO bench, lines and en driven as the logic drives them
# a larger code is a faster DCO; each line is the code bit inverted
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl dcochar.tcl]

set corner [spice::corner]
set dir [spice::env dir]
set carries {{7 8} {15 16} {23 24} {39 40} {47 48} {55 56}}
set drift {}
proc keep {points r} {
    global F drift
    foreach p [lrange $points 1 end] x $r {
        set F([join [lrange $p 0 2] ,]) [dict get $x f]
        lappend drift [dict get $x drift_ppm]
    }
}

set slow [list {0 0 0} {0 0 0} {0 31 32}]
foreach pr [lrange $carries 0 3] { foreach b $pr { lappend slow [list $b 15 16] } }
foreach b {31 32} { lappend slow [list $b 0 0] [list $b 31 32] }
keep $slow [dcochar::run $dir bands $slow {ncyc 3 nset 2}]

# the counter at the top band: REF at 1 GHz gives a capture a ns (the counter runs freely, so its
# carries are exercised as at 250 MHz); judged from 3.5 ns, after the ring's start-up
lassign [dcochar::count $dir {63 31 32} 1e9 3.5e-9 7.6e-9] count_errors captures

# fast half with the period model's points, and the 4 GHz codes
set fast {{63 0 0} {63 31 32} {62 0 0} {62 31 32}}
foreach pr [lrange $carries 4 5] { foreach b $pr { lappend fast [list $b 15 16] } }
set ch [dcochar::measure $dir $fast]
foreach p [dict get $ch f_hz] {
    lassign $p b a t f
    if {![info exists F($b,$a,$t)]} { set F($b,$a,$t) $f }
}

# overlap of the pairs measured at both ends, and the step between adjacent band codes
set rows {}
foreach b {31 32 62 63} { lappend rows [list $b $F($b,0,0) $F($b,31,32)] }
lassign [freq::overlap $rows] ov_pct ov_b1 ov_b2
set steps {}
foreach pr $carries { lassign $pr b1 b2; lappend steps [list $b1 15 16 $F($b1,15,16) $F($b2,15,16)] }
foreach b1 {31 62} {
    set b2 [expr {$b1 + 1}]
    foreach ak {{0 0} {31 32}} { lappend steps [list $b1 {*}$ak $F($b1,[join $ak ,]) $F($b2,[join $ak ,])] }
}
set worst {}
foreach s $steps {
    lassign $s b a t f1 f2
    set pct [expr {100.0 * ($f2 - $f1) / $f1}]
    puts [format "# band %d -> %d at acq %d trk %d: %.4f -> %.4f GHz, %+.3f%%" $b [expr {$b + 1}] $a $t \
              [expr {$f1 / 1e9}] [expr {$f2 / 1e9}] $pct]
    if {$worst eq "" || $pct < [lindex $worst 0]} { set worst [list $pct $b] }
}

# table of every point measured
set fh [open [file join $dir dco_bands.csv] w]
puts $fh "# DCO bench, corner [dict get $corner corner]: every code point measured (logic codes)"
puts $fh "band,acq,trk,f_ghz"
foreach k [lsort -dictionary [array names F]] {
    puts $fh [format "%s,%.5f" $k [expr {$F($k) / 1e9}]]
}
close $fh

set f4 [expr {[dict get $ch f_preset_hz]}]
set kdco [dict get $ch kdco_hz]
set trk_ppm [expr {1e6 * $kdco / $f4}]
set acq_ppm [dict get $ch acq_step_ppm]
set dmax [dict get $ch drift_ppm]
foreach x $drift { set dmax [expr {max($dmax, abs($x))}] }

spice::figure f_min_ghz [format %.4f [expr {$F(0,0,0) / 1e9}]]
spice::figure f_max_ghz [format %.4f [expr {$F(63,31,32) / 1e9}]]
spice::figure band_overlap_min_pct [format %.3f $ov_pct]
spice::figure band_overlap_worst_band $ov_b1
spice::figure band_step_min_pct [format %.3f [lindex $worst 0]]
spice::figure band_step_worst_band [lindex $worst 1]
spice::figure trk_step_ppm [format %.1f $trk_ppm]
spice::figure acq_step_ppm [format %.1f $acq_ppm]
spice::figure acq_lsb_of_trk_range [format %.3f [expr {$acq_ppm / (32.0 * $trk_ppm)}]]
spice::figure kdco_mhz_per_trk [format %.4f [expr {$kdco / 1e6}]]
spice::figure kvdd_ppm_mv [format %.1f [dict get $ch kvdd_ppm_mv]]
spice::figure memory_ppm [format %.1f [dict get $ch memory_ppm]]
spice::figure memory_trk_steps [format %.2f [expr {[dict get $ch memory_ppm] / $trk_ppm}]]
spice::figure settle_drift_ppm [format %.1f $dmax]
spice::figure preset_band [dict get $ch band4]
spice::figure preset_acq [dict get $ch acq4]
spice::figure preset_trk [dict get $ch trk4]
spice::figure f_preset_ghz [format %.5f [expr {$f4 / 1e9}]]
spice::figure fit_ppm [format %.0f [dict get $ch fit_ppm]]
spice::figure power_mw [format %.4f [expr {([dict get $ch p_dco_w] + [dict get $ch p_bias_w]) * 1e3}]]
spice::figure bias_power_mw [format %.4f [expr {[dict get $ch p_bias_w] * 1e3}]]
spice::figure count_errors $count_errors
spice::figure count_captures $captures
spice::report_cpu
