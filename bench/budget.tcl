#!/usr/bin/env tclsh
# budget.tcl -- the loop's z-domain figures for the plan's filter: bandwidth, peaking and
# largest pole at loop gain 0.8, 1.0 and 1.2 (tracking) and the acquisition gear at 1.5.
# Model: tcl/loopgain.tcl (phase-domain loop, positional PI, one REF cycle of latency,
# f_ref = 250 MHz). Prints "name = number"; exits non-zero on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl loopgain.tcl]

set fref 250e6
set latency 1
set alpha [expr {2.0**-4 + 2.0**-5 + 2.0**-8}]   ;# proportional, 0.09765625
set rho [expr {2.0**-9 + 2.0**-11}]              ;# integral, 0.00244140625
set cases [list \
    track_g0.8 0.8 $alpha $rho \
    track_g1.0 1.0 $alpha $rho \
    track_g1.2 1.2 $alpha $rho \
    gear_g1.5 1.5 [expr {4 * $alpha}] [expr {16 * $rho}]]

puts "# z-domain loop: alpha = $alpha, rho = $rho, latency $latency REF cycle, f_ref = [expr {$fref / 1e6}] MHz"
puts "# gear: alpha x4, rho x16"
if {[catch {
    foreach {name g a r} $cases {
        spice::figure ${name}_bw_mhz [format %.4f [loopgain::bw_mhz $g $a $r $latency positional $fref]]
        spice::figure ${name}_peaking_db [format %.4f [loopgain::peaking_db $g $a $r $latency positional $fref]]
        spice::figure ${name}_pole_max [format %.5f [loopgain::pole_max $g $a $r $latency positional $fref]]
    }
    # the increment form of the filter (before R1), for comparison: unstable
    spice::figure increment_g1.0_pole_max [format %.5f [loopgain::pole_max 1.0 $alpha $rho $latency increment $fref]]
} msg]} {
    puts stderr "budget.tcl: $msg"
    exit 1
}
