# loop_job.tcl -- one job of bench/loop.tcl in its own process, so that the loop's runs go in
# parallel: `tclsh bench/loop_job.tcl spice|dcochar|codes|tdcchar|model DIR ?NAME?`; DIR/result.txt or exit 1.
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here loop.tcl]

proc job {kind dir args} {
    file mkdir $dir
    file delete -force [file join $dir result.txt]
    set res [dict create backsteps 0]
    switch -- $kind {
        spice {
            lassign $args name
            set f [file join $dir $name.sp]
            if {![file exists $f]} { error "loop_job: $f is missing" }
            set fh [open $f r]; set text [read $fh]; close $fh
            file delete -force [file join $dir logic_cycles.log]
            set log [spice::run $dir $name $text {loop.dat} [loop::backstep_allow]]
            lassign [loop::backsteps $log] n mx
            if {$mx > 1e-12} { error "loop_job: the logic stepped back [format %.3g $mx] s in $name, more than 1 ps" }
            dict set res backsteps $n
            dict set res result {}
        }
        dcochar {
            source [file join $::here .. tcl dcochar.tcl]
            dict set res result [dcochar::measure $dir]
        }
        codes {
            source [file join $::here .. tcl dcochar.tcl]
            set fh [open [file join $dir in.txt] r]; set in [read $fh]; close $fh
            dict set res result [dcochar::codes_at $dir [dict get $in dco] [dict get $in f0]]
        }
        tdcchar {
            set lib [file join $::here .. tcl tdcchar.tcl]
            if {![file exists $lib]} { error "loop_job: $lib is missing" }
            source $lib
            dict set res result [tdcchar::measure $dir]
        }
        model {
            source [file join $::here .. tcl modelrun.tcl]
            set fh [open [file join $dir opts.txt] r]; set opts [read $fh]; close $fh
            dict set res result [llength [modelrun::run $dir $opts]]
        }
        default { error "loop_job: '$kind' is not a job" }
    }
    dict set res cpu_s $spice::cpu
    set fh [open [file join $dir result.txt] w]; puts $fh $res; close $fh
}

if {[catch {job {*}$argv} msg]} { puts stderr "loop_job: $msg"; exit 1 }
