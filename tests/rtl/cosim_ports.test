# adpll_cosim in ngspice's d_cosim (Icarus): the order of the one input and one output vector
# as a deck lists them (first element = MSB), the presets on the outputs right after reset,
# and REF reaching the logic (the codes move after the start). Runs ngspice for ~1 s.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tcl spice.tcl]

set dir [file join $root build rtl tests cosim_ports]
file mkdir $dir
set vvp [file join $dir adpll_cosim.vvp]
exec iverilog -g2012 -s adpll_cosim -o $vvp {*}[lsort [glob [file join $root rtl *.sv]]] \
    [file join $root rtl cosim adpll_cosim.sv]

# Inputs: clk_ref, rst_n, then a held code: m = 0011 (Gray 2), qm = 10101, qr = 00000111, q = 00000.
set in_a {ref rst m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0 q4 q3 q2 q1 q0}
set lev {m3 0 m2 0 m1 1 m0 1 qm5 1 qm4 0 qm3 1 qm2 0 qm1 1 qr7 0 qr6 0 qr5 0 qr4 0 qr3 0 qr2 1 qr1 1 qr0 1 q4 0 q3 0 q2 0 q1 0 q0 0}
set out {en fine_en}
foreach {b w} {band 6 acq 5 trk 32} { for {set i [expr {$w-1}]} {$i >= 0} {incr i -1} { lappend out $b$i } }
lappend out lock lol
set L [list "* adpll_cosim port order" "Vref ref 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)" \
    "Vrst rst 0 PWL(0 0 0.1n 0 0.12n 0.7)"]
foreach {n v} $lev { lappend L "V$n $n 0 [expr {$v ? 0.7 : 0}]" }
lappend L "aadc \[$in_a\] \[[lmap n $in_a {set n ${n}_d}]\] adc1" \
    ".model adc1 adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)" \
    "acos \[[lmap n $in_a {set n ${n}_d}]\] \[[lmap n $out {set n ${n}_d}]\] ctl" \
    ".model ctl d_cosim(simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1e-12)" \
    "adac \[[lmap n $out {set n ${n}_d}]\] \[$out\] dac1" \
    ".model dac1 dac_bridge(out_low=0 out_high=0.7 t_rise=1e-12 t_fall=1e-12)" \
    ".control" "tran 5p 30n 0 5p" "set wr_singlescale" "set wr_vecnames" \
    "wrdata ports.dat [lmap n $out {set n v($n)}]" ".endc" ".end"
spice::run $dir ports [join $L \n]\n {ports.dat}
set w [spice::read_wrdata [file join $dir ports.dat]]

# Logic value of output `n` at time t (first sample at or after t).
proc bit_at {w n t} {
    set i 0
    foreach x [dict get $w time] { if {$x >= $t} break; incr i }
    return [expr {[lindex [dict get $w v($n)] $i] > 0.35}]
}
proc bus_at {w b wd t} {
    set v 0
    for {set i [expr {$wd-1}]} {$i >= 0} {incr i -1} { set v [expr {2*$v + [bit_at $w $b$i $t]}] }
    return $v
}

test presets {presets on every output 0.5 ns after reset, in the listed order} -body {
    list [bit_at $w en 0.5e-9] [bit_at $w fine_en 0.5e-9] [bus_at $w band 6 0.5e-9] \
        [bus_at $w acq 5 0.5e-9] [format %08x [bus_at $w trk 32 0.5e-9]] [bit_at $w lock 0.5e-9] [bit_at $w lol 0.5e-9]
} -result {1 1 32 16 0000ffff 0 0}
test clocked {REF reaches the logic: the tracking code leaves its preset after the start} -body {
    expr {[bus_at $w trk 32 29e-9] != 0xffff}
} -result 1
test thermometer {the tracking lines stay a thermometer from trk0 up} -body {
    set v [bus_at $w trk 32 29e-9]
    expr {($v & ($v + 1)) == 0}
} -result 1

cleanupTests
