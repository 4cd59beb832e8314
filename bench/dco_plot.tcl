# dco_plot: DCO tuning curves as a small PNG
# no plotting tool installed: rasterised here, written with zlib
package require Tcl 8.6
lassign $argv out label
set series [lrange $argv 2 end]
if {$out eq "" || $label eq "" || [llength $series] == 0} {
    error "usage: dco_plot.tcl OUT.png LABEL corner=table.csv ..."
}
set W 480; set H 320
set X0 52; set X1 [expr {$W - 12}]; set Y0 [expr {$H - 34}]; set Y1 22
set fmin 0.0; set fmax 9.0
# picture: one byte per pixel, palette index
set img [lrepeat [expr {$W * $H}] 0]
proc px {x y c} {
    global img W H
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= $W || $y >= $H} return
    lset img [expr {$y * $W + $x}] $c
}
proc line {xa ya xb yb c} {
    set n [expr {int(max(abs($xb - $xa), abs($yb - $ya))) + 1}]
    for {set i 0} {$i <= $n} {incr i} {
        px [expr {$xa + ($xb - $xa) * $i / double($n)}] [expr {$ya + ($yb - $ya) * $i / double($n)}] $c
    }
}
# 5x7 font: each glyph is 7 rows of 5 bits
array set G {
    0 {14 17 19 21 25 17 14} 1 {4 12 4 4 4 4 14} 2 {14 17 1 2 4 8 31} 3 {31 2 4 2 1 17 14}
    4 {2 6 10 18 31 2 2} 5 {31 16 30 1 1 17 14} 6 {6 8 16 30 17 17 14} 7 {31 1 2 4 8 8 8}
    8 {14 17 17 14 17 17 14} 9 {14 17 17 15 1 2 12} . {0 0 0 0 0 12 12} , {0 0 0 0 12 4 8}
    - {0 0 0 31 0 0 0} : {0 12 12 0 12 12 0} ( {2 4 8 8 8 4 2} ) {8 4 2 2 2 4 8} / {1 1 2 4 8 16 16}
    = {0 0 31 0 31 0 0} " " {0 0 0 0 0 0 0}
    a {0 0 14 1 15 17 15} b {16 16 22 25 17 17 30} c {0 0 14 16 16 17 14} d {1 1 13 19 17 17 15}
    e {0 0 14 17 31 16 14} f {6 9 8 28 8 8 8} g {0 15 17 17 15 1 14} h {16 16 22 25 17 17 17}
    i {4 0 12 4 4 4 14} k {16 16 18 20 24 20 18} l {12 4 4 4 4 4 14} m {0 0 26 21 21 17 17}
    n {0 0 22 25 17 17 17} o {0 0 14 17 17 17 14} p {0 0 30 17 30 16 16} q {0 0 13 19 15 1 1}
    r {0 0 22 25 16 16 16} s {0 0 14 16 14 1 30} t {8 8 28 8 8 9 6} u {0 0 17 17 17 19 13}
    v {0 0 17 17 17 10 4} w {0 0 17 17 21 21 10} x {0 0 17 10 4 10 17} y {0 0 17 17 15 1 14}
    z {0 0 31 2 4 8 31} A {14 17 17 31 17 17 17} C {14 17 16 16 16 17 14} D {28 18 17 17 17 18 28}
    G {14 17 16 23 17 17 15} H {17 17 17 31 17 17 17} M {17 27 21 21 17 17 17} O {14 17 17 17 17 17 14}
    S {15 16 16 14 1 1 30} T {31 4 4 4 4 4 4}
}
proc text {x y s c} {
    global G
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    foreach ch [split $s ""] {
        if {![info exists G($ch)]} { error "dco_plot: no glyph for '$ch'" }
        set r 0
        foreach bitsrow $G($ch) {
            for {set k 0} {$k < 5} {incr k} {
                if {($bitsrow >> (4 - $k)) & 1} { px [expr {$x + $k}] [expr {$y + $r}] $c }
            }
            incr r
        }
        incr x 6
    }
}
proc sx {b} { global X0 X1; expr {$X0 + ($X1 - $X0) * $b / 63.0} }
proc sy {f} { global Y0 Y1 fmin fmax; expr {$Y0 - ($Y0 - $Y1) * ($f - $fmin) / ($fmax - $fmin)} }
# palette: 0 white, 1 black, 2 grey, 3 tt blue, 4 ss red, 5 ff green
set pal {255 255 255  0 0 0  200 200 200  30 80 200  200 40 40  20 150 60}
# grid and axes
for {set f 0} {$f <= 9} {incr f} {
    line $X0 [sy $f] $X1 [sy $f] 2
    text [expr {$X0 - 10}] [expr {[sy $f] - 3}] $f 1
}
foreach b {0 16 32 48 63} {
    line [sx $b] $Y0 [sx $b] $Y1 2
    text [expr {[sx $b] - 3 * [string length $b]}] [expr {$Y0 + 5}] $b 1
}
line $X0 $Y0 $X1 $Y0 1; line $X0 $Y0 $X0 $Y1 1
text [expr {($X0 + $X1) / 2 - 50}] [expr {$H - 14}] "band (logic code)" 1
text 4 8 "f GHz" 1
text [expr {$X0 + 40}] 6 $label 1
set colour [dict create tt 3 ss 4 ff 5]
set lx [expr {$X1 - 70}]; set ly [expr {$Y1 + 8}]
foreach s $series {
    lassign [split $s =] corner file
    if {![dict exists $colour $corner]} { error "dco_plot: unknown corner '$corner'" }
    set c [dict get $colour $corner]
    set fh [open $file r]; set rows [split [string trim [read $fh]] \n]; close $fh
    set lo [dict create]; set hi [dict create]; set mid {}
    foreach r $rows {
        if {[string match #* $r] || [string match band* $r]} continue
        set f [split $r ,]
        if {[llength $f] != 4} { error "dco_plot: $file: bad row '$r'" }
        foreach x $f {
            if {![string is double -strict $x]} { error "dco_plot: $file: '$x' is not a number" }
        }
        lassign $f b a t g
        if {$a == 0 && $t == 0} { dict set lo $b $g } elseif {$a == 31 && $t == 32} { dict set hi $b $g } else { lappend mid [list $b $g] }
    }
    set bars {}
    foreach b [lsort -integer [dict keys $lo]] {
        if {[dict exists $hi $b]} { lappend bars [list $b [dict get $lo $b] [dict get $hi $b]] }
    }
    if {[llength $bars] < 2} { error "dco_plot: $file has fewer than two bands at both ends" }
    foreach p $bars {
        lassign $p b l h
        line [sx $b] [sy $l] [sx $b] [sy $h] $c
        line [expr {[sx $b] - 2}] [sy $l] [expr {[sx $b] + 2}] [sy $l] $c
        line [expr {[sx $b] - 2}] [sy $h] [expr {[sx $b] + 2}] [sy $h] $c
    }
    foreach p1 [lrange $bars 0 end-1] p2 [lrange $bars 1 end] {
        if {[lindex $p2 0] != [lindex $p1 0] + 1} continue
        line [sx [lindex $p1 0]] [sy [lindex $p1 1]] [sx [lindex $p2 0]] [sy [lindex $p2 1]] $c
        line [sx [lindex $p1 0]] [sy [lindex $p1 2]] [sx [lindex $p2 0]] [sy [lindex $p2 2]] $c
    }
    # other code points (the carries at mid codes, the 4 GHz codes): small crosses
    foreach p $mid {
        lassign $p b g
        line [expr {[sx $b] - 2}] [expr {[sy $g] - 2}] [expr {[sx $b] + 2}] [expr {[sy $g] + 2}] $c
        line [expr {[sx $b] - 2}] [expr {[sy $g] + 2}] [expr {[sx $b] + 2}] [expr {[sy $g] - 2}] $c
    }
    line $lx [expr {$ly + 3}] [expr {$lx + 14}] [expr {$ly + 3}] $c
    text [expr {$lx + 18}] $ly $corner $c
    incr ly 10
}
# PNG: 8-bit palette
proc chunk {type data} {
    set crc [zlib crc32 $type$data]
    return [binary format I [string length $data]]$type$data[binary format I $crc]
}
set raw ""
for {set y 0} {$y < $H} {incr y} {
    append raw [binary format c 0] [binary format c* [lrange $img [expr {$y * $W}] [expr {$y * $W + $W - 1}]]]
}
set png [binary format H* 89504e470d0a1a0a]
append png [chunk IHDR [binary format IIccccc $W $H 8 3 0 0 0]]
append png [chunk PLTE [binary format c* $pal]]
append png [chunk IDAT [zlib compress $raw 9]]
append png [chunk IEND ""]
set fh [open $out wb]; puts -nonewline $fh $png; close $fh
