#!/usr/bin/env tclsh
# budget: z-domain figures of the filter at 2 and 1 REF cycles (the built 1.5 lies between)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl loopgain.tcl]

set fref 250e6
set latency 2
set latency_low 1
set alpha [expr {2.0**-4 + 2.0**-6 + 2.0**-7 + 2.0**-8}]   ;# proportional, 368/4096
set rho [expr {2.0**-9 + 2.0**-12}]                         ;# integral, 9/4096
set cases [list \
    track_g0.8 0.8 $alpha $rho \
    track_g1.0 1.0 $alpha $rho \
    track_g1.2 1.2 $alpha $rho \
    gear_g1.5 1.5 [expr {2 * $alpha}] [expr {8 * $rho}]]

puts "# z-domain loop: alpha = $alpha, rho = $rho, latency $latency REF cycles (built 1.5), f_ref = [expr {$fref / 1e6}] MHz"
puts "# gear: alpha x2, rho x8; rows *_l1: tracking at latency $latency_low"
if {[catch {
    foreach {name g a r} $cases {
        spice::figure ${name}_bw_mhz [format %.4f [loopgain::bw_mhz $g $a $r $latency positional $fref]]
        spice::figure ${name}_peaking_db [format %.4f [loopgain::peaking_db $g $a $r $latency positional $fref]]
        spice::figure ${name}_pole_max [format %.5f [loopgain::pole_max $g $a $r $latency positional $fref]]
    }
    foreach {name g a r} [lrange $cases 0 11] {
        spice::figure ${name}_l1_bw_mhz [format %.4f [loopgain::bw_mhz $g $a $r $latency_low positional $fref]]
        spice::figure ${name}_l1_peaking_db [format %.4f [loopgain::peaking_db $g $a $r $latency_low positional $fref]]
    }
    # the increment form of the filter (before R1), for comparison: unstable
    spice::figure increment_g1.0_pole_max [format %.5f [loopgain::pole_max 1.0 $alpha $rho $latency increment $fref]]
} msg]} {
    puts stderr "budget.tcl: $msg"
    exit 1
}
