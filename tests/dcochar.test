# Tests of tcl/dcochar.tcl: the period model, its least-squares fit, the preset codes nearest
# 4 GHz, the tracking code from K_DCO, supply pushing and the window estimate.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl dcochar.tcl]

# a model with known weights (s): a band unit of 2 ps, 0.5 ps an acquisition LSB, 0.05 ps a
# tracking unit
set M [dict create t0_s 150e-12 wband_s {64e-12 32e-12 16e-12 8e-12 4e-12 2e-12} wacq_s 0.5e-12 wtrk_s 0.05e-12]
set PTS {{63 31 32} {62 31 32} {61 31 32} {59 31 32} {55 31 32} {47 31 32} {31 31 32}
         {63 0 32} {63 15 32} {63 31 0} {63 31 16}}
proc pts_of {m pts} { lmap p $pts { list {*}$p [expr {1.0 / [dcochar::period $m {*}$p]}] } }
proc ps {x} { format %.4f [expr {$x * 1e12}] }

test period-top {all capacitors out: t0} -body {
    ps [dcochar::period $M 63 31 32]
} -result 150.0000
test period-bits {band 62 adds w0 (2 ps), band 31 adds w5 (64 ps): bit order MSB first} -body {
    list [ps [dcochar::period $M 62 31 32]] [ps [dcochar::period $M 31 31 32]]
} -result {152.0000 214.0000}
test period-fine {acquisition 30 adds 0.5 ps, tracking 31 adds 0.05 ps: larger codes are faster} -body {
    list [ps [dcochar::period $M 63 30 32]] [ps [dcochar::period $M 63 31 31]]
} -result {150.5000 150.0500}
test period-range {a tracking code above 32 fails} -body {
    dcochar::period $M 63 31 33
} -returnCodes error -match glob -result {*not a code of 0..32*}

test fit-exact {the fit returns the model's weights from its own points} -body {
    set m [dcochar::fit [pts_of $M $PTS]]
    list [ps [dict get $m t0_s]] [lmap w [dict get $m wband_s] {ps $w}] [ps [dict get $m wacq_s]] \
        [ps [dict get $m wtrk_s]] [expr {[dict get $m fit_ppm] < 0.01}]
} -result {150.0000 {64.0000 32.0000 16.0000 8.0000 4.0000 2.0000} 0.5000 0.0500 1}
test fit-misfit {one point 1000 ppm off shows in fit_ppm (between 100 and 1000)} -body {
    set p [pts_of $M $PTS]
    lset p 0 3 [expr {[lindex $p 0 3] * 1.001}]
    set m [dcochar::fit [concat $p [pts_of $M {{59 15 16} {27 0 0} {51 15 8}}]]]
    set e [dict get $m fit_ppm]
    expr {$e > 100 && $e < 1000}
} -result 1
test fit-order {points in any order give the same fit} -body {
    set m [dcochar::fit [lreverse [pts_of $M $PTS]]]
    lmap w [dict get $m wband_s] {ps $w}
} -result {64.0000 32.0000 16.0000 8.0000 4.0000 2.0000}
test fit-undetermined {no point with band bit 2 off: w2 is not determined} -body {
    dcochar::fit [pts_of $M {{63 31 32} {62 31 32} {61 31 32} {55 31 32} {47 31 32} {31 31 32}
                             {63 0 32} {63 15 32} {63 31 0} {63 31 16}}]
} -returnCodes error -match glob -result {*do not determine weight w2*}
test fit-garbled {a frequency that is not a number fails} -body {
    set p [pts_of $M $PTS]
    lset p 2 3 nan
    dcochar::fit $p
} -returnCodes error -match glob -result {*not a frequency*}
test fit-short {a point without four fields fails} -body {
    dcochar::fit [concat [pts_of $M $PTS] {{63 31 4e9}}]
} -returnCodes error -match glob -result {*is not {band acq trk f}*}
test fit-badcode {a band code of 64 fails} -body {
    dcochar::fit [concat [pts_of $M $PTS] {{64 31 32 4e9}}]
} -returnCodes error -match glob -result {*not a 6-bit code*}
test fit-few {fewer points than weights fail} -body {
    dcochar::fit [lrange [pts_of $M $PTS] 0 7]
} -returnCodes error -match glob -result {*8 points for 9 weights*}

# 4 GHz is 250 ps: from a ladder of bands at acquisition 15, tracking 16 the band is 17.4
# (band 17 gives 250.8 ps, 18 gives 248.8); acquisition 17 (two steps of 0.5 ps faster) gives
# 249.8 ps; 0.2 ps slower is 4 tracking units down: tracking 12
set LAD [pts_of $M {{63 15 16} {57 15 16} {45 15 16} {31 15 16} {15 15 16} {3 15 16} {63 0 16} {63 15 0}}]
test preset-4g {codes nearest 4 GHz: band 17, acquisition 17, tracking 12 (a sign error gives 20)} -body {
    dcochar::preset $LAD 4.0e9 0.5e-12 0.05e-12
} -result {17 17 12}
test preset-order {the ladder in any order gives the same codes} -body {
    dcochar::preset [lreverse $LAD] 4.0e9 0.5e-12 0.05e-12
} -result {17 17 12}
test preset-top {above the top band: the top band, the fastest acquisition code} -body {
    lrange [dcochar::preset $LAD 7.0e9 0.5e-12 0.05e-12] 0 1
} -result {63 31}
test preset-low {below the lowest band measured fails} -body {
    dcochar::preset $LAD 1.0e9 0.5e-12 0.05e-12
} -returnCodes error -match glob -result {*below the lowest band*}
test preset-garbled {a frequency that is not a number fails} -body {
    dcochar::preset [concat $LAD {{7 15 16 abc}}] 4.0e9 0.5e-12 0.05e-12
} -returnCodes error -match glob -result {*not a frequency*}
test preset-short {fewer than two ladder points fail} -body {
    dcochar::preset [lrange $LAD 0 0] 4.0e9 0.5e-12 0.05e-12
} -returnCodes error -match glob -result {*fewer than two bands*}

test trk-up {1 MHz a unit, 10.4 MHz low at code 16: code 26} -body {
    dcochar::trk_for 3.9896e9 16 1.0e6 4.0e9
} -result 26
test trk-down {10.4 MHz high: code 6} -body {
    dcochar::trk_for 4.0104e9 16 1.0e6 4.0e9
} -result 6
test trk-rail {beyond the range: held at the rails} -body {
    list [dcochar::trk_for 3.9e9 16 1.0e6 4.0e9] [dcochar::trk_for 4.1e9 16 1.0e6 4.0e9]
} -result {32 0}
test trk-garbled {a K_DCO of zero fails} -body {
    dcochar::trk_for 4.0e9 16 0 4.0e9
} -returnCodes error -match glob -result {*not a positive number*}

# steps: acquisition -1/+1 at 3.9 and 4.1 GHz, tracking 12/20 at 3.996 and 4.004 GHz
test steps-known {the ring's steps from its neighbours: (1/3.9 - 1/4.1)/2 GHz and (1/3.996 - 1/4.004)/8 GHz} -body {
    set d [dcochar::steps 53 14 3.9e9 4.1e9 3.996e9 4.004e9]
    list [dict get $d band] [format %.4f [expr {[dict get $d wacq_s] * 1e12}]] [format %.5f [expr {[dict get $d wtrk_s] * 1e12}]]
} -result {53 6.2539 0.06250}
test steps-swapped {a faster code that ran slower (the neighbours swapped) fails} -body {
    dcochar::steps 53 14 4.1e9 3.9e9 3.996e9 4.004e9
} -returnCodes error -match glob -result {*ran slower*}
test steps-garbled {a frequency that is not a number fails} -body {
    dcochar::steps 53 14 3.9e9 4.1e9 x 4.004e9
} -returnCodes error -match glob -result {*'x' is not a positive frequency}
test push-known {+-10 mV giving +-2% is 2000 ppm/mV} -body {
    format %.1f [dcochar::pushing 4.08e9 3.92e9 4.0e9 10]
} -result 2000.0
test push-sign {a frequency falling with supply gives a negative figure} -body {
    format %.1f [dcochar::pushing 3.96e9 4.04e9 4.0e9 10]
} -result -1000.0
test push-garbled {a missing figure fails} -body {
    dcochar::pushing {} 3.92e9 4.0e9 10
} -returnCodes error -match glob -result {*not a positive number*}

test est-order {the estimate is slowest at ss and fastest at ff, band 0 slower than band 63} -body {
    set a [dcochar::t_est tt 40 15 16]
    list [expr {[dcochar::t_est ss 40 15 16] > $a}] [expr {[dcochar::t_est ff 40 15 16] < $a}] \
        [expr {[dcochar::t_est tt 0 0 0] > 3 * [dcochar::t_est tt 63 31 32]}]
} -result {1 1 1}
test est-corner {a corner the kit lacks fails} -body {
    dcochar::t_est nokit 40 15 16
} -returnCodes error -match glob -result {*no corner*}

# rising edges every 1 ns from 0 to 20 ns; windows {0 2} (discarded), then the measured ones
set R {}
for {set i 0} {$i <= 20} {incr i} { lappend R [expr {$i * 1e-9}] }
test scale-enough {every measured window holds its cycles: no change} -body {
    dcochar::window_scale $R {{0 2e-9} {2e-9 9e-9} {9e-9 16e-9}} {1e-9 1e-9 1e-9} 2 3
} -result 1.0
test scale-short {a 4.5 ns window of a 0.5 ns estimate holds 2 of 3 cycles: the ring runs 2.0 times the estimate, scaled 1.1 more} -body {
    format %.3f [dcochar::window_scale $R {{0 2e-9} {2e-9 9e-9} {9.5e-9 14e-9}} {1e-9 1e-9 0.5e-9} 2 3]
} -result 2.200
test scale-worst {the largest ratio of any measured window sets the scale, in either order} -body {
    set w {{0 2e-9} {2e-9 6.5e-9} {9.5e-9 14e-9}}
    list [format %.3f [dcochar::window_scale $R $w {1e-9 0.8e-9 0.5e-9} 2 3]] \
        [format %.3f [dcochar::window_scale $R $w {1e-9 0.5e-9 0.8e-9} 2 3]]
} -result {2.200 2.200}
test scale-first-left-out {the discarded first window is neither checked nor read} -body {
    dcochar::window_scale $R {{0 1.5e-9} {2e-9 9e-9}} {0.1e-9 1e-9} 2 3
} -result 1.0
test scale-no-edges {short windows with fewer than three edges each fail} -body {
    dcochar::window_scale $R {{0 2e-9} {2.5e-9 4.5e-9}} {1e-9 0.2e-9} 2 3
} -returnCodes error -match glob -result {*none with three edges*}
test scale-garbled {a window without its estimate fails} -body {
    dcochar::window_scale $R {{0 2e-9} {2e-9 9e-9}} {1e-9} 2 3
} -returnCodes error -match glob -result {*2 windows, 1 estimates*}
# edges every 1 ns to 10 ns, then every 0.5 ns to 15 ns
set R2 {}
for {set i 0} {$i <= 10} {incr i} { lappend R2 [expr {$i * 1e-9}] }
for {set i 1} {$i <= 10} {incr i} { lappend R2 [expr {10e-9 + $i * 0.5e-9}] }
test step-fine {50 steps a cycle or more at the fastest point: no change} -body {
    list [dcochar::step_ratio $R2 {{0 2e-9} {2e-9 9e-9} {10e-9 15e-9}} {1e-9 1e-9 0.6e-9} 10e-12] \
        [dcochar::step_ratio $R2 {{0 2e-9} {2e-9 9e-9} {10e-9 15e-9}} {1e-9 1e-9 0.6e-9} 0.6e-12]
} -result {{} {}}
test step-coarse {a 12 ps step is 42 steps of the fastest point's 0.5 ns: its ratio to the 0.6 ns estimate, 0.833, in either order} -body {
    list [format %.3f [dcochar::step_ratio $R2 {{0 2e-9} {2e-9 9e-9} {10e-9 15e-9}} {1e-9 1e-9 0.6e-9} 12e-12]] \
        [format %.3f [dcochar::step_ratio $R2 {{0 2e-9} {10e-9 15e-9} {2e-9 9e-9}} {1e-9 0.6e-9 1e-9} 12e-12]]
} -result {0.833 0.833}
test step-first-left-out {the discarded first window is not the fastest point} -body {
    dcochar::step_ratio $R2 {{10e-9 15e-9} {0 9e-9}} {0.6e-9 1e-9} 12e-12
} -result {}
test step-garbled {a window without its estimate fails} -body {
    dcochar::step_ratio $R2 {{0 2e-9} {2e-9 9e-9}} {1e-9} 12e-12
} -returnCodes error -match glob -result {*2 windows, 1 estimates*}
test est-scale {the estimate follows the corner's scale} -body {
    set a [dcochar::t_est ff 0 0 0]
    set dcochar::scale 1.5
    set b [dcochar::t_est ff 0 0 0]
    set dcochar::scale 1.0
    format %.3f [expr {$b / $a}]
} -result 1.500

# the deck of a run, at a made-up corner environment (no ngspice run; spice::deck needs the built
# device model, `make osdi`)
set SAVE {set saved [array get ::env SIGNOFF_*]}
set RESTORE {
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
    foreach p {tt ff} { file delete -force [file join [tcltest::temporaryDirectory] dcochar_$p] }
}
proc fake_corner {process} {
    set d [file join [tcltest::temporaryDirectory] dcochar_$process]
    file mkdir $d
    foreach f {header.spice cells.spice} { set fh [open [file join $d $f] w]; close $fh }
    array set V {tt 0.7 ss 0.665 ff 0.735}
    foreach {k v} [list CORNER $process PROCESS $process VDD $V($process) TEMP 25 RSCALE 1 CSCALE 1 \
                       CW 1.5e-16 AVT1 0.015 MC_SAMPLES 10 HEADER [file join $d header.spice] \
                       NETLIST [file join $d cells.spice] DIR $d] {
        set ::env(SIGNOFF_$k) $v
    }
    return $d
}
test deck-step {top band at tt: the step is the estimate less 12% over 50 (2.857 ps); ff is capped at 4 ps only above it} -setup $SAVE -cleanup $RESTORE -body {
    set d [fake_corner tt]
    lassign [dcochar::deck $d t {{63 31 32} {63 31 32}} {ncyc 3 nset 2}] deck w tmax
    set a [format %.3f [expr {$tmax * 1e12}]]
    set d [fake_corner ff]
    lassign [dcochar::deck $d t {{0 0 0} {0 0 0}} {ncyc 3 nset 2}] deck w tmax
    list $a [format %.3f [expr {$tmax * 1e12}]]
} -result {2.857 4.000}
test deck-windows {the first window opens at 10 ns; each later one follows the last} -setup $SAVE -cleanup $RESTORE -body {
    set d [fake_corner tt]
    lassign [dcochar::deck $d t {{63 31 32} {63 31 32} {0 0 0}} {ncyc 3 nset 2}] deck w
    list [format %.3f [expr {[lindex $w 0 0] * 1e9}]] [expr {[lindex $w 1 0] == [lindex $w 0 1]}] \
        [expr {[lindex $w 2 1] - [lindex $w 2 0] > 6.5 * [dcochar::t_est tt 0 0 0]}]
} -result {10.000 1 1}
test deck-badcode {a band code of 64 fails before any file is written} -setup $SAVE -cleanup $RESTORE -body {
    set d [fake_corner tt]
    dcochar::deck $d t {{63 31 32} {64 0 0}} {ncyc 3 nset 2}
} -returnCodes error -match glob -result {*not a 6-bit code*}

test model-codes-above {200 ps: band 42 (200.8 ps) is nearest; 0.8 ps slow is one acquisition step up (0.79 ps there)} -body {
    dcochar::model_codes $M [expr {1.0 / 200e-12}]
} -result {42 16}
test model-codes-below {199.2 ps: band 43 (198.8 ps), 0.4 ps fast is one step down} -body {
    dcochar::model_codes $M [expr {1.0 / 199.2e-12}]
} -result {43 14}
test model-codes-clamp {beyond the top band the acquisition code stops at 30} -body {
    dcochar::model_codes $M [expr {1.0 / 100e-12}]
} -result {63 30}
test model-codes-garbled {a frequency that is not a number fails} -body {
    dcochar::model_codes $M 4GHz
} -returnCodes error -match glob -result {*not a positive frequency*}

cleanupTests
