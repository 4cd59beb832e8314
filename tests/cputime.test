# Tests of tcl/cputime.tcl: reading each bench's cpu_min from a signoff run folder.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl cputime.tcl]

proc mklog {root bench corner text} {
    file mkdir [file join $root spec $bench $corner]
    set fh [open [file join $root spec $bench $corner command.log] w]; puts $fh $text; close $fh
}
test cputime-read {the last cpu_min of each log is read, per bench and corner} -setup {
    set d [makeDirectory run1]
    mklog $d dco tt "f_min_ghz = 1.2\ncpu_min = 7.50"
    mklog $d dco ss "cpu_min = 1\ncpu_min = 9.25"
    mklog $d tdc tt "fine_step_ps = 5.1"
} -body {
    cputime::scan $d
} -cleanup { removeDirectory run1 } -result {{dco ss 9.25} {dco tt 7.50} {tdc tt missing}}
test cputime-empty {a folder with no bench logs fails} -setup {
    set d [makeDirectory run2]
} -body {
    cputime::scan $d
} -cleanup { removeDirectory run2 } -returnCodes error -match glob -result {*no bench logs*}
cleanupTests
