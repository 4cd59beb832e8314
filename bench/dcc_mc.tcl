# dcc_mc: duty-cycle corrector and output buffer over the fixed-seed mismatch run
# `tclsh bench/dcc_mc.tcl` runs every seed; `tclsh bench/dcc_mc.tcl run DIR NAME` is one worker
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl duty.tcl]
source [file join $here .. tcl mismatch.tcl]

if {[lindex $argv 0] eq "run"} { duty::worker dcc_mc {*}[lrange $argv 1 2]; exit 0 }

set c [spice::corner]
set vdd [dict get $c vdd]
set avt1 [dict get $c avt1]
set nseed [dict get $c mc_samples]
if {![string is entier -strict $nseed] || $nseed < 1} { error "dcc_mc: mc_samples '$nseed' is not a count" }
set dir [file join [spice::env dir] dcc_mc]
set workers [spice::jobs 4]
set t_en 2.55e-9
set t0 0.1e-9
set win 2e-9
set gap 5e-9

# Input duty stepped in one run a frequency, {duty length} a plateau, each long enough for the
# settled reading (three windows 5 ns apart, as bench dcc). Some seeds start slowly (no spine edge
# for up to 8 ns after en, then an undershoot). At 2 GHz 60% comes first, from the start, with
# twice the slowest settling seen there (24 ns to within 0.2%); the steps down to 50 and 40%
# settle as first-order tails.
set plateaus {4.0 {{40 36e-9} {50 26e-9} {60 26e-9}} 2.0 {{60 50e-9} {50 30e-9} {40 26e-9}}}

# Plan {duty t_end} of one run: each step on the middle of an input cycle.
proc plan {tck steps} {
    set te [expr {$::t_en}]
    set out {}
    foreach st $steps {
        lassign $st d len
        set n [expr {round(($te + $len - $::t0) / $tck - 0.5)}]
        set te [expr {$::t0 + ($n + 0.5) * $tck}]
        lappend out [list $d $te]
    }
    return $out
}

proc deck_text {fghz plan seed} {
    set tck [expr {1.0 / ($fghz * 1e9)}]
    set pwl [duty::stepped_clock $tck 20e-12 $::t0 $::vdd $plan]
    set tstop [lindex $plan end 1]
    # a hundredth of the period: 2.5 ps at 4 GHz as bench dcc; 5 ps at 2 GHz (bench dcc: 2.5 ps)
    # moved the nominal figures at tt by 0.01% at most
    set tstep [expr {$tck / 100.0}]
    set body [duty::bench_body "PWL([join $pwl])"]
    set ctl [list "tran $tstep $tstop 0 $tstep uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata run.dat v(out) v(xo.vc)"]
    return [mismatch::deck "clkout duty run, $fghz GHz, input duty [lmap p $plan {lindex $p 0}]% stepped" \
        {clkout.sp} $body $ctl "" $seed $::avt1]
}

# decks: one a seed and frequency
set jobs {}
for {set s 1} {$s <= $nseed} {incr s} {
    foreach {fghz lens} $plateaus {
        set tck [expr {1.0 / ($fghz * 1e9)}]
        set name dcc_mc_s${s}_[string map {. p} $fghz]g
        set rdir [file join $dir $name]
        file mkdir $rdir
        set p [plan $tck $lens]
        set fh [open [file join $rdir $name.sp] w]; puts -nonewline $fh [deck_text $fghz $p $s]; close $fh
        lappend jobs [list $s $fghz $name $rdir $p]
    }
}

# at most four workers, one ngspice each, one thread, one folder
set queue $jobs
set running 0
set failed {}
proc launch {} {
    while {$::running < $::workers && [llength $::queue] && ![llength $::failed]} {
        set j [lindex $::queue 0]; set ::queue [lrange $::queue 1 end]
        lassign $j s fghz name rdir
        set ch [open "|[list [info nameofexecutable] [file join $::here dcc_mc.tcl] run $rdir $name] 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list drain $ch $name $rdir]
        incr ::running
    }
    if {$::running == 0} { set ::alldone 1 }
}
proc drain {ch name rdir} {
    append ::out($name) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} msg]} {
        lappend ::failed "$name: [string trim $::out($name)] $msg"
    }
    set cpuf [file join $rdir $name.cpu]
    if {[file exists $cpuf]} { spice::add_cpu $cpuf }
    incr ::running -1
    launch
}
set alldone 0
launch
if {!$alldone} { vwait alldone }
if {[llength $failed]} { error "dcc_mc: [join $failed "; "]" }

# Settled duty of each plateau, read as bench dcc reads a run. A plateau that does not settle
# (still moving and not a decay, or its limit more than 0.2% from its last window) is read as the
# least and greatest 2 ns mean over the span of the three windows, and counted.
set all {}
set tail 0.0
set unsettled 0
foreach j $jobs {
    lassign $j s fghz name rdir p
    set d [spice::read_wrdata [file join $rdir run.dat]]
    set t [dict get $d time]
    set cyc [duty::cycles $t [dict get $d v(out)] [expr {$vdd / 2.0}]]
    set ts $t_en
    set line {}
    foreach e $p {
        lassign $e din te
        set seg [duty::segment $cyc $ts $te]
        set vc [duty::average $t [dict get $d v(xo.vc)] [expr {$te - $win}] $te]
        set ok [expr {![catch {duty::extrapolate $seg $win $gap 0.05} x]}]
        if {!$ok && ![string match "*still moving*" $x]} { error "dcc_mc: $name, input $din%: $x" }
        if {$ok} {
            set lim [dict get $x limit]
            set off [expr {abs($lim - [dict get $x c])}]
            set ok [expr {$off <= 0.2}]
        }
        if {$ok} {
            set tail [expr {max($tail, $off)}]
            dict set res $s $fghz $din $lim
            lappend all $lim
            lappend line [format "%d%% %.3f (vc %.3f V)" $din $lim $vc]
        } else {
            set tl [expr {[lindex $seg end 0] + 1e-15}]
            lassign [duty::window_range $seg [expr {$tl - 2 * $gap - $win}] $tl $win] lo hi
            incr unsettled
            dict set res $s $fghz $din [list $lo $hi]
            lappend all $lo $hi
            lappend line [format "%d%% not settled, 2 ns means %.3f to %.3f (vc %.3f V)" $din $lo $hi $vc]
        }
        set ts $te
    }
    puts [format "# seed %d, %.1f GHz: %s" $s $fghz [join $line ", "]]
}
for {set s 1} {$s <= $nseed} {incr s} {
    set v [concat {*}[lmap f [dict keys $plateaus] { concat {*}[dict values [dict get $res $s $f]] }]]
    puts [format "# seed %d: duty %.3f to %.3f%%" $s [duty::extreme min $v] [duty::extreme max $v]]
}
spice::figure duty_min_pct [format %.3f [duty::extreme min $all]]
spice::figure duty_max_pct [format %.3f [duty::extreme max $all]]
spice::figure duty_tail_pct [format %.3f $tail]
spice::figure unsettled_cases $unsettled
spice::report_cpu
