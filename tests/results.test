# Tests of tcl/results.tcl: the results table from a run folder (tests/cases/results_run: a
# report.json, spec/values.csv and command logs of signoff's layout) and the locked rows
# (tests/cases/results_limits.toml), and its place between the README's markers.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl results.tcl]
set cases [file join $here cases]
set run [file join $cases results_run]

proc limits {} { results::read_limits [file join $::cases results_limits.toml] }
proc table {} {
    set l [limits]
    results::table $l [results::read_report [file join $::run report.json]] \
        [results::read_values [file join $::run spec values.csv] [dict get $l corners]] \
        [results::cpu $::run] abc123 build/signoff/adpll
}
# the line of row `name`, its cells trimmed
proc line {name} {
    foreach l [split [table] \n] {
        if {[string match "| `$name` |*" $l]} { return [lmap x [lrange [split $l |] 1 end-1] {string trim $x}] }
    }
    error "no line for $name"
}

test limits-read {corners and rows in file order, bounds and stretch} -body {
    set l [limits]
    list [dict get $l corners] [lmap r [dict get $l rows] {dict get $r name}] \
        [dict get [lindex [dict get $l rows] 2] min] [dict get [lindex [dict get $l rows] 2] max] \
        [dict get [lindex [dict get $l rows] 6] stretch]
} -result {{tt ss ff} {dco_high dco_band_overlap tdc_fine_step duty_low_nominal lock_typical loop_bandwidth loop_bandwidth_stretch} 3.0 9.0 1}
test limits-badbound {a bound that is not a number fails} -setup {
    set f [makeFile "\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nmin = 4.0x\n" lim_bad.toml]
} -body {
    results::read_limits $f
} -cleanup { removeFile lim_bad.toml } -returnCodes error -match glob -result {*:6: min = '4.0x' is not a number*}
test limits-noname {a row without a figure fails} -setup {
    set f [makeFile "\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"a\"\nmax = 1\n" lim_nofig.toml]
} -body {
    results::read_limits $f
} -cleanup { removeFile lim_nofig.toml } -returnCodes error -match glob -result {*:3: a row without figure*}
test limits-missing {a missing limits file fails} -body {
    results::read_limits [file join $cases results_no_such.toml]
} -returnCodes error -match glob -result {*limits file * is missing*}

test report-read {verdict, version and the spec items by row} -body {
    set r [results::read_report [file join $run report.json]]
    list [dict get $r verdict] [dict get $r version] [dict keys [dict get $r items]] \
        [dict get $r items lock_typical status] [dict exists $r items lock_typical pending]
} -result {OPEN 1.6c {dco_high dco_band_overlap tdc_fine_step duty_low_nominal lock_typical loop_bandwidth} fail 1}
test report-missing {a missing report fails} -body {
    results::read_report [file join $cases results_no_such.json]
} -returnCodes error -match glob -result {*report * is missing*}
test report-garbled {a report cut short fails} -body {
    results::read_report [file join $cases results_cut.json]
} -returnCodes error -match glob -result {*results_cut.json is not a JSON object*}
test report-badjson {a report that is not JSON fails} -setup {
    set f [makeFile "\{\"version\": \"1.6c\", \"verdict\": OPEN\}" results_bad.json]
} -body {
    results::read_report $f
} -cleanup { removeFile results_bad.json } -returnCodes error -match glob -result {*does not parse*}
test report-nospec {a report of a run without the spec check fails} -setup {
    set f [makeFile "\{\"version\": \"1.6c\", \"name\": \"adpll\", \"verdict\": \"PARTIAL\", \"checks\": \{\"lock\": \{\"status\": \"pass\", \"items\": \[\]\}\}\}" results_nospec.json]
} -body {
    results::read_report $f
} -cleanup { removeFile results_nospec.json } -returnCodes error -match glob -result {*has no spec check*}

test values-read {each value with its corner and netlist, in file order} -body {
    dict get [results::read_values [file join $run spec values.csv] {tt ss ff}] dco_band_overlap
} -result {{tt 9.23 schematic} {tt 7.5 schematic} {ss 7.5 schematic} {ss 9.23 schematic} {ff 7.72 schematic}}
test values-garbled {a value that is not a number fails} -setup {
    set f [makeFile "row,where,value,unit,netlist\ndco_high,tt,6.2x,GHz,schematic\n" values_bad.csv]
} -body {
    results::read_values $f {tt ss ff}
} -cleanup { removeFile values_bad.csv } -returnCodes error -match glob -result {*:2: value '6.2x' is not a number*}
test values-corner {an unknown corner fails} -setup {
    set f [makeFile "row,where,value,unit,netlist\ndco_high,sf,6.2,GHz,schematic\n" values_sf.csv]
} -body {
    results::read_values $f {tt ss ff}
} -cleanup { removeFile values_sf.csv } -returnCodes error -match glob -result {*corner 'sf' is not one of tt ss ff*}
test values-header {another header fails} -setup {
    set f [makeFile "row,value\ndco_high,6.2\n" values_hdr.csv]
} -body {
    results::read_values $f {tt ss ff}
} -cleanup { removeFile values_hdr.csv } -returnCodes error -match glob -result {*header 'row,value' is not*}
test values-missing {a missing values file fails} -body {
    results::read_values [file join $cases results_no_such.csv] {tt}
} -returnCodes error -match glob -result {*values file * is missing*}

test table-known {a row met at every corner: its figures and the bench's CPU-minutes} -body {
    line dco_high
} -result [subst -nocommands -novariables {`dco_high` met {\u2265 4.0 GHz} 6.257 4.486 8.265 {`dco`, schematic} {8.5 / 8.3 / \u2014}}]
test table-worst-both-orders {the least overlap at each corner, listed larger first (tt) and smaller first (ss)} -body {
    lrange [line dco_band_overlap] 3 5
} -result {7.5 7.5 7.72}
test table-worst-two-sided {two-sided limits: the value furthest outside (2.5 below 3 against 9.2 above 9), in both orders} -body {
    lrange [line tdc_fine_step] 1 5
} -result [subst -nocommands -novariables {missed {3.0 to 9.0 ps} 2.5 2.5 \u2014}]
test table-one-corner {a figure at one corner only shows dashes at the others} -body {
    lrange [line duty_low_nominal] 3 end
} -result [subst -nocommands -novariables {50.007 \u2014 \u2014 {`dcc`, schematic} {5.2 / \u2014 / \u2014}}]
test table-open {a pending row reads open; a model row with no figure reads model and dashes} -body {
    list [lrange [line lock_typical] 1 1] [line loop_bandwidth]
} -result [subst -nocommands -novariables {{{open (missed)}} {`loop_bandwidth` {open (not measured)} {4.2 to 7.8 MHz} \u2014 \u2014 \u2014 {`model`, model} {\u2014 / \u2014 / \u2014}}}]
test table-same-run {a second row of a bench names the same run; a stretch row gates nothing} -body {
    list [lindex [line dco_band_overlap] end] [lrange [line loop_bandwidth_stretch] 1 2] [lindex [line loop_bandwidth_stretch] end]
} -result {{(same run)} {{stretch, gates nothing} {5.1 to 6.9 MHz (stretch)}} {(same run)}}
test table-caption {the caption names the script, the run, its verdict and time, and the commit} -body {
    lindex [split [table] \n] 0
} -match glob -result {Generated by `tcl/results.tcl` from the run in `build/signoff/adpll` (signoff 1.6c, verdict SIGNOFF OPEN, report written * UTC) at commit `abc123`.*}
test table-rows {one line per locked row, after the header} -body {
    llength [lsearch -all [split [table] \n] {| `*}]
} -result 7

test replace-between {only the lines between the markers change} -body {
    set t [results::slurp [file join $cases results_readme.md] README]
    set n [results::replace $t "| new |\n|---|"]
    list [string match "# A README\n\nText before the table.\n\n<!-- results begin -->\n\n| new |\n|---|\n\n<!-- results end -->\n\nText after the table.\n" $n] \
        [string equal [results::replace $n "| new |\n|---|"] $n]
} -result {1 1}
test replace-nomarker {a README without the markers fails} -body {
    results::replace "# A README\nno table\n" "| x |"
} -returnCodes error -match glob -result {*needs each of the lines*0 and 0 found*}
test replace-twice {a marker given twice fails} -body {
    results::replace "<!-- results begin -->\n<!-- results begin -->\n<!-- results end -->\n" "| x |"
} -returnCodes error -match glob -result {*2 and 1 found*}
test replace-order {the end marker before the begin marker fails} -body {
    results::replace "<!-- results end -->\n<!-- results begin -->\n" "| x |"
} -returnCodes error -match glob -result {*stands before*}

test main-readme {the driver rewrites a copy of a README between its markers} -setup {
    set d [makeDirectory results_main]
    file copy -force [file join $cases results_readme.md] [file join $d README.md]
} -body {
    results::main $run [file join $d README.md] [file join $cases results_limits.toml] \
        [file join $cases results_config.toml]
    set t [results::slurp [file join $d README.md] README]
    list [string match "# A README*<!-- results begin -->\n\nGenerated by*| `dco_high` | met |*<!-- results end -->\n\nText after the table.\n" $t] \
        [string match *stale* $t]
} -cleanup { removeDirectory results_main } -result {1 0}
test main-own-rows {the configuration's own rows follow the locked ones, with their figures} -setup {
    set d [makeDirectory results_own]
    file copy -force [file join $cases results_readme.md] [file join $d README.md]
} -body {
    results::main $run [file join $d README.md] [file join $cases results_limits.toml] \
        [file join $cases results_config.toml]
    set rows [lsearch -all -inline [split [results::slurp [file join $d README.md] README] \n] {| `*}]
    list [llength $rows] [string match {| `loop_bandwidth_stretch` *} [lindex $rows 6]] \
        [lmap x [lrange [split [lindex $rows 7] |] 1 end-1] {string trim $x}]
} -cleanup { removeDirectory results_own } -result [list 8 1 [subst -nocommands -novariables {`clocking_count_errors` {stretch, gates nothing} {\u2264 0 (stretch)} 0 2 \u2014 {`clocking`, schematic} {2.7 / \u2014 / \u2014}}]]
test main-nolog {a run folder without command logs fails} -setup {
    set d [makeDirectory results_nolog]
    file mkdir [file join $d spec]
    file copy [file join $run report.json] [file join $d report.json]
    file copy [file join $run spec values.csv] [file join $d spec values.csv]
    file copy -force [file join $cases results_readme.md] [file join $d README.md]
} -body {
    results::main $d [file join $d README.md] [file join $cases results_limits.toml] \
        [file join $cases results_config.toml]
} -cleanup { removeDirectory results_nolog } -returnCodes error -match glob -result {*no bench logs*}

set PW [file join [file dirname [file normalize [info script]]] cases results_power]
test benchfig-known {a bench's figure from its log; a comment line with the same words is not one} -body {
    results::bench_figure $PW tdc tt power_mw
} -result 0.0417
test benchfig-last {a figure printed twice reads its last value} -body {
    results::bench_figure $PW dcc tt power_mw
} -result 0.2000
test benchfig-garbled {a figure that is not a number fails} -body {
    results::bench_figure $PW loop tt power_mw
} -returnCodes error -match glob -result {*not a number*}
test benchfig-missing {a figure the bench did not print fails} -body {
    results::bench_figure $PW dco tt counter_power_mw
} -returnCodes error -match glob -result {*no line 'counter_power_mw = number'*}
test benchfig-nolog {a bench folder without its log fails} -body {
    results::bench_figure $PW dco ss power_mw
} -returnCodes error -match glob -result {*missing*}
test power-table-garbled {the power table fails on a garbled figure (a source on the loop's log)} -body {
    set keep $results::power_sources
    lappend results::power_sources {"all" "locked" loop power_mw}
    set r [catch {results::power_table $PW} msg]
    set results::power_sources $keep
    list $r [string match {*not a number*} $msg]
} -result {1 1}
test power-table-rows {one row a source, an absent bench "not run"} -body {
    set t [split [results::power_table $PW] \n]
    list [llength $t] [lindex $t 2] [lindex $t end]
} -result [list 8 {| DCO ring and its bias | 4 GHz codes, settled | `dco` (`power_mw`), schematic | 1.1388 |} "| logic | 250 MHz, the flow's vectorless bound (every register output toggling each cycle, propagated): not a workload's power | `flow`: not run | \u2014 |"]

# the supply run's table: each corner's figures in its own column (unequal at every corner)
set SU [file join [file dirname [file normalize [info script]]] cases results_supply]
test supply-table {a column a corner, the slow ramp's four figures, the fast ramp's lock} -body {
    split [results::supply_table $SU {tt ss ff}] \n
} -result [list "| supply ramp | tt | ss | ff |" "|---|---|---|---|" \
    "| 2 mV at 0.5 mV/µs: lock held, largest phase error, largest frequency error, acquisition steps | yes, 0.050 UI, 152.7 ppm, 2 | yes, 0.062 UI, 278.2 ppm, 4 | no, 0.260 UI, 1265.0 ppm, 3 |" \
    "| 33 mV at 11 mV/µs: lock held | no | yes | no |"]
test supply-table-order {the corners in another order move their columns with them} -body {
    lindex [split [results::supply_table $SU {ff tt}] \n] 3
} -result "| 33 mV at 11 mV/µs: lock held | no | no |"
test supply-table-missing {a corner the run did not hold fails} -body {
    results::supply_table $SU {tt xx}
} -returnCodes error -match glob -result {*bench log*xx*command.log is missing}
test supply-table-garbled {a lock flag other than 0 or 1 fails} -body {
    results::supply_table $SU {tt bad}
} -returnCodes error -match glob -result {*supply_slow_lock_held = '2' at bad is not 0 or 1}
test supply-table-short {a log without the fast ramp's lock fails} -setup {
    file mkdir [file join $SU spec model short]
    set fh [open [file join $SU spec model short command.log] w]
    puts $fh "supply_slow_mv = 2.0\nsupply_fast_mv = 33.0\nsupply_slow_mv_us = 0.5\nsupply_slow_lock_held = 1\nsupply_slow_phi_max_ui = 0.05\nsupply_slow_ppm_max = 100\nsupply_slow_acq_steps = 1\nsupply_fast_mv_us = 11"
    close $fh
} -cleanup {
    file delete -force [file join $SU spec model short]
} -body {
    results::supply_table $SU {short}
} -returnCodes error -match glob -result {*no line 'supply_fast_lock_held = number'*}

cleanupTests
