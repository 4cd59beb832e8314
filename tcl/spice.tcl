# spice: run ngspice decks from a bench script and read their output
package require Tcl 8.6
namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Project root (the folder above tcl/).
proc spice::root {} { variable root; return $root }

# Value of SIGNOFF_<NAME>; error if it is not set or empty.
proc spice::env {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "spice::env: $key is not set (run the bench through signoff)"
    }
    return $::env($key)
}

# The corner as a dict: corner, process, vdd, temp, rscale, cscale, cw, avt1, mc_samples.
# The process must be one the kit ships (tt, ss, ff).
proc spice::corner {} {
    set d [dict create]
    foreach k {corner process vdd temp rscale cscale cw avt1 mc_samples} {
        dict set d $k [spice::env $k]
    }
    if {[dict get $d process] ni {tt ss ff}} {
        error "spice::corner: process '[dict get $d process]' is not one of the kit's (tt ss ff)"
    }
    return $d
}

# Most ngspice runs a bench keeps at once: `n`, or fewer where BENCH_JOBS says so (a run beside
# other work). Only the concurrency changes; the decks and their order stay the same.
proc spice::jobs {n} {
    if {![info exists ::env(BENCH_JOBS)] || $::env(BENCH_JOBS) eq ""} { return $n }
    set j $::env(BENCH_JOBS)
    if {![string is integer -strict $j] || $j < 1} {
        error "spice::jobs: BENCH_JOBS = '$j' is not a count of 1 or more"
    }
    return [expr {min($n, $j)}]
}

# Path of the compiled BSIM-CMG model (built from the kit's Verilog-A by `make osdi`).
proc spice::osdi {} {
    set f [file join [spice::root] build osdi bsimcmg.osdi]
    if {![file exists $f]} { error "spice::osdi: $f is missing: run `make osdi`" }
    return $f
}

# Text of a deck: title, corner header, leaf cells, parents (paths under spice/), body,
# and a control block that loads the device model first. `control` is the list of
# control lines (tran, wrdata, ...). Options default to KLU and one thread.
proc spice::deck {title parents body control {options ""}} {
    set hdr [spice::env header]
    set net [spice::env netlist]
    foreach f [list $hdr $net] {
        if {![file exists $f]} { error "spice::deck: $f is missing" }
    }
    set lines [list "* $title" ".include $hdr" ".include $net"]
    foreach p $parents {
        set f [file join [spice::root] spice $p]
        if {![file exists $f]} { error "spice::deck: parent $f is missing" }
        lappend lines ".include $f"
    }
    lappend lines ".option klu $options" $body ".control" "pre_osdi [spice::osdi]" \
        "set num_threads=1"
    foreach c $control { lappend lines $c }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# CPU seconds that this bench's ngspice runs took (user + system of the children), summed.
namespace eval spice { variable cpu 0.0 }
proc spice::add_cpu {file} {
    variable cpu
    if {![file exists $file]} { error "spice::add_cpu: $file is missing" }
    set fh [open $file r]; set lines [split [string trim [read $fh]] \n]; close $fh
    # `times` prints the shell's own times, then its children's: "0m1.020s 0m0.046s".
    set child [lindex $lines end]
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} $child -> um us sm ss]} {
        error "spice::add_cpu: '$child' in $file is not a time"
    }
    set cpu [expr {$cpu + 60*$um + $us + 60*$sm + $ss}]
    return $cpu
}

# Print the bench's CPU time as a figure, in minutes.
proc spice::report_cpu {} {
    variable cpu
    spice::figure cpu_min [format %.2f [expr {$cpu / 60.0}]]
}

# Write `text` to DIR/NAME.sp, run ngspice on it in DIR, return the log. Errors when
# ngspice exits non-zero, when its log shows an error or an aborted analysis, or when a
# data file named in `expect` was not written. `allow` lists regular expressions of log lines
# that the caller judges itself (it must count and report them); every other error line fails.
proc spice::run {dir name text {expect {}} {allow {}}} {
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    foreach e $expect { file delete -force [file join $dir $e] }
    set rc [catch {exec -ignorestderr sh -c \
        "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2>&1; r=\$?; times > '$name.cpu'; exit \$r"} msg]
    spice::add_cpu [file join $dir $name.cpu]
    set fh [open $log r]; set out [read $fh]; close $fh
    if {$rc} { error "spice::run: ngspice failed on $deck ($msg); see $log" }
    foreach pat {
        {[Ee]rror[ :]} {[Tt]imestep too small} {aborted} {simulation\(s\) aborted}
        {[Ff]atal} {no such} {[Cc]ould not find} {unknown subckt} {[Uu]nable to find}
        {singular matrix} {[Mm]easure.*failed} {[Uu]nable to open} {mismatched XSPICE}
    } {
        foreach line [regexp -all -line -inline -- "^.*$pat.*\$" $out] {
            set ok 0
            foreach a $allow { if {[regexp -- $a $line]} { set ok 1 } }
            if {!$ok} { error "spice::run: $deck: '[string range $line 0 300]'; see $log" }
        }
    }
    foreach e $expect {
        if {![file exists [file join $dir $e]]} {
            error "spice::run: $deck wrote no $e; see $log"
        }
    }
    return $out
}

# Read a file written by ngspice's wrdata with `set wr_singlescale` and `set wr_vecnames`:
# a header line of names, then rows of numbers. Returns a dict name -> list of values.
# Errors on a missing file, no header, a short row or a field that is not a number.
proc spice::read_wrdata {file} {
    if {![file exists $file]} { error "spice::read_wrdata: $file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} { error "spice::read_wrdata: $file has no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} { error "spice::read_wrdata: $file has no header of names" }
    foreach n $names { set col($n) {} }
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != [llength $names]} {
            error "spice::read_wrdata: $file line $ln has [llength $f] fields, not [llength $names]"
        }
        foreach n $names v $f {
            if {![spice::isnum $v]} {
                error "spice::read_wrdata: $file line $ln: '$v' is not a number"
            }
            lappend col($n) $v
        }
    }
    set d [dict create]
    foreach n $names { dict set d $n $col($n) }
    return $d
}

# Times at which the waveform (t, v) crosses `level`, by linear interpolation.
# dir: rise, fall or both. Errors on lists of unequal length or fewer than two points.
proc spice::crossings {t v level {dir rise}} {
    if {[llength $t] != [llength $v]} { error "spice::crossings: [llength $t] times, [llength $v] values" }
    if {[llength $t] < 2} { error "spice::crossings: fewer than two points" }
    if {$dir ni {rise fall both}} { error "spice::crossings: direction '$dir' is not rise, fall or both" }
    set out {}
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set dn [expr {$v0 > $level && $v1 <= $level}]
        if {($up && $dir ne "fall") || ($dn && $dir ne "rise")} {
            lappend out [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $out
}

# A parameter file: "NAME = number" lines, '#' comments. Returns a dict. Errors on a missing
# file, a line that doesn't parse, a name given twice or a name of `keys` that is missing.
proc spice::read_params {file keys} {
    if {![file exists $file]} { error "spice::read_params: $file is missing" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set d [dict create]; set ln 0
    foreach line [split $text \n] {
        incr ln
        regsub {#.*$} $line {} line
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v] || ![spice::isnum $v]} {
            error "spice::read_params: $file:$ln: not NAME = number: '[string trim $line]'"
        }
        if {[dict exists $d $k]} { error "spice::read_params: $file:$ln: $k given twice" }
        dict set d $k $v
    }
    foreach k $keys { if {![dict exists $d $k]} { error "spice::read_params: $file has no $k" } }
    return $d
}

# True for a finite number (Tcl reads "nan" and "inf" as doubles; these are not figures).
proc spice::isnum {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[string match -nocase *nan* $v] || [string match -nocase *inf* $v]} { return 0 }
    return 1
}

# Print a figure the way signoff reads it: "name = number". Errors on a non-number.
proc spice::figure {name value} {
    if {![spice::isnum $value]} { error "spice::figure: $name = '$value' is not a number" }
    puts "$name = $value"
}

package provide spice 1.0
