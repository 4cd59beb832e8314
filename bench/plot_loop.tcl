# plot_loop: lock transient of a loop run as a small PNG
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl lock.tcl]
source [file join $here loop.tcl]

namespace eval plot_loop {}

# A small PNG (ImageMagick): the logic's phase error (UI) and dt_n - dt_final (ps) per REF cycle.
proc plot_loop::plot {png cyc phi dtc dterr title} {
    set W 640; set H 380; set x0 60; set x1 620; set ya0 40; set ya1 170; set yb0 200; set yb1 330
    set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    if {![file exists $font]} { error "plot_loop::plot: font $font is missing" }
    set nmax [tcl::mathfunc::max {*}$cyc {*}$dtc]
    set sx [expr {($x1 - $x0) / double($nmax)}]
    set pmax 0.5
    set emax [expr {max(20.0, 1.1 * [tcl::mathfunc::max {*}[lmap v $dterr {expr {abs($v)}}]])}]
    set da {}; set db {}
    foreach c $cyc v $phi {
        lappend da [format %.1f,%.1f [expr {$x0 + $c * $sx}] [expr {($ya0 + $ya1) / 2.0 - $v / $pmax * ($ya1 - $ya0) / 2.0}]]
    }
    foreach c $dtc v $dterr {
        lappend db [format %.1f,%.1f [expr {$x0 + $c * $sx}] [expr {($yb0 + $yb1) / 2.0 - $v / $emax * ($yb1 - $yb0) / 2.0}]]
    }
    set ym [expr {($ya0 + $ya1) / 2}]; set ybm [expr {($yb0 + $yb1) / 2}]
    set cmd [list convert -size ${W}x$H xc:white -font $font -pointsize 11 -fill none \
        -stroke gray75 -draw "line $x0,$ym $x1,$ym" -draw "line $x0,$ybm $x1,$ybm"]
    for {set c 0} {$c <= $nmax} {incr c 10} {
        set x [expr {int($x0 + $c * $sx)}]
        lappend cmd -stroke gray75 -draw "line $x,$ya0 $x,$ya1" -draw "line $x,$yb0 $x,$yb1" \
            -stroke none -fill black -annotate +[expr {$x - 6}]+[expr {$yb1 + 14}] $c -fill none
    }
    lappend cmd -stroke gray40 -draw "rectangle $x0,$ya0 $x1,$ya1" -draw "rectangle $x0,$yb0 $x1,$yb1" \
        -stroke blue -strokewidth 1.5 -draw "polyline [join $da]" \
        -stroke red -draw "polyline [join $db]" -stroke none -fill black \
        -annotate +10+18 $title \
        -annotate +66+54 "phase error phi_E read by the logic, UI" \
        -annotate +66+214 "dt_n - dt_final: REF edge to next DCO edge, ps" \
        -annotate +30+[expr {$ya0 + 4}] "+$pmax" -annotate +30+[expr {$ya1 + 4}] "-$pmax" \
        -annotate +44+[expr {$ym + 4}] 0 -annotate +44+[expr {$ybm + 4}] 0 \
        -annotate +20+[expr {$yb0 + 4}] [format "+%.0f" $emax] -annotate +20+[expr {$yb1 + 4}] [format "-%.0f" $emax] \
        -annotate +300+[expr {$H - 8}] "REF cycle" $png
    exec {*}$cmd
}

proc plot_loop::main {argv} {
    if {[llength $argv] ni {3 4}} { error "usage: tclsh bench/plot_loop.tcl CORNER_FOLDER OUT.png title ?settle|tr|full?" }
    lassign $argv cdir png title run
    if {$run eq ""} { set run settle }
    if {$run ni {settle tr full}} { error "plot_loop: run '$run' is not settle, tr or full" }
    set start [dict get $loop::logic_fixed START_CYC]
    set hdr [file join $cdir header.spice]
    if {![file exists $hdr]} { error "plot_loop: $hdr is missing" }
    set fh [open $hdr r]; set h [read $fh]; close $fh
    if {![regexp -line {^\.param vdd=(\S+)} $h -> vdd]} { error "plot_loop: no vdd in $hdr" }
    set dir [file join $cdir $run]
    set w [spice::read_wrdata [file join $dir loop.dat]]
    set t [dict get $w time]
    # REF is low until the run's start: its rising crossings are the run's REF edges
    set refe [spice::crossings $t [dict get $w v(ref_in)] [expr {$vdd / 2}] rise]
    set clke [spice::crossings $t [dict get $w v(clk_out)] [expr {$vdd / 2}] rise]
    set log [lock::read_log [file join $dir logic_cycles.log]]
    # the run's cycles start at the logic's re-zero (REF edge START_CYC)
    set refe [lrange $refe $start end]
    set u [lock::unwrap $refe $clke]
    set fin 0.0
    foreach x [lrange $u end-7 end] { set fin [expr {$fin + $x / 8.0}] }
    set dtc {}; set dterr {}; set i 0
    foreach x $u { lappend dtc $i; lappend dterr [expr {($x - $fin) * 1e12}]; incr i }
    set cyc {}; set phi {}
    foreach c $log {
        if {[dict get $c n] >= $start} { lappend cyc [expr {[dict get $c n] - $start}]; lappend phi [dict get $c phi] }
    }
    plot_loop::plot $png $cyc $phi $dtc $dterr $title
}
if {[catch {plot_loop::main $argv} msg]} { puts stderr $msg; exit 1 }
