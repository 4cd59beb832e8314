# Writes tests/cases/tdc_ideal.txt: the conversions of an ideal phase-scaled Vernier TDC with
# t_s = 22 ps, delta = 5 ps, margin m = 9 ps, start offset r0 = 4 ps, 5-stage ring at rest
# 1 0 1 0 1, over 0..550 ps in 1.1 ps steps. Where RRD falls within 2 ps after a p5 toggle the
# counter is read one count late (the capture the parity corrects). Run: tclsh tdc_gen.tcl
set ts 22.0; set dl 5.0; set m 9.0; set r0 4.0
proc gray {n} { set g [expr {$n ^ ($n >> 1)}]; return [list [expr {($g>>3)&1}] [expr {($g>>2)&1}] [expr {($g>>1)&1}] [expr {$g&1}]] }
set fh [open [file join [file dirname [info script]] tdc_ideal.txt] w]
puts $fh "# ideal TDC: t_s 22 ps, delta 5 ps, m 9 ps, r0 4 ps; t_ps m3..m0 qm5..qm1 qr7..qr0"
for {set i 0} {$i <= 500} {incr i} {
    set t [expr {$i * 1.1}]
    set x [expr {$t + $r0}]
    set N [expr {int(floor($x / $ts))}]
    set r [expr {$x - $N * $ts}]
    set P [expr {$N / 5}]; set c [expr {$N % 5}]
    set cnt $P
    if {$c == 0 && $P > 0 && $r < 2.0} { incr cnt -1 }
    set qm {}
    foreach k {5 4 3 2 1} rest {1 0 1 0 1} {
        set tog [expr {$P + ($k <= $c ? 1 : 0)}]
        lappend qm [expr {$rest ^ ($tog % 2)}]
    }
    set f [expr {int(floor(($r + $m) / $dl))}]
    if {$f > 8} { set f 8 }
    set qr {}
    for {set k 7} {$k >= 0} {incr k -1} { lappend qr [expr {$k < $f ? 1 : 0}] }
    puts $fh [format "%.2f %s %s %s" $t [join [gray $cnt]] [join $qm] [join $qr]]
}
close $fh
