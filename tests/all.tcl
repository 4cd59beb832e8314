# Runs every tcltest file under tests/ and exits 1 on any failed test or a file that errs.
package require tcltest 2.5
namespace import ::tcltest::*
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tcltest-[pid]]
file mkdir $tmp
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $tmp -singleproc 1 \
    -file {*.test} {*}$argv
set ::total {0 0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total [list $numTests(Total) $numTests(Passed) $numTests(Failed)]
}
runAllTests
lassign $::total n p f
set errs [llength $::tcltest::failFiles]
puts "tcltest: $p passed, $f failed"
if {$f > 0 || $errs > 0 || $n == 0} { exit 1 }
