# One set of the TDC bench's conversions (tt, transistor schematic) and its calibration, decoded
# by the Tcl decoder (tcl/tdcmeas.tcl) and by rtl/tdc_decode.sv in Icarus: the codes must be equal.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl tdcmeas.tcl]
set cases [file join $root tests cases]
set work [file join [temporaryDirectory] tdc_decode_equal-[pid]]
file mkdir $work

# Calibration file written by the bench: "name = value" lines (kcf, delta_ps, first, off_cC_pP).
proc read_cal {file} {
    if {![file exists $file]} { error "read_cal: $file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set cal [dict create off [dict create]]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> k v] || ![string is double -strict $v]} {
            error "read_cal: $file: '$line' is not name = number"
        }
        if {[regexp {^off_c(\d)_p(\d)$} $k -> cc pp]} { dict set cal off "$cc,$pp" $v } else { dict set cal $k $v }
    }
    foreach k {kcf first} { if {![dict exists $cal $k]} { error "read_cal: $file has no $k" } }
    if {[dict size [dict get $cal off]] != 10} { error "read_cal: $file has [dict size [dict get $cal off]] offsets, not 10" }
    return $cal
}

# The calibration in the logic's formats: K_cf Q3.8, offsets Q4.6 (signed, 10 bits).
proc qcal {cal} {
    set k [expr {int(round([dict get $cal kcf] * 256))}]
    set off {}
    foreach cc {0 1 2 3 4} { foreach pp {0 1} { lappend off [expr {int(round([dict get $cal off "$cc,$pp"] * 64))}] } }
    set r0 [expr {int(round([dict get $cal first] * 64))}]
    foreach v [concat $off $r0] { if {$v < -512 || $v > 511} { error "qcal: offset $v does not fit Q4.6" } }
    if {$k < 0 || $k > 2047} { error "qcal: K_cf $k does not fit Q3.8" }
    return [list $k $off $r0]
}

# Tcl decode of every conversion: "p c cc f d" with d (Q10.6) in the logic's integer arithmetic,
# each d also checked against the real-valued tdcmeas::fine within the formats' rounding.
proc tcl_codes {convs cal fine_en} {
    lassign [qcal $cal] k off r0
    set out {}
    foreach cv $convs {
        lassign $cv t m qm qr
        set dec [tdcmeas::decode $m $qm $qr]
        set C [dict get $dec C]; set P [dict get $dec P]
        set cq [expr {($C * $k + 2) >> 2}]
        if {$fine_en} {
            set o [lindex $off [expr {2*[dict get $dec c] + [dict get $dec par]}]]
            if {$P == 0} { incr o $r0 }
            set d [expr {$cq + 64*[dict get $dec f] - $o}]
            set D [tdcmeas::fine $dec $cal]
            if {abs($d/64.0 - $D) > $C/512.0 + 3/128.0} { error "tcl_codes: Q10.6 code [expr {$d/64.0}] is off the real code $D at $t ps" }
        } else {
            set d [expr {$cq + ($k >> 3)}]
        }
        lappend out [list $P [dict get $dec c] $C [dict get $dec f] $d]
    }
    return $out
}

# Icarus decode: a harness reads the constants and the raw bits and prints "p c cc f d".
proc rtl_codes {convs cal fine_en} {
    global root work
    lassign [qcal $cal] k off r0
    set vf [file join $work vectors.txt]
    set fh [open $vf w]
    puts $fh "$k [join $off] $r0 [llength $convs]"
    foreach cv $convs { lassign $cv t m qm qr; puts $fh "$fine_en [join $m] [join $qm] [join $qr]" }
    close $fh
    set sv [file join $work harness.sv]
    set fh [open $sv w]
    puts $fh {`timescale 1ps/1fs
module tdc_decode_equal_tb;
  logic fine_en; logic [3:0] m; logic [5:1] qm; logic [7:0] qr;
  logic [10:0] kcf; logic [9:0][9:0] off; logic [9:0] off_r0;
  logic [4:0] p; logic [2:0] c; logic [6:0] cc; logic [3:0] f; logic signed [15:0] d; logic signed [11:0] fr;
  integer fd, n, i, j, v, b[0:17];
  tdc_decode dut(.*);
  initial begin
    fd = $fopen(`VEC, "r");
    if ($fscanf(fd, "%d", v) != 1) $fatal(1, "no K_cf"); kcf = 11'(v);
    for (i = 0; i < 10; i++) begin if ($fscanf(fd, "%d", v) != 1) $fatal(1, "no offset"); off[i] = 10'(v); end
    if ($fscanf(fd, "%d", v) != 1) $fatal(1, "no off_r0"); off_r0 = 10'(v);
    if ($fscanf(fd, "%d", n) != 1) $fatal(1, "no count");
    for (i = 0; i < n; i++) begin
      for (j = 0; j < 18; j++) if ($fscanf(fd, "%d", b[j]) != 1) $fatal(1, "short vector %0d", i);
      fine_en = b[0]; m = {b[1][0], b[2][0], b[3][0], b[4][0]};
      qm = {b[5][0], b[6][0], b[7][0], b[8][0], b[9][0]};
      qr = {b[10][0], b[11][0], b[12][0], b[13][0], b[14][0], b[15][0], b[16][0], b[17][0]};
      #1 $display("CODE %0d %0d %0d %0d %0d", p, c, cc, f, d);
    end
    $display("DONE");
    $finish;
  end
endmodule}
    close $fh
    set vvp [file join $work harness.vvp]
    exec iverilog -g2012 "-DVEC=\"$vf\"" -s tdc_decode_equal_tb -o $vvp [file join $root rtl tdc_decode.sv] $sv
    set out {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^CODE (.*)$} $line -> x]} { lappend out $x }
    }
    if {[llength $out] != [llength $convs]} { error "rtl_codes: [llength $out] codes for [llength $convs] conversions" }
    return $out
}

set convs [tdcmeas::read_conversions [file join $cases tdc_bench_tt.txt]]
set cal [read_cal [file join $cases tdc_bench_tt_cal.txt]]

test equal-case-size {the case holds a whole bench run (start, every boundary bracketed, end)} -body {
    expr {[llength $convs] >= 40}
} -result 1
test equal-fine {fine mode: Tcl and SV give equal P, c, C, f and D for every conversion} -body {
    set a [tcl_codes $convs $cal 1]; set b [rtl_codes $convs $cal 1]
    set bad {}
    foreach x $a y $b cv $convs { if {$x ne $y} { lappend bad "[lindex $cv 0] ps: tcl {$x} sv {$y}" } }
    list [llength $a] [lrange $bad 0 4]
} -result [list [llength $convs] {}]
test equal-coarse {coarse mode: equal codes, the Vernier ignored} -body {
    set a [tcl_codes $convs $cal 0]; set b [rtl_codes $convs $cal 0]
    set bad {}
    foreach x $a y $b cv $convs { if {$x ne $y} { lappend bad "[lindex $cv 0] ps: tcl {$x} sv {$y}" } }
    lrange $bad 0 4
} -result {}
test equal-sees-offsets {the comparison sees an offset: doubling off(0,0) changes a code} -body {
    set c2 $cal
    dict set c2 off 0,0 [expr {2*[dict get $cal off 0,0] + 1.0}]
    expr {[tcl_codes $convs $c2 1] ne [rtl_codes $convs $cal 1]}
} -result 1
test equal-garbled-cal {a calibration without its offsets fails} -body {
    set f [makeFile "kcf = 3.5\nfirst = 0.1\n" badcal.txt]
    read_cal $f
} -returnCodes error -match glob -result {*0 offsets, not 10*}
test equal-missing {a missing conversions file fails} -body {
    tdcmeas::read_conversions [file join $cases tdc_bench_none.txt]
} -returnCodes error -match glob -result {*missing*}

file delete -force $work
cleanupTests
