# Tests of tcl/crossings.tcl on the wire-load report's made-up design (tests/cases/wireload_*.toml):
# bench alpha read by rows at every corner, beta by a row at tt alone. The runs are written here.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl crossings.tcl]
namespace eval crt {
    variable cases [file join $::here cases]
    variable lim [file join $cases wireload_limits.toml]
    variable conf [file join $cases wireload_config.toml]
    variable blocks {alpha "block A" beta "block B"}
}

proc crt::spit {file text} { file mkdir [file dirname $file]; set fh [open $file w]; puts -nonewline $fh $text; close $fh }
proc crt::plan {} { crossings::plan $crt::lim $crt::conf $crt::blocks }
proc crt::where {name} {
    set x [dict get [crossings::run_of [crt::plan] $name] crossing]
    set w [dict get $x corner]
    foreach k [lsort [dict keys [dict get $x at]]] { append w " $k=[expr {double([dict get $x at $k])}]" }
    return $w
}
# one run: its printout (summary line, row lines, exit code), values.csv and command log
proc crt::run {dir name exit values {cpu ""} {log ""}} {
    lassign [split $name _] bench
    set w [crt::where $name]
    set folder [string map {" " _ = _} $w]
    set cl "see build/crossings/$name/spec/$bench/$folder/command.log"
    set csv "row,where,value,unit,netlist\n"
    set out ""
    if {$log ne ""} {
        set q {: "error "alpha: $n whole cycles, need $k""}
        append out "$bench $w: the command of bench $bench exited with 1$q; $cl\n"
        foreach r {a_max a_min a_min_stretch g_row} {
            append out "row $r, not measured: 1 of 1 runs gave no value: at $w, the command of bench $bench exited with 1$q; $cl\n"
        }
    } else {
        append out "$bench $w: [join [lmap {r v} $values {string cat $r=$v}] {, }]\n"
    }
    foreach {r v} $values {
        append csv "$r,$w,$v,,schematic\n"
        append out "row $r, met: $v at $w\n"
    }
    append out "Not a sign-off. Schematic of c1, c2; crt::runs in build/crossings/$name/spec\nexit $exit\n"
    crt::spit [file join $dir $name.log] $out
    crt::spit [file join $dir $name spec values.csv] $csv
    set text [expr {$log ne "" ? $log : "# a made-up bench\n"}]
    if {$cpu ne ""} { append text "cpu_min = $cpu\n" }
    crt::spit [file join $dir $name spec $bench $folder command.log] $text
}
# every run of the plan: alpha misses at ss-cold, stops at ff-hot, meets the rest
proc crt::runs {name} {
    set d [makeDirectory $name]
    crt::run $d alpha_ss-cold 1 {a_max 10.5 a_min 4.2 a_min_stretch 4.2 g_row 0.0} 2.5
    crt::run $d alpha_ff-hot 1 {} "" "# ff: started\nalpha: 2 whole cycles, need 3\n    while executing\n\"error ...\"\n"
    crt::run $d alpha_ss-fastrc 0 {a_max 8.0 a_min 4.4 a_min_stretch 4.6 g_row 0.0} 2.0
    crt::run $d alpha_ff-slowrc 0 {a_max 6.0 a_min 6.1 a_min_stretch 6.1 g_row 0.0} 1.5
    foreach x {ss-cold ff-hot ss-fastrc ff-slowrc} { crt::run $d beta_$x 0 {} 0.5 }
    return $d
}
proc crt::table {dir} {
    crossings::table [wireload::config $crt::lim $crt::conf] [crossings::read_runs [crt::plan] $dir] build/crossings abc123
}
# the cells of the table's line whose first two cells are `a` and `b`
proc crt::line {t a b} {
    foreach l [split $t \n] {
        set f [lmap x [lrange [split [string map {\\| \x01} $l] |] 1 end-1] {string map {\x01 |} [string trim $x]}]
        if {[lindex $f 0] eq $a && [lindex $f 1] eq $b} { return [lrange $f 2 end] }
    }
    error "no line $a $b"
}

test define-crossings {slow and cold, fast and hot at the lowest supply, each process with the other's passives} -body {
    lmap x [crossings::define $crt::lim] { list [dict get $x name] [dict get $x corner] [dict get $x at] }
} -result {{ss-cold ss {temp -40 vdd 0.665}} {ff-hot ff {temp 125 vdd 0.665}} {ss-fastrc ss {rscale 0.8 cscale 0.9}} {ff-slowrc ff {rscale 1.2 cscale 1.1}}}
test define-extremes {the extremes are read, not assumed: a hotter tt and a lower ff supply move them} -setup {
    set t [string map {"temp = 25" "temp = 150" "vdd = 0.735" "vdd = 0.63"} [results::slurp $crt::lim limits]]
    set f [makeFile $t cr_ext.toml]
} -body {
    lmap x [lrange [crossings::define $f] 0 1] { dict get $x at }
} -cleanup { removeFile cr_ext.toml } -result {{temp -40 vdd 0.63} {temp 150 vdd 0.63}}
test define-no-fast {a limits file without one fast corner fails} -setup {
    set f [makeFile [string map {{process = "ff"} {process = "ss"}} [results::slurp $crt::lim limits]] cr_noff.toml]
} -body {
    crossings::define $f
} -cleanup { removeFile cr_noff.toml } -returnCodes error -result {crossings: 2 corners of process ss, not one}
test define-garbled-params {a corner's params that do not parse fail} -setup {
    set f [makeFile [string map {{rscale = 1.2,} {rscale = high,}} [results::slurp $crt::lim limits]] cr_par.toml]
} -body {
    crossings::define $f
} -cleanup { removeFile cr_par.toml } -returnCodes error -match glob -result {*'rscale = high' is not NAME = number}

test plan-args {signoff's options of a run} -body {
    list [llength [crt::plan]] [crossings::args [crt::plan] alpha_ss-cold] [crossings::args [crt::plan] beta_ff-slowrc]
} -result {8 {alpha --corner ss --at temp=-40 --at vdd=0.665} {beta --corner ff --at rscale=1.2 --at cscale=1.1}}
test plan-missing-bench {a block whose bench the configuration lacks fails} -body {
    crossings::plan $crt::lim $crt::conf {gamma "block C"}
} -returnCodes error -match glob -result {*does not define bench gamma*}
test plan-no-corners {a bench no corner bears on fails} -body {
    crossings::plan $crt::lim $crt::conf {logic "the logic"}
} -returnCodes error -result {crossings: no corner bears on bench logic}
test args-unknown {an unknown run fails} -body {
    crossings::args [crt::plan] alpha_tt
} -returnCodes error -match glob -result {crossings: no run 'alpha_tt'*}

test taken-at {conditions in any order, equal as numbers; one more, one fewer or one twice fails} -body {
    set at [dict create temp -40 vdd 0.665]
    list [wireload::taken_at "ss temp=-40.0 vdd=0.665" ss $at] [wireload::taken_at "ss vdd=0.665 temp=-40" ss $at] \
        [wireload::taken_at "ss temp=-40.0" ss $at] [wireload::taken_at "ss temp=-40.0 vdd=0.665 cw=1e-16" ss $at] \
        [wireload::taken_at "ss temp=-40.0 temp=-40.0" ss $at] [wireload::taken_at "ff temp=-40.0 vdd=0.665" ss $at] \
        [wireload::taken_at "ss temp=125.0 vdd=0.665" ss $at]
} -result {1 1 0 0 0 0 0}

test row-missed {a known figure outside its limit: margin, its % and the verdict} -setup { set d [crt::runs cr_a] } -body {
    crt::line [crt::table $d] `alpha_ss-cold` `a_max`
} -cleanup { removeDirectory cr_a } -result [list "\u2264 10 ps" 10.5 "-0.5 (-5%)" missed]
test row-met {a min row met, and a stretch row missed, by their own limits} -setup { set d [crt::runs cr_b] } -body {
    set t [crt::table $d]
    list [crt::line $t `alpha_ss-cold` `a_min`] [crt::line $t `alpha_ss-cold` `a_min_stretch`] [crt::line $t `alpha_ss-fastrc` `a_max`]
} -cleanup { removeDirectory cr_b } -result [list [list "\u2265 4.0 GHz" 4.2 "+0.2 (+5%)" met] \
    [list "\u2265 4.5 GHz (stretch)" 4.2 "-0.3 (-6.67%)" missed] [list "\u2264 10 ps" 8 "+2 (+20%)" met]]
test row-stopped {a bench that stopped: its rows have no figure; its run's line names signoff's cause, less the quoted source, and the end of its log} -setup { set d [crt::runs cr_c] } -body {
    set t [crt::table $d]
    list [lrange [crt::line $t `alpha_ff-hot` `g_row`] 1 end] [lindex [crt::line $t `alpha_ff-hot` "block A (`alpha`)"] end]
} -cleanup { removeDirectory cr_c } -result [list [list "\u2014" "\u2014" "stopped (the run's line)"] "stopped, 4 of 4 rows without a figure: the command of bench alpha exited with 1; see build/crossings/alpha_ff-hot/spec/alpha/ff_temp_125.0_vdd_0.665/command.log; the log ends: alpha: 2 whole cycles, need 3"]
test row-worst {the worst of two values is taken in either order} -setup {
    set d [crt::runs cr_w]
    set w [crt::where alpha_ss-fastrc]
    foreach {n a b} {1 9.5 8.0 2 8.0 9.5} {
        crt::spit [file join $d alpha_ss-fastrc spec values.csv] "row,where,value,unit,netlist\na_max,$w,$a,ps,schematic\na_max,$w,$b,ps,schematic\n"
        set crt::res($n) [lindex [crt::line [crt::table $d] `alpha_ss-fastrc` `a_max`] 1]
    }
} -body {
    list $crt::res(1) $crt::res(2)
} -cleanup { removeDirectory cr_w } -result {9.5 9.5}
test run-lines {each run: block, conditions, netlist, CPU, exit and verdict} -setup { set d [crt::runs cr_r] } -body {
    set t [crt::table $d]
    list [lreplace [crt::line $t `alpha_ss-cold` "block A (`alpha`)"] 2 2 X] [lreplace [crt::line $t `alpha_ff-hot` "block A (`alpha`)"] 2 2 X] \
        [lindex [crt::line $t `beta_ss-fastrc` "block B (`beta`)"] end]
} -cleanup { removeDirectory cr_r } -result [list [list "ss, -40 \u00b0C, 0.665 V" schematic X 2.50 1 "2 of 4 rows missed"] \
    [list "ff, 125 \u00b0C, 0.665 V" "\u2014" X "\u2014" 1 "stopped, 4 of 4 rows without a figure: the command of bench alpha exited with 1; see build/crossings/alpha_ff-hot/spec/alpha/ff_temp_125.0_vdd_0.665/command.log; the log ends: alpha: 2 whole cycles, need 3"] "no row reads it"]
test caption {the caption sums the printed CPU-minutes and counts the runs that printed none} -setup { set d [crt::runs cr_cap] } -body {
    string match "Generated by `tcl/crossings.tcl` at commit `abc123`. 8 runs of*in `build/crossings`*8.0 CPU-minutes as the benches printed them (1 runs stopped before printing theirs). Crossings: `ss-cold` (slow and cold: ss, -40 \u00b0C, 0.665 V);*" [lindex [split [crt::table $d] \n] 0]
} -cleanup { removeDirectory cr_cap } -result 1

test run-missing {a planned run without its printout fails} -setup {
    set d [crt::runs cr_m]
    file delete [file join $d beta_ff-hot.log]
} -body {
    crt::table $d
} -cleanup { removeDirectory cr_m } -returnCodes error -match glob -result {*beta_ff-hot.log is missing: the run of beta at ff at the crossing ff-hot was not made}
test run-cut {a printout without signoff's exit line fails} -setup {
    set d [crt::runs cr_cut]
    crt::spit [file join $d alpha_ss-fastrc.log] "alpha ss cscale=0.9 rscale=0.8: a_max=8.0\n"
} -body {
    crt::table $d
} -cleanup { removeDirectory cr_cut } -returnCodes error -match glob -result {*alpha_ss-fastrc.log does not end with signoff's exit code*}
test run-garbled {a value that is not a number fails} -setup {
    set d [crt::runs cr_g]
    crt::spit [file join $d alpha_ss-fastrc spec values.csv] "row,where,value,unit,netlist\na_max,[crt::where alpha_ss-fastrc],8.0ps,ps,schematic\n"
} -body {
    crt::table $d
} -cleanup { removeDirectory cr_g } -returnCodes error -match glob -result {*:2: value '8.0ps' is not a number*}
test run-plain-corner {a value taken at the plain corner, not the crossing, fails} -setup {
    set d [crt::runs cr_p]
    crt::spit [file join $d alpha_ss-cold spec values.csv] "row,where,value,unit,netlist\na_max,ss,8.0,ps,schematic\n"
} -body {
    crt::table $d
} -cleanup { removeDirectory cr_p } -returnCodes error -match glob -result {*:2: 'ss' is not ss at temp=-40 vdd=0.665}
test run-other-crossing {a value taken at another crossing of the same corner fails} -setup {
    set d [crt::runs cr_o]
    crt::spit [file join $d alpha_ss-cold spec values.csv] "row,where,value,unit,netlist\na_max,[crt::where alpha_ss-fastrc],8.0,ps,schematic\n"
} -body {
    crt::table $d
} -cleanup { removeDirectory cr_o } -returnCodes error -match glob -result {*'ss cscale=0.9 rscale=0.8' is not ss at temp=-40 vdd=0.665}

test report-fill {the report, then the document's tables between its markers} -setup {
    set d [crt::runs cr_f]
    crt::spit [file join $d doc.md] "# Doc\n\n<!-- results begin -->\nold\n<!-- results end -->\n\nCauses.\n"
} -body {
    crossings::report $d [file join $d report.md] $crt::lim $crt::conf $crt::blocks
    wireload::fill [file join $d report.md] [file join $d doc.md]
    set t [results::slurp [file join $d doc.md] doc]
    list [string match "# Doc\n\n<!-- results begin -->\n\nGenerated by*| `beta_ff-slowrc` |*| `alpha_ff-slowrc` | `g_row` |*|\n\n<!-- results end -->\n\nCauses.\n" $t] [string match "*\nold\n*" $t]
} -cleanup { removeDirectory cr_f } -result {1 0}

cleanupTests
