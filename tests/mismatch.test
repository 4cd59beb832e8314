# Tests of tcl/mismatch.tcl: the generator, sigma by fin count, one copy per instance path,
# repeatability, and decks that must fail.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl mismatch.tcl]

# offsets of the device lines of an expanded text, by device name (first of each name in order)
proc mm_offsets {text} {
    set d [dict create]
    foreach l [split $text \n] {
        if {[regexp {^(N\S*)\s.*delvtrand=(\S+)$} $l -> n v]} { dict lappend d $n $v }
    }
    return $d
}
proc mm_sd {xs} {
    set n [llength $xs]; set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set s 0.0; foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    return [expr {sqrt($s/($n-1))}]
}

test gauss-reference {SplitMix64 of seed 0 gives the published first output} -body {
    mismatch::seed 0
    format %llX [mismatch::next64]
} -result E220A8397B1DCDAF
test gauss-known {seed 1 gives known normals (an independent implementation agrees)} -body {
    lmap x [mismatch::gauss 1 4] {format %.9f $x}
} -result {-0.028249746 -1.065617648 -0.227919523 0.083094168}
test gauss-moments {4000 draws: mean near 0, sigma near 1} -body {
    set g [mismatch::gauss 7 4000]
    set m [expr {[tcl::mathop::+ {*}$g]/4000.0}]
    list [expr {abs($m) < 0.05}] [expr {abs([mm_sd $g] - 1.0) < 0.05}]
} -result {1 1}
test gauss-seeds {seeds 1 and 2 differ} -body {
    expr {[mismatch::gauss 1 3] ne [mismatch::gauss 2 3]}
} -result 1
test gauss-badseed {a negative seed fails} -body {
    mismatch::gauss -1 3
} -returnCodes error -match glob -result {*not a whole number*}

set pair {
* two devices of 1 and 4 fins
.subckt pair a b
N1 a b 0 0 nmos_lvt l=20n nfin=1
N4 b a 0 0 pmos_lvt l=20n nfin=4   $ four fins
.ends pair
}
set many ""
for {set i 0} {$i < 600} {incr i} { append many "x$i a$i b$i pair\n" }
test sigma-fins {a 4-fin device spreads half as much as a 1-fin device, sigma of the 1-fin is avt1} -body {
    lassign [mismatch::expand $pair $many 3 0.015] cells
    set o [mm_offsets $cells]
    set s1 [mm_sd [dict get $o N1]]; set s4 [mm_sd [dict get $o N4]]
    list [llength [dict get $o N1]] [expr {abs($s1/0.015 - 1) < 0.1}] [expr {abs($s4/$s1 - 0.5) < 0.07}]
} -result {600 1 1}
test sigma-avt1 {avt1 doubled doubles every offset} -body {
    lassign [mismatch::expand $pair "x1 a b pair\n" 5 0.015] c1
    lassign [mismatch::expand $pair "x1 a b pair\n" 5 0.030] c2
    lmap a [dict get [mm_offsets $c1] N4] b [dict get [mm_offsets $c2] N4] {format %.6f [expr {$b/$a}]}
} -result 2.000000

set nest {
.subckt inner a y
N1 y a 0 0 nmos_lvt l=20n nfin=2
Rw a y {100*rscale}
.ends inner
.subckt outer a y
xi1 a m inner
xi2 m y inner
Cm m 0 {cw}
.ends outer
.subckt rc a
R1 a 0 1k
.ends rc
}
test copies-paths {two instances of a parent give four copies of the child with unequal offsets} -body {
    lassign [mismatch::expand $nest "xa in mid outer\nxb mid out outer\nxr out rc\n" 1 0.015] cells body
    set v [dict get [mm_offsets $cells] N1]
    list [regexp -all -line {^\.subckt inner__mc} $cells] [regexp -all -line {^\.subckt outer__mc} $cells] \
        [llength [lsort -unique $v]] [string match "*xr out rc*" $body] [regexp -all {^\* xb\.xi2$} [join [split $cells \n] "\n"]]
} -result {4 2 4 1 0}
test copies-names {the body's instances point at their own copies, the path is written above each} -body {
    lassign [mismatch::expand $nest "xa in mid outer\nxb mid out outer\n" 1 0.015] cells body
    list [lsort [regexp -all -inline {outer__mc\d+} $body]] [regexp -line {^\* xb\.xi2$} $cells]
} -result {{outer__mc1 outer__mc4} 1}
test repeat-seed {the same seed gives the same netlist; another seed another} -body {
    set a [mismatch::expand $nest "xa in mid outer\n" 9 0.015]
    set b [mismatch::expand $nest "xa in mid outer\n" 9 0.015]
    set c [mismatch::expand $nest "xa in mid outer\n" 10 0.015]
    list [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1 0}
test kit-line {a kit line with coordinates and a continuation keeps its fields and gains the offset} -body {
    set k ".subckt INVx1 VSS VDD A Y\nNM0 Y A VSS VSS nmos_lvt l=2e-08\n+ nfin=3 \$x=0.071 \$y=0.027\n.ends INVx1\n"
    lassign [mismatch::expand $k "x1 0 vdd a y INVx1\n" 1 0.015] cells
    regexp -line {^NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=3 delvtrand=\S+$} $cells
} -result 1
test top-device {a device in the body gets its offset too} -body {
    lassign [mismatch::expand "" "N1 d g 0 0 nmos_lvt l=20n nfin=1\n" 1 0.015] cells body
    expr {[dict get [mm_offsets $body] N1] == [format %.6e [expr {0.015*[lindex [mismatch::gauss 1 1] 0]}]]}
} -result 1

test fail-nfin {a device without nfin fails} -body {
    mismatch::expand ".subckt s a\nN1 a a 0 0 nmos_lvt l=20n\n.ends s\n" "x1 a s\n" 1 0.015
} -returnCodes error -match glob -result {*N1 has no nfin*}
test fail-missing {an instance of a missing subcircuit fails} -body {
    mismatch::expand $nest "xa in mid outer\nxq a b nosuch\n" 1 0.015
} -returnCodes error -match glob -result {*missing subcircuit nosuch*}
test fail-missing-deep {a missing subcircuit below a parent fails} -body {
    mismatch::expand ".subckt p a\nx1 a gone\n.ends p\n" "xp a p\n" 1 0.015
} -returnCodes error -match glob -result {*missing subcircuit gone*}
test fail-include {an include in the cells fails: its devices would escape} -body {
    mismatch::expand ".include kit.sp\n$nest" "xa in mid outer\n" 1 0.015
} -returnCodes error -match glob -result {*devices escape*}
test fail-twice {a device that already has an offset fails} -body {
    mismatch::expand "" "N1 d g 0 0 nmos_lvt nfin=1 delvtrand=0.01\n" 1 0.015
} -returnCodes error -match glob -result {*already has delvtrand*}
test fail-ends {a subcircuit without .ends fails} -body {
    mismatch::expand ".subckt s a\nN1 a a 0 0 nmos_lvt nfin=1\n" "x1 a s\n" 1 0.015
} -returnCodes error -match glob -result {*has no .ends*}

test real-vernier {the Vernier parent over its leaf files: 9 stage and 8 arbiter copies and its own devices, every device offset} -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set net [makeFile "" mm_cells.sp]
    set fh [open $net w]
    foreach f {vernier_stage.sp sa_arbiter.sp} {
        set in [open [file join [spice::root] spice $f] r]; puts $fh [read $in]; close $in
    }
    close $fh
    set ::env(SIGNOFF_NETLIST) $net
} -body {
    lassign [mismatch::expand [mismatch::sources {vernier.sp}] "xv vdd 0 s f q7 q6 q5 q4 q3 q2 q1 q0 vernier\n" 4 0.015] cells body
    set ndev 0; set nbare 0; set inside 0
    foreach f {vernier_stage sa_arbiter vernier} {
        set in [open [file join [spice::root] spice $f.sp] r]; set nd($f) [regexp -all -line {^N} [read $in]]; close $in
    }
    foreach l [split $cells \n] {
        if {[string match ".subckt *__mc*" $l]} { set inside 1 }
        if {[string match ".ends *" $l]} { set inside 0 }
        if {$inside && [string match N* $l]} { incr ndev; if {![string match *delvtrand=* $l]} { incr nbare } }
    }
    list [regexp -all -line {^\.subckt vernier_stage__mc} $cells] [regexp -all -line {^\.subckt sa_arbiter__mc} $cells] \
        [expr {$ndev - 9*$nd(vernier_stage) - 8*$nd(sa_arbiter) - $nd(vernier)}] $nbare [regexp -line {^\* xv\.xar7$} $cells]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST); array set ::env $saved; unset -nocomplain nd
    removeFile mm_cells.sp
} -result {9 8 0 0 1}

cleanupTests
