# Tests of tcl/wireload.tcl: a made-up design (tests/cases/wireload_limits.toml and
# wireload_config.toml), its whole run at cw (wireload_base) and its runs at twice cw
# (wireload_runs: alpha at tt ss ff, ff timed out; beta at tt).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl wireload.tcl]
set cases [file join $here cases]
set lim [file join $cases wireload_limits.toml]
set conf [file join $cases wireload_config.toml]
set runs [file join $cases wireload_runs]

proc cfg {} { wireload::config $::lim $::conf }
proc table {{runs ""}} {
    if {$runs eq ""} { set runs $::runs }
    set c [cfg]
    wireload::table $c [wireload::read_base [file join $::cases wireload_base] [dict get $c corners]] \
        [wireload::read_runs $c $runs] build/wireload build/signoff/made abc123
}
# the cells of the table's line for `name` at `corner`
proc line {name corner {runs ""}} {
    foreach l [split [table $runs] \n] {
        set f [lmap x [lrange [split [string map {\\| \x01} $l] |] 1 end-1] {string map {\x01 |} [string trim $x]}]
        if {[lindex $f 0] eq $name && [lindex $f 1] eq $corner} { return [lrange $f 2 end] }
    }
    error "no line for $name at $corner"
}
# a copy of the runs folder, to spoil one file of it
proc runs_copy {name} {
    set d [makeDirectory $name]
    foreach f [glob -directory $::runs *] { file copy -force $f $d }
    return $d
}
proc spit {file text} { set fh [open $file w]; puts -nonewline $fh $text; close $fh }

test config-read {corners with their cw, each row's corners, goals on their rows, benches} -body {
    set c [cfg]
    set rows [dict get $c rows]
    list [dict get $c cw] [lmap r $rows {list [dict get $r name] [dict get $r corners]}] \
        [lmap g [dict get $c goals] {list [dict get $g of] [dict get $g max] [dict get $g unit] [dict get $g corners]}] \
        [dict get $c benches]
} -result {{tt 0.15e-15 ss 0.15e-15 ff 0.15e-15} {{a_max {tt ss ff}} {a_min {tt ss ff}} {a_min_stretch {tt ss ff}} {b_two tt} {l_fail tt} {f_slack tt} {g_row {tt ss ff}}} {{g_row 0 {} {tt ss ff}} {b_two 8.9 ps tt}} {alpha {} beta {} logic {the logic runs in Icarus} spare {}}}
test config-garbled {a line that is not key = value fails, with its place} -setup {
    set f [makeFile "\[\[bench\]\]\nname = \"alpha\"\ncommand tclsh x.tcl\n" wl_bad.toml]
} -body {
    wireload::config $lim $f
} -cleanup { removeFile wl_bad.toml } -returnCodes error -match glob -result {*wl_bad.toml:3: 'command tclsh x.tcl' is not a key = value line*}
test config-goal-row {a goal on a row that does not exist fails} -setup {
    set f [makeFile "\[\[goal\]\]\nfigure = \"spec.no_row\"\nmax = 0\n" wl_goal.toml]
} -body {
    wireload::config $lim $f
} -cleanup { removeFile wl_goal.toml } -returnCodes error -match glob -result {*goal spec.no_row reads no*}
test config-nocw {a corner without cw fails} -setup {
    set f [makeFile "\[\[corner\]\]\nname = \"tt\"\nparams = {rscale = 1.0}\n\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nmax = 1\n" wl_nocw.toml]
} -body {
    wireload::config $f $conf
} -cleanup { removeFile wl_nocw.toml } -returnCodes error -match glob -result {*corner tt has no cw parameter*}

test plan-runs {every corner of every row of a bench that corners bear on; logic, flow and an unread bench left out} -body {
    wireload::plan [cfg]
} -result {{alpha tt} {alpha ss} {alpha ff} {beta tt}}
test plan-missing-bench {a row whose bench the configuration lacks fails, naming both} -setup {
    set f [makeFile "\[\[bench\]\]\nname = \"alpha\"\ncommand = \"x\"\n\[\[bench\]\]\nname = \"logic\"\ncommand = \"y\"\nno_corners = \"none\"\n" wl_nobeta.toml]
} -body {
    wireload::plan [wireload::config $lim $f]
} -cleanup { removeFile wl_nobeta.toml } -returnCodes error -match glob -result {*row b_two reads bench beta, which *wl_nobeta.toml does not define*}

test margin-max {a max row: margins known at both cw, as % of the limit, and the change} -body {
    line `a_max` tt
} -result [list "\u2264 10 ps" 8 "+2 (+20%)" 8.5 "+1.5 (+15%)" -0.5]
test margin-max-outside {a max row pushed over its limit reads negative, and says so} -body {
    lrange [line `a_max` ss] 1 end
} -result {9 {+1 (+10%)} 10.5 {-0.5 (-5%)} {-1.5 (now outside)}}
test margin-min {a min row: the least value at the corner on both sides, listed last} -body {
    line `a_min` ss
} -result [list "\u2265 4.0 GHz" 4.4 "+0.4 (+10%)" 4.2 "+0.2 (+5%)" -0.2]
test margin-two-sided {a two-sided row, worst listed first: the nearer limit is the max at cw (8.5 of 8.5 and 3.9) and the min at twice cw (3.1 of 3.1 and 8.8)} -body {
    line `b_two` tt
} -result {{3.0 to 9.0 ps} 8.5 {+0.5 (+5.56%)} 3.1 {+0.1 (+3.33%)} -0.4}
test margin-stretch {a stretch row outside at both cw} -body {
    lrange [line `a_min_stretch` ss] 0 4
} -result [list "\u2265 4.5 GHz (stretch)" 4.4 "-0.1 (-2.22%)" 4.2 "-0.3 (-6.67%)"]
test margin-zero-limit {a margin to a limit of 0 has no %} -body {
    lrange [line `g_row` ss] 1 end
} -result {0 0 2 -2 {-2 (now outside)}}

test failed-timeout {a row whose run timed out reads failed, with signoff's cause and the end of the bench's log} -body {
    lrange [line `a_max` ff] 3 end
} -result [list "failed: the command of bench alpha had not finished after 90 minutes (patience = 3 triples every time-out); see build/wireload/alpha_ff/spec/alpha/ff_cw_3e-16/command.log; the log ends: # ff: run 2 of 3 started" "\u2014" "\u2014"]
test failed-no-row-line {without a line for the row, the cause is the bench's line} -body {
    string match "failed: the command of bench alpha had not finished*" [lindex [line `g_row` ff] 3]
} -result 1
test failed-tcl-error {a bench that stopped on a Tcl error: the cause ends with the error's message} -setup {
    set d [runs_copy wl_err]
    spit [file join $d beta_tt.log] "beta tt cw=3e-16: the command of bench beta exited with 1; see build/wireload/beta_tt/spec/beta/tt_cw_3e-16/command.log\nrow b_two, not measured: 1 of 1 runs gave no value: at tt cw=3e-16, the command of bench beta exited with 1; see build/wireload/beta_tt/spec/beta/tt_cw_3e-16/command.log\nexit 1\n"
    spit [file join $d beta_tt spec values.csv] "row,where,value,unit,netlist\n"
    file mkdir [file join $d beta_tt spec beta tt_cw_3e-16]
    spit [file join $d beta_tt spec beta tt_cw_3e-16 command.log] "# tt: sweep\nbeta: the transfer has 3 points, not 12\n    while executing\n\"error ...\"\n"
} -body {
    list [lindex [line `b_two` tt $d] 3] [lindex [line "goal `spec.b_two`" "worst of tt" $d] 3]
} -cleanup { removeDirectory wl_err } -result {{failed: the command of bench beta exited with 1; see build/wireload/beta_tt/spec/beta/tt_cw_3e-16/command.log; the log ends: beta: the transfer has 3 points, not 12} {failed: at tt, the command of bench beta exited with 1; see build/wireload/beta_tt/spec/beta/tt_cw_3e-16/command.log; the log ends: beta: the transfer has 3 points, not 12}}
test failed-no-values {a run that left no values.csv: every row reads failed} -setup {
    set d [runs_copy wl_nocsv]
    file delete [file join $d beta_tt spec values.csv]
} -body {
    string match "failed: *" [lindex [line `b_two` tt $d] 3]
} -cleanup { removeDirectory wl_nocsv } -result 1
test not-run {rows of a logic bench and of the flow are not run, and say why; a row without a figure at cw says why} -body {
    list [lindex [line `l_fail` tt] 3] [lrange [line `f_slack` tt] 1 3]
} -result {{not run: no corner bears on bench logic (the logic runs in Icarus)} {{not measured: there is no [[bench]] named flow yet} — {not run: cw does not reach bench flow (the kit's stock flow places and extracts its own wires)}}}

test goal-worst {a goal reads the row's worst by the row's own limits (8.5 at cw from the report, 3.1 at twice cw, not 8.8), judged by its own limit} -body {
    line "goal `spec.b_two`" "worst of tt"
} -result [list "\u2264 8.9 ps" 8.5 "+0.4 (+4.49%)" 3.1 "+5.8 (+65.2%)" +5.4]
test goal-failed {a goal whose row failed at one corner reads failed there} -body {
    lrange [line "goal `spec.g_row`" "worst of tt/ss/ff"] 1 3
} -result {0 0 {failed: at ff, the command of bench alpha had not finished after 90 minutes (patience = 3 triples every time-out); see build/wireload/alpha_ff/spec/alpha/ff_cw_3e-16/command.log; the log ends: # ff: run 2 of 3 started}}
test worst-over {the worst over corners by a two-sided row's limits, in both orders} -body {
    set r [dict create min 3.0 max 9.0]
    list [wireload::worst_over $r {{tt 8.5 x} {ss 3.2 x}} {tt ss}] [wireload::worst_over $r {{tt 3.2 x} {ss 8.5 x}} {tt ss}] \
        [wireload::worst_over $r {{tt 8.5 x} {ss 3.2 x}} {tt}]
} -result {3.2 3.2 8.5}
test table-lines {a line for each row at each of its corners, then each goal; the caption names both runs} -body {
    set t [split [table] \n]
    list [llength [lsearch -all $t {| `*}]] [llength [lsearch -all $t {| goal *}]] \
        [string match "Generated by `tcl/wireload.tcl` at commit `abc123`. At cw = 0.15 fF: the whole run in `build/signoff/made` (signoff 1.6c, verdict SIGNOFF OPEN,*At cw = 0.3 fF: 4 runs*in `build/wireload`*2.5 CPU-minutes*Not run at twice cw: no corner bears on bench logic*; cw does not reach bench flow*; no row reads `spare`." [lindex $t 0]]
} -result {15 2 1}

test run-missing {a planned run without its printout fails} -setup {
    set d [runs_copy wl_miss]
    file delete [file join $d alpha_ss.log]
} -body {
    table $d
} -cleanup { removeDirectory wl_miss } -returnCodes error -match glob -result {*alpha_ss.log is missing: the run of alpha at ss*}
test run-cut {a printout without signoff's exit line fails} -setup {
    set d [runs_copy wl_cut]
    spit [file join $d beta_tt.log] "beta tt cw=3e-16: step_ps=4..8.8\n"
} -body {
    table $d
} -cleanup { removeDirectory wl_cut } -returnCodes error -match glob -result {*beta_tt.log does not end with signoff's exit code*}
test run-garbled {a value that is not a number fails} -setup {
    set d [runs_copy wl_garb]
    spit [file join $d beta_tt spec values.csv] "row,where,value,unit,netlist\nb_two,tt cw=3e-16,8.8ps,ps,configured\n"
} -body {
    table $d
} -cleanup { removeDirectory wl_garb } -returnCodes error -match glob -result {*:2: value '8.8ps' is not a number*}
test run-other-cw {a value taken at the corners' own cw fails} -setup {
    set d [runs_copy wl_cw]
    spit [file join $d beta_tt spec values.csv] "row,where,value,unit,netlist\nb_two,tt,8.8,ps,configured\n"
} -body {
    table $d
} -cleanup { removeDirectory wl_cw } -returnCodes error -match glob -result {*:2: 'tt' is not tt at cw=3e-16*}
test run-half-cw {a value taken at the corners' cw, though named with it, fails} -setup {
    set d [runs_copy wl_half]
    spit [file join $d beta_tt spec values.csv] "row,where,value,unit,netlist\nb_two,tt cw=1.5e-16,8.8,ps,configured\n"
} -body {
    table $d
} -cleanup { removeDirectory wl_half } -returnCodes error -match glob -result {*:2: 'tt cw=1.5e-16' is not tt at cw=3e-16*}
test run-other-corner {a value taken at another corner fails} -setup {
    set d [runs_copy wl_corner]
    spit [file join $d beta_tt spec values.csv] "row,where,value,unit,netlist\nb_two,ss cw=3e-16,8.8,ps,configured\n"
} -body {
    table $d
} -cleanup { removeDirectory wl_corner } -returnCodes error -match glob -result {*corner 'ss cw=3e-16' is not one of tt*}
test base-garbled {a whole run's report that is not JSON fails} -setup {
    set d [makeDirectory wl_base]
    file mkdir [file join $d spec]
    file copy [file join $cases wireload_base spec values.csv] [file join $d spec values.csv]
    spit [file join $d report.json] "\{\"version\": \"1.6c\", \"verdict\": OPEN\}"
} -body {
    wireload::read_base $d {tt ss ff}
} -cleanup { removeDirectory wl_base } -returnCodes error -match glob -result {*does not parse*}

test report-fill {the report file, then the document's table between its markers} -setup {
    set d [makeDirectory wl_fill]
    spit [file join $d doc.md] "# Doc\n\n<!-- results begin -->\nold\n<!-- results end -->\n\nAfter.\n"
} -body {
    wireload::report [file join $cases wireload_base] $runs [file join $d report.md] $lim $conf
    wireload::fill [file join $d report.md] [file join $d doc.md]
    set t [results::slurp [file join $d doc.md] doc]
    list [string match "# Doc\n\n<!-- results begin -->\n\nGenerated by*| goal `spec.b_two` |*|\n\n<!-- results end -->\n\nAfter.\n" $t] [string match *old* $t]
} -cleanup { removeDirectory wl_fill } -result {1 0}

cleanupTests
