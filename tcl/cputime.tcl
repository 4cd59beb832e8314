# cputime: CPU minutes of each bench in a signoff run, per corner
namespace eval cputime {}
proc cputime::scan {dir} {
    set rows {}
    foreach log [lsort [glob -nocomplain -directory $dir -- spec/*/*/command.log]] {
        set corner [file tail [file dirname $log]]
        set bench [file tail [file dirname [file dirname $log]]]
        set fh [open $log r]; set text [read $fh]; close $fh
        set v missing
        foreach {- x} [regexp -all -inline -line {^\s*cpu_min\s*=\s*(\S+)\s*$} $text] { set v $x }
        lappend rows [list $bench $corner $v]
    }
    if {![llength $rows]} { error "cputime: no bench logs under $dir/spec" }
    return $rows
}
if {[info exists argv0] && [file tail $argv0] eq "cputime.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh tcl/cputime.tcl build/signoff/NAME"; exit 2 }
    set total 0.0
    puts [format "%-12s %-8s %10s" bench corner cpu_min]
    foreach r [cputime::scan [lindex $argv 0]] {
        lassign $r b c v
        puts [format "%-12s %-8s %10s" $b $c $v]
        if {[string is double -strict $v]} { set total [expr {$total + $v}] }
    }
    puts [format "%-21s %10.1f" "total (benches that printed it)" $total]
}
