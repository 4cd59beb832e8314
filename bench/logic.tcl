# logic: the logic's self-checking Icarus bench
# exits non-zero only when the bench cannot run
package require Tcl 8.6

namespace eval logicbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Figures of a self-checking run's output: the `NAME = integer` lines asked for, and the count
# of PASS and FAIL lines. Errors when DONE is missing, a figure is missing, given twice or not an
# integer, or (with `fails_key`) when that figure disagrees with the number of FAIL lines.
proc logicbench::parse {text keys {fails_key ""}} {
    set out {}
    set pass 0; set fail 0; set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "PASS *" $line]} { incr pass; continue }
        if {[string match "FAIL *" $line]} { incr fail; continue }
        if {$line eq "DONE"} { set done 1; continue }
        if {[regexp {^([a-z_]+)\s*=\s*(\S+)$} $line -> k v] && $k in $keys} {
            if {[dict exists $out $k]} { error "logicbench::parse: $k given twice" }
            if {![string is integer -strict $v] || $v < 0} {
                error "logicbench::parse: $k = '$v' is not a count"
            }
            dict set out $k $v
        }
    }
    if {!$done} { error "logicbench::parse: the bench did not finish (no DONE)" }
    foreach k $keys {
        if {![dict exists $out $k]} { error "logicbench::parse: no $k in the bench's output" }
    }
    if {$fails_key ne ""} {
        if {$pass + $fail == 0} { error "logicbench::parse: the bench made no check" }
        if {[dict get $out $fails_key] != $fail} {
            error "logicbench::parse: $fails_key = [dict get $out $fails_key] but $fail FAIL lines"
        }
    }
    dict set out checks [expr {$pass + $fail}]
    return $out
}

# Build `top` from the logic, the model's TDC and the bench's SystemVerilog, run it in `dir`
# with a time limit; returns {output cpu_seconds}. Errors when the build or the run fails.
proc logicbench::run {dir top {limit 900}} {
    variable root
    file mkdir $dir
    set src [concat [lsort [glob [file join $root rtl *.sv]]] [file join $root model tdc_behav.sv] \
        [lsort [glob [file join $root bench logic *.sv]]]]
    set vvp [file join $dir $top.vvp]
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$src 2>@1} msg]} {
        if {![file exists $vvp] || [regexp -line {error|Error|ERROR} $msg]} {
            error "logicbench::run: $top does not build: $msg"
        }
    }
    set log [file join $dir $top.log]
    set cpu [file join $dir $top.cpu]
    set rc [catch {exec sh -c "cd '$dir' && timeout $limit vvp -n '$vvp' > '$log' 2>&1; r=\$?; times > '$cpu'; exit \$r"} msg]
    set fh [open $log r]; set out [read $fh]; close $fh
    if {$rc} { error "logicbench::run: $top failed or timed out ($msg); see $log" }
    set fh [open $cpu r]; set t [lindex [split [string trim [read $fh]] \n] end]; close $fh
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} $t -> um us sm ss]} {
        error "logicbench::run: '$t' in $cpu is not a time"
    }
    return [list $out [expr {60*$um + $us + 60*$sm + $ss}]]
}

# The run folder: signoff's, else build/<name>.
proc logicbench::dir {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { return $::env(SIGNOFF_DIR) }
    return [file join $root build $name]
}

proc logicbench::main {} {
    lassign [logicbench::run [logicbench::dir logic] tb_logic] out cpu
    foreach line [split $out \n] { if {[string match "FAIL *" $line] || [string match "NOTE *" $line]} { puts $line } }
    set f [logicbench::parse $out {failures cal_fail_cases} failures]
    foreach k {failures cal_fail_cases checks} { puts "$k = [dict get $f $k]" }
    puts "cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
}

if {[info exists argv0] && [file tail $argv0] eq "logic.tcl"} {
    if {[catch {logicbench::main} msg]} { puts stderr $msg; exit 1 }
}
