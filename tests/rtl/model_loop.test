# Tests of the loop model's digital part in Icarus: model/tdc_behav.sv (retimer, TDC and counter
# from the DCO's sampled phase) and model/loop_behav_cosim.sv (REF with its phase steps).
# A DCO of 251.3 ps slides 20.8 ps a REF cycle against a 4 ns REF, so 60 conversions visit every
# stage, both parities and the first rotation; the decode of docs/design.md ("TDC: code
# definition") is written out here in Tcl.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_loop_rtl-[pid]]
file mkdir $work

set TS 24.0; set DL 5.5; set TST 20.0; set TRT 15.0; set TP 251.3; set PH0 0.37
set OFFS {0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.3}; set OFFR0 0.3
# margin (mean offset + 1/2) delta: the decode then reads t/delta with no constant
set MF [expr {(1.4 + 0.5) * $DL}]

# Testbench: the phase sampled every 50 ps as the deck's bridges give it (Q8.24, period Q2.22),
# with no bridge delay.
proc tb_text {en} {
    global TS DL TST TRT TP PH0 OFFS OFFR0 MF
    set ov {}
    foreach k {C0P0 C0P1 C1P0 C1P1 C2P0 C2P1 C3P0 C3P1 C4P0 C4P1} v $OFFS { lappend ov ".OFF_$k\($v\)" }
    return "`timescale 1ps/1fs
module tb;
  reg ref_ck = 0; reg \[31:0\] ph = 0; reg \[23:0\] per = 0;
  wire \[3:0\] m; wire \[5:1\] qm; wire \[7:0\] qr; wire \[4:0\] q; wire rrd;
  tdc_behav #(.T_S($TS), .DELTA($DL), .M_FAST($MF), [join $ov {, }], .OFF_R0($OFFR0), .T_START($TST), .T_RT($TRT), .T_SU(0.0), .T_LAG(6.0), .ADC_DLY(0.0))
    u (.ref_ck(ref_ck), .en(1'b$en), .fine_en(1'b1), .din_ph(ph), .din_per(per), .m(m), .qm(qm), .qr(qr), .q(q), .rrd(rrd));
  real t, p;
  initial begin
    per = \$rtoi($TP / 1000.0 * 4194304.0 + 0.5);
    for (t = 0.0; t < 242000.0; t = t + 50.0) begin
      p = $PH0 + t / $TP; p = p - 256.0 * \$floor(p / 256.0);
      ph = \$rtoi(p * 16777216.0);
      #50;
    end
  end
  integer n;
  initial begin
    #1000;
    for (n = 0; n < 60; n = n + 1) begin
      ref_ck = 1; #1800; \$display(\"C %0d %0.4f %0.4f %b %b %b %0d\", n, u.t_r, u.t_rrd, m, qm, qr, q);
      ref_ck = 0; #2200;
    end
    \$finish;
  end
endmodule"
}

proc run_tb {en} {
    global work root
    set f [file join $work tb$en.sv]
    set fh [open $f w]; puts $fh [tb_text $en]; close $fh
    exec iverilog -g2012 -s tb -o [file join $work tb$en.vvp] [file join $root model tdc_behav.sv] $f
    set out {}
    foreach line [split [exec vvp -n [file join $work tb$en.vvp]] \n] {
        if {[string match "C *" $line]} { lappend out [lrange $line 1 end] }
    }
    return $out
}

# decode (docs/design.md): Gray to binary, parity fix, stage count, D = C K_cf + f - off - [P=0] off_r0
proc decode {m qm qr} {
    global TS DL OFFS OFFR0
    set g [scan $m %b]; set b $g
    for {set s 1} {$s < 4} {incr s} { set b [expr {$b ^ ($g >> $s)}] }
    set qmv [lmap x [split $qm ""] {expr {$x}}]   ;# qm5 .. qm1
    set qm5 [lindex $qmv 0]
    if {($b & 1) != (1 - $qm5)} { incr b }
    set rest {1 0 1 0}
    set c 0
    foreach k {1 2 3 4} { incr c [expr {[lindex $qmv [expr {5 - $k}]] ^ [lindex $rest [expr {$k - 1}]] ^ ($b & 1)}] }
    set f [llength [regexp -all -inline 1 $qr]]
    set off [lindex $OFFS [expr {2 * $c + ($b & 1)}]]
    set d [expr {(5 * $b + $c) * $TS / $DL + $f - $off - ($b == 0 ? $OFFR0 : 0.0)}]
    return [list $d $c [expr {$b & 1}] $b]
}

set conv [run_tb 1]
set idle [run_tb 0]

test conversions {a conversion at every REF edge} -body { llength $conv } -result 60

# rrd: the second DCO rising edge (whole phase) after the REF edge, plus T_RT
test rrd-time {rrd two DCO edges after REF, to 1 fs} -body {
    set worst 0.0
    foreach r $conv {
        lassign $r n tr trrd
        set p [expr {$PH0 + $tr / $TP}]
        set e1 [expr {$tr + (ceil($p) - $p) * $TP}]
        set worst [expr {max($worst, abs($trrd - ($e1 + $TP + $TRT)))}]
    }
    expr {$worst < 0.01 ? "ok" : "off by $worst ps"}
} -result ok

# D against the interval it measures: D - t/delta = floor(x) - x + 1/2 lies in (-1/2, 1/2]
test decode-known {decoded code within half a fine step of (rrd - REF - T_START)/delta} -body {
    set worst 0.0
    foreach r $conv {
        lassign $r n tr trrd m qm qr
        set t [expr {$trrd - $tr - $TST}]
        set d [lindex [decode $m $qm $qr] 0]
        set worst [expr {max($worst, abs($d - $t / $DL))}]
    }
    expr {$worst <= 0.501 ? "ok" : "off by $worst fine steps"}
} -result ok
test decode-offsets {the offsets are subtracted, not added: with their signs swapped the codes miss by > 1} -body {
    set worst 0.0
    foreach r $conv {
        lassign $r n tr trrd m qm qr
        lassign [decode $m $qm $qr] d c par b
        set off [expr {[lindex $OFFS [expr {2 * $c + $par}]] + ($b == 0 ? $OFFR0 : 0.0)}]
        set worst [expr {max($worst, abs($d + 2 * $off - ($trrd - $tr - $TST) / $DL))}]
    }
    expr {$worst > 1.0}
} -result 1
test decode-coverage {the sweep visits every stage and both parities} -body {
    set seen {}
    foreach r $conv {
        lassign $r n tr trrd m qm qr
        lassign [decode $m $qm $qr] d c par
        if {"$c$par" ni $seen} { lappend seen "$c$par" }
    }
    llength $seen
} -result 10

# counter: rising edges (whole phases) up to the first falling edge (phase k + 1/2) after rrd
test count-known {held count, modulo 32} -body {
    set bad 0
    foreach r $conv {
        lassign $r n tr trrd m qm qr q
        set p [expr {$PH0 + $trrd / $TP}]
        set k [expr {int(floor($p - 0.5)) + 1}]
        if {$q != $k % 32} { incr bad }
    }
    set bad
} -result 0

test dco-off {with the DCO off (en low) nothing converts: codes stay at rest} -body {
    lsort -unique [lmap r $idle { lrange $r 3 6 }]
} -result {{0000 10101 00000000 0}}

# REF of loop_behav_cosim: steps alternately later and back
test ref-steps {REF edges: 0.3 UI (75 ps at word 16) later from edge 3, back from edge 5} -body {
    set f [file join $work tbref.sv]
    set fh [open $f w]
    puts $fh "`timescale 1ps/1fs
module tbref;
  wire \[13:0\] hi; wire \[31:0\] lo;
  loop_behav_cosim #(.STEP_UI(0.3), .STEP_CYC(3), .STEP_EVERY(2), .STEP_N(2)) u (.din_ph(32'd0), .din_per(24'd0), .dout_hi(hi), .dout_lo(lo));
  always @(posedge u.ref_ck) \$display(\"R %0.3f\", \$realtime);
  initial #30000 \$finish;
endmodule"
    close $fh
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root rtl cosim adpll_cosim.sv] \
                 [file join $root model tdc_behav.sv] [file join $root model loop_behav_cosim.sv] $f]
    exec iverilog -g2012 -s tbref -o [file join $work tbref.vvp] {*}$src
    set t {}
    foreach line [split [exec vvp -n [file join $work tbref.vvp]] \n] {
        if {[string match "R *" $line]} { lappend t [lindex $line 1] }
    }
    lmap x [lrange $t 0 6] { format %.2f [expr {$x - 1000.0 - 4000.0 * [lsearch -exact $t $x]}] }
} -result {0.00 0.00 0.00 75.00 75.00 0.00 0.00}

file delete -force $work
cleanupTests
