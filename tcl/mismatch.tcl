# mismatch: a threshold offset on every device of a deck, for the fixed-seed mismatch runs
package require Tcl 8.6
# spice.tcl once only: sourcing it again would zero the bench's CPU count
if {![llength [info commands spice::deck]]} { source [file join [file dirname [file normalize [info script]]] spice.tcl] }
namespace eval mismatch {
    variable state 0
    variable spare {}
}

# SplitMix64 ("Fast splittable pseudorandom number generators", Steele, Lea and Flood, 2014):
# add 0x9E3779B97F4A7C15 to the state, then two xor-shift-multiply rounds and a last xor-shift.
# 64-bit integer arithmetic only, so a seed gives the same numbers on every machine.
proc mismatch::seed {seed} {
    variable state; variable spare
    if {![string is entier -strict $seed] || $seed < 0} { error "mismatch: seed '$seed' is not a whole number >= 0" }
    set state [expr {$seed & 0xFFFFFFFFFFFFFFFF}]
    set spare {}
}
proc mismatch::next64 {} {
    variable state
    set m 0xFFFFFFFFFFFFFFFF
    set state [expr {($state + 0x9E3779B97F4A7C15) & $m}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $m}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $m}]
    return [expr {$z ^ ($z >> 31)}]
}

# uniform in (0, 1): the top 53 bits, centred in their interval (never 0, never 1)
proc mismatch::uniform {} {
    return [expr {(([mismatch::next64] >> 11) + 0.5) / 9007199254740992.0}]
}

# standard normal by Box-Muller, the sine of each pair kept for the next draw
proc mismatch::normal {} {
    variable spare
    if {$spare ne ""} { set z $spare; set spare {}; return $z }
    set u1 [mismatch::uniform]; set u2 [mismatch::uniform]
    set r [expr {sqrt(-2.0*log($u1))}]
    set a [expr {2.0*acos(-1.0)*$u2}]
    set spare [expr {$r*sin($a)}]
    return [expr {$r*cos($a)}]
}

# n standard normal numbers of seed `seed`
proc mismatch::gauss {seed n} {
    mismatch::seed $seed
    if {![string is entier -strict $n] || $n < 0} { error "mismatch::gauss: count '$n' is not a whole number >= 0" }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [mismatch::normal] }
    return $out
}

# logical lines of netlist text: continuations joined, comment lines, inline comments (a `$` after
# white space, as the kit cells' `$x=` coordinates) and blank lines dropped
proc mismatch::lines {text} {
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s\$.*$} $l {} l
        if {[string index $l 0] eq "+"} {
            if {![llength $out]} { error "mismatch: a continuation line '$l' with no line before it" }
            lset out end "[lindex $out end] [string trim [string range $l 1 end]]"
            continue
        }
        lappend out $l
    }
    return $out
}

# the subcircuit named by an instance line: the last field that is not name=value
proc mismatch::target {f} {
    for {set i [expr {[llength $f] - 1}]} {$i >= 2} {incr i -1} {
        if {[string first = [lindex $f $i]] < 0} { return $i }
    }
    error "mismatch: instance line '[join $f]' names no subcircuit"
}

# Subcircuits of `cells`: fills the array named `subv` (lower-case name -> {header lines}) and
# returns the lines outside any subcircuit.
proc mismatch::parse {cells subv} {
    upvar $subv sub
    set top {}; set cur ""
    foreach l [mismatch::lines $cells] {
        set f [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $f 0]]
        if {$k eq ".subckt"} {
            if {$cur ne ""} { error "mismatch: subcircuit [lindex $f 1] is defined inside $cur" }
            if {[llength $f] < 2} { error "mismatch: '.subckt' with no name" }
            set cur [string tolower [lindex $f 1]]
            if {[info exists sub($cur)]} { error "mismatch: subcircuit [lindex $f 1] is defined twice" }
            set sub($cur) [list [lrange $f 1 end] {}]
        } elseif {$k eq ".ends"} {
            if {$cur eq ""} { error "mismatch: '.ends' outside a subcircuit" }
            set cur ""
        } elseif {$k in {.include .inc .lib}} {
            error "mismatch: '$l' in the cells: pass the included file's text, or its devices escape"
        } elseif {$cur ne ""} {
            lset sub($cur) 1 [concat [lindex $sub($cur) 1] [list $l]]
        } else {
            lappend top $l
        }
    }
    if {$cur ne ""} { error "mismatch: subcircuit $cur has no .ends" }
    return $top
}

# a device line with its offset: sigma = avt1/sqrt(nfin)
proc mismatch::device {l avt1} {
    set f [regexp -all -inline {\S+} $l]
    set nfin ""
    foreach x $f {
        set kv [split [string tolower $x] =]
        if {[llength $kv] != 2} continue
        lassign $kv k v
        if {$k eq "delvtrand"} { error "mismatch: device [lindex $f 0] already has delvtrand" }
        if {$k eq "m"} { error "mismatch: device [lindex $f 0] has m=; its sigma would not be avt1/sqrt(nfin)" }
        if {$k eq "nfin"} { set nfin $v }
    }
    if {$nfin eq ""} { error "mismatch: device [lindex $f 0] has no nfin" }
    if {![string is double -strict $nfin] || $nfin <= 0} { error "mismatch: device [lindex $f 0] has nfin=$nfin" }
    set v [expr {$avt1/sqrt(double($nfin)) * [mismatch::normal]}]
    return "[join $f] delvtrand=[format %.6e $v]"
}

# true when subcircuit s or one below it has a device line
proc mismatch::hasdev {subv s {depth 0}} {
    upvar $subv sub
    if {$depth > 64} { error "mismatch: subcircuit $s instantiates itself" }
    foreach l [lindex $sub($s) 1] {
        set c [string tolower [string index $l 0]]
        if {$c eq "n"} { return 1 }
        if {$c eq "x"} {
            set f [regexp -all -inline {\S+} $l]
            set t [string tolower [lindex $f [mismatch::target $f]]]
            if {![info exists sub($t)]} { error "mismatch: instance [lindex $f 0] of $s: missing subcircuit [lindex $f end]" }
            if {[mismatch::hasdev sub $t [expr {$depth + 1}]]} { return 1 }
        }
    }
    return 0
}

# One line of the walk at instance path `path`: a device gets its offset, an instance of a
# subcircuit with devices a copy of its own (appended to the variable named `outv`).
proc mismatch::line {l path subv outv avt1} {
    upvar $subv sub; upvar $outv out
    set c [string tolower [string index $l 0]]
    if {$c eq "n"} { return [mismatch::device $l $avt1] }
    if {$c eq "m"} { error "mismatch: '[lindex $l 0]' is not a BSIM-CMG device (N...) and cannot carry delvtrand" }
    if {$c ne "x"} { return $l }
    set f [regexp -all -inline {\S+} $l]
    set i [mismatch::target $f]
    set t [string tolower [lindex $f $i]]
    if {![info exists sub($t)]} { error "mismatch: instance [lindex $f 0]: missing subcircuit [lindex $f $i]" }
    if {![mismatch::hasdev sub $t]} { return $l }
    set p [expr {$path eq "" ? [lindex $f 0] : "$path.[lindex $f 0]"}]
    if {[llength [split $p .]] > 64} { error "mismatch: hierarchy deeper than 64 at $p" }
    set name "[lindex $sub($t) 0 0]__mc[incr out(n)]"
    set hdr [lreplace [lindex $sub($t) 0] 0 0 $name]
    set body {}
    foreach x [lindex $sub($t) 1] { lappend body [mismatch::line $x $p sub out $avt1] }
    lappend out(text) "* $p" ".subckt [join $hdr]" {*}$body ".ends $name"
    return [join [lreplace $f $i $i $name]]
}

# Every subcircuit reached from `body` copied once per instance path (name__mcN, N in walk order)
# and every device line (N...) given delvtrand = avt1/sqrt(nfin) x a standard normal of seed
# `seed`, drawn in walk order: body lines in order, depth first. `cells` is the subcircuit text
# (the netlist's cells and the parents that a deck includes); the kit cells' devices count too.
# Returns {cells' body'}: cells' holds the original subcircuits and the copies. Errors on a
# device without nfin, a missing subcircuit, an .include in the cells, or a seed not >= 0.
proc mismatch::expand {cells body seed avt1} {
    if {![string is double -strict $avt1] || $avt1 < 0} { error "mismatch::expand: avt1 '$avt1' is not a number >= 0" }
    array set sub {}
    set top [mismatch::parse $cells sub]
    mismatch::seed $seed
    array set out {n 0 text {}}
    set nb {}
    foreach l [mismatch::lines $body] {
        set k [string tolower [lindex [regexp -all -inline {\S+} $l] 0]]
        if {$k eq ".subckt" || $k in {.include .inc .lib}} { error "mismatch::expand: '$l' in the body" }
        lappend nb [mismatch::line $l "" sub out $avt1]
    }
    set cl $top
    foreach s [lsort [array names sub]] {
        lappend cl ".subckt [join [lindex $sub($s) 0]]" {*}[lindex $sub($s) 1] ".ends [lindex $sub($s) 0 0]"
    }
    lappend cl {*}$out(text)
    return [list "[join $cl \n]\n" "[join $nb \n]\n"]
}

# The cells a deck would include: $SIGNOFF_NETLIST's text and the parents (files under spice/).
proc mismatch::sources {parents} {
    set net [spice::env netlist]
    set text ""
    foreach f [concat [list $net] [lmap p $parents {file join [spice::root] spice $p}]] {
        if {![file exists $f]} { error "mismatch::sources: $f is missing" }
        set fh [open $f r]; append text [read $fh] \n; close $fh
    }
    return $text
}

# A deck as spice::deck writes it, with the netlist and parents expanded by mismatch::expand
# for `seed` and `avt1` and put inline.
proc mismatch::deck {title parents body control options seed avt1} {
    set hdr [spice::env header]
    if {![file exists $hdr]} { error "mismatch::deck: $hdr is missing" }
    lassign [mismatch::expand [mismatch::sources $parents] $body $seed $avt1] cells nbody
    set lines [list "* $title (mismatch seed $seed, avt1 $avt1 V)" ".include $hdr" $cells \
        ".option klu $options" $nbody ".control" "pre_osdi [spice::osdi]" "set num_threads=1"]
    foreach c $control { lappend lines $c }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

package provide mismatch 1.0
