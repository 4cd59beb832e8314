# results: the results table and the power by block from one signoff run folder, written
# between their marker lines in a document (the datasheet); nothing else in it changes
package require Tcl 8.6
package require json
if {[info commands ::cputime::scan] eq ""} {
    source [file join [file dirname [file normalize [info script]]] cputime.tcl]
}
namespace eval results {
    variable begin "<!-- results begin -->"
    variable end "<!-- results end -->"
    # benches whose figures come from the loop model or the budget built on it
    variable model_benches {model jitter}
    variable dash "\u2014"
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pbegin "<!-- power begin -->"
    variable pend "<!-- power end -->"
    variable sbegin "<!-- supply begin -->"
    variable send "<!-- supply end -->"
    # block, conditions, bench, figure
    variable power_sources {
        {"DCO ring and its bias" "4 GHz codes, settled" dco power_mw}
        {"bias alone" "4 GHz codes" dco bias_power_mw}
        {"retimer and integer counter" "4 GHz" clocking counter_power_mw}
        {"TDC" "one conversion a REF period, fine mode" tdc power_mw}
        {"output path and duty corrector" "4 GHz, 50% input, 50 fF spine" dcc power_mw}
        {"logic" "250 MHz, the flow's vectorless bound (every register output toggling each cycle, propagated): not a workload's power" flow logic_power_mw}
    }
}

proc results::slurp {file what} {
    if {![file exists $file]} { error "results: $what $file is missing" }
    set fh [open $file r]; fconfigure $fh -encoding utf-8; set text [read $fh]; close $fh
    return $text
}

# A finite number (not nan or inf).
proc results::isnum {v} {
    expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}
}

# The locked limits file: its corner names and [[spec]] rows in file order, each a dict with
# name figure min max unit stretch (min or max empty when absent). Reads `key = value` lines
# of those tables only. Errors on a missing file, a row without name or figure, a bound that
# is not a number, or no row or corner at all. With own = 1 (the project's configuration,
# which adds rows of its own and no corners) neither rows nor corners are required.
proc results::read_limits {file {own 0}} {
    set text [results::slurp $file "limits file"]
    set rows {}; set corners {}; set cur ""; set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            if {$cur ne ""} { lappend rows $cur }
            set cur ""
            if {$line eq {[[spec]]}} { set cur [dict create name "" figure "" min "" max "" unit "" stretch 0 line $ln] }
            if {$line eq {[[corner]]}} { set cur [dict create corner 1 name "" line $ln] }
            continue
        }
        if {$cur eq "" || ![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> k v]} continue
        regsub {\s+#.*$} $v {} v
        if {[regexp {^"(.*)"$} $v -> s]} { set v $s }
        if {$k in {name figure unit}} { dict set cur $k $v }
        if {$k in {min max}} {
            if {![results::isnum $v]} { error "results: $file:$ln: $k = '$v' is not a number" }
            dict set cur $k $v
        }
        if {$k eq "stretch"} { dict set cur stretch [expr {$v eq "true"}] }
    }
    if {$cur ne ""} { lappend rows $cur }
    set out {}
    foreach r $rows {
        if {[dict exists $r corner]} {
            if {[dict get $r name] eq ""} { error "results: $file:[dict get $r line]: a corner without a name" }
            lappend corners [dict get $r name]
            continue
        }
        foreach k {name figure} {
            if {[dict get $r $k] eq ""} { error "results: $file:[dict get $r line]: a row without $k" }
        }
        lappend out $r
    }
    if {!$own && ![llength $out]} { error "results: $file has no \[\[spec\]\] row" }
    if {!$own && ![llength $corners]} { error "results: $file has no \[\[corner\]\]" }
    return [dict create corners $corners rows $out]
}

# report.json: a dict with version name verdict time (its file's modification, UTC) and items
# (row name -> dict status text ?pending?) of the spec check. Errors on a missing file, text
# that is not one JSON object, a report without verdict or checks, or no spec check.
proc results::read_report {file} {
    set text [string trim [results::slurp $file "report"]]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "results: $file is not a JSON object"
    }
    if {[catch {json::json2dict $text} d]} { error "results: $file does not parse: $d" }
    foreach k {version name verdict checks} {
        if {[catch {dict get $d $k}]} { error "results: $file has no $k" }
    }
    if {![dict exists $d checks spec]} { error "results: $file has no spec check (a run with --only?)" }
    set items [dict create]
    foreach it [dict get $d checks spec items] {
        if {[catch {dict get $it name} n] || [catch {dict get $it status} s]} {
            error "results: $file: a spec item without name or status"
        }
        dict set items $n $it
    }
    set t [clock format [file mtime $file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return [dict create version [dict get $d version] name [dict get $d name] \
        verdict [dict get $d verdict] time $t items $items]
}

# spec/values.csv: row -> corner -> list of {value netlist}. The corner is the leading word of
# `where` and must be one of `corners`. Errors on a missing file, another header, a short line,
# a value that is not a number or an unknown corner.
proc results::read_values {file corners} {
    set lines [split [string trim [results::slurp $file "values file"]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "results: $file: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set d [dict create]; set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set f [split [string trim $line] ,]
        if {[llength $f] != 5} { error "results: $file:$ln: '$line' has [llength $f] fields, not 5" }
        lassign $f row where value unit net
        if {![results::isnum $value]} { error "results: $file:$ln: value '$value' is not a number" }
        regexp {^[A-Za-z0-9_]+} $where c
        if {![info exists c] || $c ni $corners} { error "results: $file:$ln: corner '$where' is not one of $corners" }
        dict lappend d $row [list $c $value $net]
        unset c
    }
    return $d
}

# Margin of `v` to the row's limits (negative: outside); the least margin is the worst.
proc results::margin {row v} {
    set m {}
    if {[dict get $row min] ne ""} { lappend m [expr {$v - [dict get $row min]}] }
    if {[dict get $row max] ne ""} { lappend m [expr {[dict get $row max] - $v}] }
    if {![llength $m]} { return 0.0 }
    return [tcl::mathfunc::min {*}$m]
}

# The worst value of `vals` (a list of {corner value netlist}) at `corner`, or "" when none.
proc results::worst_at {row vals corner} {
    set best ""
    foreach x $vals {
        lassign $x c v
        if {$c ne $corner} continue
        if {$best eq "" || [results::margin $row $v] < [results::margin $row $best]} { set best $v }
    }
    return $best
}

proc results::limit_text {row} {
    set lo [dict get $row min]; set hi [dict get $row max]; set u [dict get $row unit]
    if {$lo ne "" && $hi ne ""} { set t "$lo to $hi" } elseif {$lo ne ""} { set t "\u2265 $lo" } else { set t "\u2264 $hi" }
    if {$u ne ""} { append t " $u" }
    if {[dict get $row stretch]} { append t " (stretch)" }
    return $t
}

proc results::status_text {row item} {
    if {$item eq ""} { return [expr {[dict get $row stretch] ? "stretch, gates nothing" : "not judged"}] }
    switch -- [dict get $item status] {
        pass { return met }
        fail { return [expr {[dict exists $item pending] ? "open (missed)" : "missed"}] }
        error { return [expr {[dict exists $item pending] ? "open (not measured)" : "not measured (failed)"}] }
        default { return [dict get $item status] }
    }
}

proc results::num {v} {
    if {$v eq ""} { variable dash; return $dash }
    return [format %.5g $v]
}

# The table (markdown lines): a caption, then one line per row: row, status, limit, the
# worst value at each corner, the bench with its netlist kind, and the bench's CPU-minutes at
# each corner (on the first row of the bench; "(same run)" on the others).
proc results::table {limits report values cpu commit run} {
    variable model_benches; variable dash
    set corners [dict get $limits corners]
    set cap "Generated by `tcl/results.tcl` from the run in `$run` (signoff [dict get $report version],\
verdict SIGNOFF [dict get $report verdict], report written [dict get $report time]) at commit `$commit`.\
Rows of the locked limits file, then the project's own; worst figure per corner ($dash: no\
figure at that corner); CPU-minutes: the bench's ngspice runs (`cpu_min`)."
    set L [list $cap ""]
    lappend L "| row | status | limit | [join $corners { | }] | run (bench, netlist) | CPU-min [join $corners { / }] |"
    lappend L "|---|---|---|[string repeat ---| [llength $corners]]---|---|"
    set seen {}
    foreach r [dict get $limits rows] {
        set name [dict get $r name]
        set bench [lindex [split [dict get $r figure] .] 0]
        set vals [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set item [expr {[dict exists $report items $name] ? [dict get $report items $name] : ""}]
        set figs [lmap c $corners { results::num [results::worst_at $r $vals $c] }]
        if {$bench in $model_benches} {
            set kind model
        } elseif {[llength $vals]} {
            set kind [lindex $vals 0 2]
        } else {
            set kind ""
        }
        set runtext "`$bench`[expr {$kind ne "" ? ", $kind" : ""}]"
        if {$bench in $seen} {
            set ct "(same run)"
        } else {
            lappend seen $bench
            set ct [join [lmap c $corners {
                expr {[dict exists $cpu $bench $c] && [results::isnum [dict get $cpu $bench $c]]
                      ? [format %.1f [dict get $cpu $bench $c]] : $dash}
            }] " / "]
        }
        lappend L "| `$name` | [results::status_text $r $item] | [results::limit_text $r] | [join $figs { | }] | $runtext | $ct |"
    }
    return [join $L \n]
}

# bench -> corner -> cpu_min from the run folder's command logs (cputime::scan).
proc results::cpu {dir} {
    set d [dict create]
    foreach r [cputime::scan $dir] {
        lassign $r b c v
        dict set d $b $c $v
    }
    return $d
}

# `text` with what lies between the marker lines replaced by `table`. Errors unless each
# marker stands once, alone on its line, the begin marker first.
proc results::replace {text table {begin ""} {end ""}} {
    if {$begin eq ""} { set begin $results::begin }
    if {$end eq ""} { set end $results::end }
    set lines [split $text \n]
    set a [lsearch -all -exact $lines $begin]
    set b [lsearch -all -exact $lines $end]
    if {[llength $a] != 1 || [llength $b] != 1} {
        error "results: the document needs each of the lines '$begin' and '$end' once ([llength $a] and [llength $b] found)"
    }
    if {$b < $a} { error "results: '$end' stands before '$begin'" }
    return [join [concat [lrange $lines 0 $a] [list "" $table ""] [lrange $lines $b end]] \n]
}

# A figure that a bench printed at a corner (`name = number` in spec/BENCH/CORNER/command.log of
# the run folder dir). Errors when the log or the figure is missing or not a number.
proc results::bench_figure {dir bench corner name} {
    set f [file join $dir spec $bench $corner command.log]
    set text [results::slurp $f "bench log"]
    set v ""
    foreach line [split $text \n] {
        if {[regexp "^[string map {. \\.} $name] = (\\S+)\$" [string trim $line] -> x]} { set v $x }
    }
    if {$v eq ""} { error "results: $f has no line '$name = number'" }
    if {![results::isnum $v]} { error "results: $f: $name = '$v' is not a number" }
    return $v
}

# The power by block, at tt, from the benches that print it: a markdown table. Each source is
# {block conditions bench figure}; a bench the run did not hold reads "not run".
proc results::power_table {dir} {
    variable power_sources; variable dash
    set L [list "| block | conditions | bench, netlist | mW at tt |" "|---|---|---|---|"]
    foreach src $power_sources {
        lassign $src block cond bench name
        if {![file isdirectory [file join $dir spec $bench]]} {
            lappend L "| $block | $cond | `$bench`: not run | $dash |"
            continue
        }
        set v [results::bench_figure $dir $bench tt $name]
        set net [expr {$bench eq "flow" ? "routed layout" : "schematic"}]
        lappend L "| $block | $cond | `$bench` (`$name`), $net | [format %.4f $v] |"
    }
    return [join $L \n]
}

# The model bench's supply run at each of `corners`: a markdown table, a column a corner. The
# slow ramp: size and slew, lock held, largest phase error, largest frequency error, acquisition steps;
# the fast ramp: size and slew, lock held. Errors on a missing log or figure.
proc results::supply_table {dir corners} {
    set yn {0 no 1 yes}
    set L [list "| supply ramp | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    foreach ramp {slow fast} {
        set mv [lmap c $corners { results::bench_figure $dir model $c supply_${ramp}_mv_us }]
        set cells {}
        foreach c $corners {
            set held [results::bench_figure $dir model $c supply_${ramp}_lock_held]
            if {$held ni {0 1}} { error "results: supply_${ramp}_lock_held = '$held' at $c is not 0 or 1" }
            set t [dict get $yn $held]
            if {$ramp eq "slow"} {
                append t [format ", %.3f UI, %.1f ppm, %d" [results::bench_figure $dir model $c supply_slow_phi_max_ui] \
                              [results::bench_figure $dir model $c supply_slow_ppm_max] \
                              [results::bench_figure $dir model $c supply_slow_acq_steps]]
            }
            lappend cells $t
        }
        set amp [lmap c $corners { results::bench_figure $dir model $c supply_${ramp}_mv }]
        set ramps [lsort -unique [lmap a $amp v $mv { format "%g mV at %g mV/µs" $a $v }]]
        set what [expr {$ramp eq "slow" ? "lock held, largest phase error, largest frequency error, acquisition steps" : "lock held"}]
        lappend L "| [join $ramps { / }]: $what | [join $cells { | }] |"
    }
    return [join $L \n]
}

# The commit of the working tree that holds folder root (the run's own project), marked when it
# has changes not committed.
proc results::commit {root} {
    set h [exec git -C $root rev-parse HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} { append h " with changes not committed" }
    return $h
}

proc results::main {dir doc {limits_file ""} {config_file ""}} {
    variable root
    if {$limits_file eq ""} { set limits_file [file join $root signoff adpll.limits.toml] }
    if {$config_file eq ""} { set config_file [file join $root signoff adpll.toml] }
    set limits [results::read_limits $limits_file]
    # the project's own rows follow the locked ones
    foreach r [dict get [results::read_limits $config_file 1] rows] { dict lappend limits rows $r }
    set report [results::read_report [file join $dir report.json]]
    set values [results::read_values [file join $dir spec values.csv] [dict get $limits corners]]
    set cpu [results::cpu $dir]
    set t [results::table $limits $report $values $cpu [results::commit $dir] $dir]
    set text [results::slurp $doc "document"]
    set new [results::replace $text $t]
    variable pbegin; variable pend
    if {[string first $pbegin $new] >= 0} {
        set new [results::replace $new [results::power_table $dir] $pbegin $pend]
    }
    variable sbegin; variable send
    if {[string first $sbegin $new] >= 0} {
        set new [results::replace $new [results::supply_table $dir [dict get $limits corners]] $sbegin $send]
    }
    set fh [open $doc w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $new; close $fh
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] ni {2 3 4}} {
        puts stderr "usage: tclsh tcl/results.tcl RUN-FOLDER docs/datasheet.md ?LIMITS-FILE? ?CONFIG-FILE?"; exit 2
    }
    if {[catch {results::main {*}$::argv} msg]} { puts stderr $msg; exit 1 }
}
