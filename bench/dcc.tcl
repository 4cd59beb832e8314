# dcc: duty-cycle corrector and output buffer at one corner
# `tclsh bench/dcc.tcl` runs the bench; `tclsh bench/dcc.tcl run DIR NAME` is one worker
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl duty.tcl]

if {[lindex $argv 0] eq "run"} { duty::worker dcc {*}[lrange $argv 1 2]; exit 0 }

set c [spice::corner]
set vdd [dict get $c vdd]
set dir [file join [spice::env dir] dcc]
set t_en 2.55e-9
set win 2e-9

proc deck_text {fghz duty tstop tstep} {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    set body ".param tck=$tck duty=$duty\n[duty::bench_body {pulse(0 {vdd} 0.1n 20p 20p {tck*duty/100-20p} {tck})}]"
    # power-up from zero: the bias operating point does not converge at ff
    set ctl [list "tran $tstep $tstop 0 $tstep uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata run.dat v(out) i(vdo) v(xo.vc)"]
    return [spice::deck "clkout duty run, $fghz GHz, input duty $duty%" {clkout.sp} $body $ctl]
}

set duties {}
set tail 0.0
set settle 0.0
set power ""
set vcs {}
# ss runs 32 ns longer: there the corrector slews for about 15 ns after en rises and its tail is
# slow and undershoots (at 48 ns the 4 GHz, 60% run was still recovering)
set tstops [expr {[dict get $c process] eq "ss" ? {80e-9 88e-9} : {48e-9 56e-9}}]
set runs {}
foreach fghz {4.0 2.0} tstop $tstops {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    # at most 2.5 ps a step: 5 ps (a hundredth of the 2 GHz period) stopped on "timestep too
    # small" just after en rose (docs/failures.md)
    set tstep [expr {min($tck / 100.0, 2.5e-12)}]
    foreach din {40 50 60} {
        set name dcc_[string map {. p} $fghz]g_$din
        set rdir [file join $dir $name]
        file mkdir $rdir
        set fh [open [file join $rdir $name.sp] w]
        puts -nonewline $fh [deck_text $fghz $din $tstop $tstep]; close $fh
        lappend runs [list $fghz $din $name $rdir]
    }
}

# the six runs side by side on four workers, one ngspice each, one thread, one folder; the
# longer 2 GHz runs first
set jobs [lmap r [lsort -real -index 0 $runs] {
    lassign $r fghz din name rdir
    list $name [list [info nameofexecutable] [file join $here dcc.tcl] run $rdir $name]
}]
set err [catch {duty::pool $jobs [spice::jobs 4]} msg]
foreach r $runs {
    lassign $r fghz din name rdir
    set f [file join $rdir $name.cpu]
    if {[file exists $f]} { spice::add_cpu $f }
}
if {$err} { error "dcc: $msg" }

foreach r $runs {
    lassign $r fghz din name rdir
    set d [spice::read_wrdata [file join $rdir run.dat]]
    set t [dict get $d time]
    set cyc [duty::cycles $t [dict get $d v(out)] [expr {$vdd / 2.0}]]
    set s [duty::settle $cyc $t_en $win 0.2]
    # ss still moves at the end: extrapolate three windows 5 ns apart
    # (10 ns apart, the first window fell on the ss slew)
    set x [duty::extrapolate $cyc $win 5e-9 0.05]
    set final [dict get $x limit]
    set off [expr {abs($final - [dict get $x c])}]
    puts [format "# %s: %.1f GHz, input %d%%: settled duty %.3f%% (windows 5 ns apart %.3f %.3f %.3f%%), within 0.2%% of the last window %.2f ns after en" \
        [spice::env corner] $fghz $din $final [dict get $x a] [dict get $x b] [dict get $x c] [expr {([dict get $s settle] - $t_en) * 1e9}]]
    if {$off > 0.2} {
        error "dcc: $name did not settle: its limit $final% lies $off% from its last window"
    }
    set tail [expr {max($tail, $off)}]
    lappend duties $final
    set tl [lindex $cyc end 0]
    set vc [duty::average $t [dict get $d v(xo.vc)] [expr {$tl - $win}] $tl]
    lappend vcs $vc
    puts [format "#   control vc %.3f V" $vc]
    set settle [expr {max($settle, [dict get $s settle] - $t_en)}]
    if {$fghz == 4.0 && $din == 50} {
        set n [llength $cyc]
        set ta [lindex $cyc [expr {$n - 9}] 0]
        set tb [lindex $cyc end 0]
        set i [duty::average $t [dict get $d i(vdo)] $ta $tb]
        set power [expr {-$i * $vdd * 1e3}]
    }
}
spice::figure duty_min_pct [format %.3f [duty::extreme min $duties]]
spice::figure duty_max_pct [format %.3f [duty::extreme max $duties]]
spice::figure duty_tail_pct [format %.3f $tail]
spice::figure vc_min_v [format %.3f [duty::extreme min $vcs]]
spice::figure vc_max_v [format %.3f [duty::extreme max $vcs]]
spice::figure settle_ns [format %.2f [expr {$settle * 1e9}]]
spice::figure power_mw [format %.4f $power]
spice::report_cpu
