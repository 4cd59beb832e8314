# wireload: every row's margin at the corners' wire load (cw) and at twice it, side by side
package require Tcl 8.6
package require json
if {[info commands ::results::read_limits] eq ""} {
    source [file join [file dirname [file normalize [info script]]] results.tcl]
}
namespace eval wireload {
    # benches that no [[bench]] entry declares free of corners, though cw cannot reach them
    variable cw_free {flow "the kit's stock flow places and extracts its own wires"}
    variable dash "\u2014"
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The tables of a TOML file of signoff's shape as a list of {kind keys line}: kind is the
# table's name (spec, bench, goal, corner, ...; "" for the top), keys a dict of its one-line
# `key = value` entries with quotes taken off strings.
proc wireload::tables {file} {
    set text [results::slurp $file "configuration"]
    set out {}; set kind ""; set keys [dict create]; set at 0; set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> t]} {
            lappend out [list $kind $keys $at]
            set kind $t; set keys [dict create]; set at $ln
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> k v]} {
            error "wireload: $file:$ln: '$line' is not a key = value line"
        }
        regsub {\s+#[^"\]\}]*$} $v {} v
        if {[regexp {^"(.*)"$} $v -> s]} { set v $s }
        dict set keys $k $v
    }
    lappend out [list $kind $keys $at]
    return $out
}

# The names in a TOML list of strings, e.g. ["tt", "ss"].
proc wireload::names {v} {
    if {![regexp {^\[.*\]$} $v]} { error "wireload: '$v' is not a list" }
    return [lmap {- n} [regexp -all -inline {"([^"]*)"} $v] { set n }]
}

# Everything the report needs of the locked limits and the project's configuration:
#   corners  corner names, in file order
#   cw       corner -> its wire-load parameter
#   rows     the [[spec]] rows (results::read_limits; locked ones first), each with corners
#            (its own list or every corner)
#   goals    the [[goal]] entries as rows named "spec.ROW" (the row they read must exist)
#   benches  bench -> its no_corners reason ("" where corners bear on it)
proc wireload::config {limits_file config_file} {
    set lim [results::read_limits $limits_file]
    set corners [dict get $lim corners]
    set rows [dict get $lim rows]
    foreach r [dict get [results::read_limits $config_file 1] rows] { lappend rows $r }
    set cw [dict create]; set rcorners [dict create]; set benches [dict create]; set goals {}
    foreach f [list $limits_file $config_file] {
        foreach t [wireload::tables $f] {
            lassign $t kind keys at
            switch -- $kind {
                corner {
                    set p [expr {[dict exists $keys params] ? [dict get $keys params] : ""}]
                    if {![regexp {[\{,]\s*cw\s*=\s*([^,\}\s]+)} $p -> v] || ![results::isnum $v] || $v <= 0} {
                        error "wireload: $f:$at: corner [dict get $keys name] has no cw parameter"
                    }
                    dict set cw [dict get $keys name] $v
                }
                spec {
                    if {[dict exists $keys corners]} {
                        set cs [wireload::names [dict get $keys corners]]
                        foreach c $cs {
                            if {$c ni $corners} { error "wireload: $f:$at: corner '$c' is not one of $corners" }
                        }
                        dict set rcorners [dict get $keys name] $cs
                    }
                }
                bench {
                    if {![dict exists $keys name]} { error "wireload: $f:$at: a bench without a name" }
                    dict set benches [dict get $keys name] \
                        [expr {[dict exists $keys no_corners] ? [dict get $keys no_corners] : ""}]
                }
                goal {
                    if {![dict exists $keys figure] || ![regexp {^spec\.(\S+)$} [dict get $keys figure] -> of]} {
                        error "wireload: $f:$at: a goal without a figure spec.ROW"
                    }
                    set g [dict create name [dict get $keys figure] figure [dict get $keys figure] of $of \
                        min "" max "" unit "" stretch 0 line $at]
                    foreach k {min max} {
                        if {![dict exists $keys $k]} continue
                        if {![results::isnum [dict get $keys $k]]} {
                            error "wireload: $f:$at: $k = '[dict get $keys $k]' is not a number"
                        }
                        dict set g $k [dict get $keys $k]
                    }
                    if {[dict get $g min] eq "" && [dict get $g max] eq ""} { error "wireload: $f:$at: a goal without min or max" }
                    lappend goals $g
                }
            }
        }
    }
    set rows [lmap r $rows {
        dict set r corners [expr {[dict exists $rcorners [dict get $r name]] ? [dict get $rcorners [dict get $r name]] : $corners}]
    }]
    foreach c $corners {
        if {![dict exists $cw $c]} { error "wireload: corner $c has no cw parameter" }
    }
    set goals [lmap g $goals {
        set of [lsearch -inline -index 1 -exact [lmap r $rows {list $r [dict get $r name]}] [dict get $g of]]
        if {$of eq ""} { error "wireload: goal [dict get $g name] reads no \[\[spec\]\] row" }
        set of [lindex $of 0]
        dict set g unit [dict get $of unit]
        dict set g corners [dict get $of corners]
    }]
    return [dict create corners $corners cw $cw rows $rows goals $goals benches $benches file $config_file]
}

proc wireload::bench_of {row} { lindex [split [dict get $row figure] .] 0 }

# Why the doubled wire load is not run for this bench, or "" when it is.
proc wireload::skip_reason {cfg bench} {
    variable cw_free
    if {[dict exists $cfg benches $bench]} {
        set nc [dict get $cfg benches $bench]
        return [expr {$nc ne "" ? "no corner bears on bench $bench ($nc)" : ""}]
    }
    if {[dict exists $cw_free $bench]} { return "cw does not reach bench $bench ([dict get $cw_free $bench])" }
    return ""
}

# The runs at the doubled wire load, as {bench corner} in the order of the rows: every corner
# of every row of a bench that corners bear on. Errors on a row whose bench the configuration
# does not define (unless cw cannot reach it).
proc wireload::plan {cfg} {
    set runs {}
    foreach r [dict get $cfg rows] {
        set b [wireload::bench_of $r]
        if {[wireload::skip_reason $cfg $b] ne ""} continue
        if {![dict exists $cfg benches $b]} {
            error "wireload: row [dict get $r name] reads bench $b, which [dict get $cfg file] does not define (no \[\[bench\]\] named $b)"
        }
        foreach c [dict get $r corners] {
            if {[list $b $c] ni $runs} { lappend runs [list $b $c] }
        }
    }
    # corners in the file's order within each bench
    set out {}; set done {}
    foreach x $runs {
        set b [lindex $x 0]
        if {$b in $done} continue
        lappend done $b
        foreach c [dict get $cfg corners] {
            if {[list $b $c] in $runs} { lappend out [list $b $c] }
        }
    }
    return $out
}

# The whole run at the corners' cw: results::read_report's dict plus figures (figure -> value)
# and values (results::read_values of its spec/values.csv).
proc wireload::read_base {dir corners} {
    set file [file join $dir report.json]
    set rep [results::read_report $file]
    set d [json::json2dict [string trim [results::slurp $file report]]]
    set figs [dict create]
    if {[dict exists $d figures]} {
        dict for {k v} [dict get $d figures] {
            if {[results::isnum $v]} { dict set figs $k $v }
        }
    }
    set notes [expr {[dict exists $d checks spec notes] ? [dict get $d checks spec notes] : {}}]
    dict set rep figures $figs
    dict set rep notes $notes
    dict set rep values [results::read_values [file join $dir spec values.csv] $corners]
    return $rep
}

# One run of `signoff sim ... --corner CORNER --at ...` (RUNS/NAME.log and
# RUNS/NAME/spec/values.csv) as a dict:
#   exit     signoff's exit code
#   values   row -> list of {corner value netlist}, every value taken at `corner` with the
#            conditions of `at` (a dict: name -> value; vdd, temp or a parameter)
#   rows     row -> "status: text" as the printout gives it
#   summary  the printout's line for the bench's run ("" if none)
#   last     the last line before the exit line
#   cpu      CPU-minutes the bench printed ("" if none)
# Errors on a missing printout (the run was not made), a printout without its exit line, a value
# taken elsewhere or under other conditions, and everything results::read_values rejects. A run
# without values.csv (signoff stopped before writing it) has no values.
proc wireload::read_run {runs name bench corner at what} {
    set log [file join $runs $name.log]
    if {![file exists $log]} {
        error "wireload: $log is missing: the run of $bench at $corner $what was not made"
    }
    set lines [lmap l [split [string trim [results::slurp $log printout]] \n] {string trimright $l}]
    if {![regexp {^exit (\d+)$} [lindex $lines end] -> code]} {
        error "wireload: $log does not end with signoff's exit code (a run cut short?)"
    }
    set out [dict create exit $code values {} rows {} summary "" last "" cpu "" name $name dir $runs]
    set body [lrange $lines 0 end-1]
    foreach l $body {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $l -> r st text]} { dict set out rows $r "$st: $text" }
        if {[string match "$bench $corner *: *" $l] && ![string match "row *" $l]} {
            dict set out summary [string range $l [string first ": " $l]+2 end]
        }
    }
    foreach l [lreverse $body] {
        if {[string trim $l] ne ""} { dict set out last [string trim $l]; break }
    }
    set csv [file join $runs $name spec values.csv]
    if {[file exists $csv]} {
        dict set out values [results::read_values $csv [list $corner]]
        set ln 1
        foreach l [lrange [split [string trim [results::slurp $csv "values file"]] \n] 1 end] {
            incr ln
            set where [lindex [split $l ,] 1]
            if {![wireload::taken_at $where $corner $at]} {
                error "wireload: $csv:$ln: '$where' is not $corner at [wireload::at_text $at]"
            }
        }
    }
    foreach f [glob -nocomplain -directory [file join $runs $name] -- spec/$bench/*/command.log] {
        set fh [open $f r]; set text [read $fh]; close $fh
        foreach {- x} [regexp -all -inline -line {^\s*cpu_min\s*=\s*(\S+)\s*$} $text] {
            if {[results::isnum $x]} { dict set out cpu $x }
        }
    }
    return $out
}

proc wireload::at_text {at} {
    join [lmap {k v} $at {string cat $k = $v}]
}

# True when a values.csv `where` ("ss temp=-40.0 vdd=0.665") names `corner` and exactly the
# conditions of `at`, in any order, each equal within 1e-6 of its size.
proc wireload::taken_at {where corner at} {
    set w [split [string trim $where] " "]
    if {[lindex $w 0] ne $corner || [llength $w] != [dict size $at] + 1} { return 0 }
    set seen {}
    foreach kv [lrange $w 1 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $kv -> k v] || ![dict exists $at $k] || $k in $seen} { return 0 }
        lappend seen $k
        set want [dict get $at $k]
        if {![results::isnum $v] || abs($v - $want) > 1e-6 * max(abs($want), 1e-30)} { return 0 }
    }
    return 1
}

# Why a row has no figure in a run at the doubled cw: the printout's row line (less its
# count of runs and its point, which the table's line names), else the bench's line, else
# its last line; with the error, or else the last line, of the command log it points to.
proc wireload::cause {run row} {
    if {[dict exists $run rows $row]} {
        set t [dict get $run rows $row]
        regsub {^not measured: } $t {} t
        regsub {^\d+ of \d+ runs gave no value: at [^,]*, } $t {} t
    } elseif {[dict get $run summary] ne ""} {
        set t [dict get $run summary]
    } elseif {[dict get $run last] ne ""} {
        set t [dict get $run last]
    } else {
        return "signoff printed nothing (exit [dict get $run exit])"
    }
    # the printout names the log from the project's root; the run's folder may lie elsewhere
    set key "/[dict get $run name]/spec/"
    if {[regexp {see (\S+)} $t -> p] && [set i [string first $key $p]] >= 0} {
        set f [file join [dict get $run dir] [dict get $run name] [string range $p [expr {$i + [string length $key] - 5}] end]]
        set f [string trimright $f ";,."]
        if {[file isfile $f]} {
            set lines [lmap l [split [results::slurp $f log] \n] {string trim $l}]
            set i [lsearch -exact $lines "while executing"]
            set last [lindex [lsearch -all -inline -not -exact $lines ""] end]
            if {$i > 0} { set last [lindex $lines $i-1] }
            if {$last ne ""} { append t "; the log ends: $last" }
        }
    }
    return $t
}

# {margin limit} of `v`: the distance to the row's nearer limit in its unit (figure - min or
# max - figure, the smaller; negative outside) and that limit; the % is taken against it.
proc wireload::margin {row v} {
    set best ""
    if {[dict get $row min] ne ""} { set best [list [expr {$v - [dict get $row min]}] [dict get $row min]] }
    if {[dict get $row max] ne ""} {
        set m [expr {[dict get $row max] - $v}]
        if {$best eq "" || $m < [lindex $best 0]} { set best [list $m [dict get $row max]] }
    }
    return $best
}

proc wireload::cell {text} {
    set text [string map {| \\| \n " "} $text]
    if {[string length $text] > 320} { set text "[string range $text 0 316]..." }
    return $text
}

# "+m (+p%)" of a margin and its limit; no % against a limit of 0; a dash for none.
proc wireload::margin_text {ml} {
    if {$ml eq ""} { variable dash; return $dash }
    lassign $ml m lim
    set t [format %+.4g $m]
    if {$m == 0} { set t 0 }
    if {$lim != 0} { append t [format " (%+.3g%%)" [expr {100.0 * $m / abs($lim)}]] }
    return $t
}

# Change of a margin from the corners' cw to twice it; "" when a side has none.
proc wireload::change_text {m1 m2} {
    if {$m1 eq "" || $m2 eq ""} { variable dash; return $dash }
    set d [expr {[lindex $m2 0] - [lindex $m1 0]}]
    set t [format %+.4g $d]
    if {$d == 0} { set t 0 }
    if {[lindex $m2 0] < 0 && [lindex $m1 0] >= 0} { append t " (now outside)" }
    if {[lindex $m2 0] >= 0 && [lindex $m1 0] < 0} { append t " (now inside)" }
    return $t
}

# The worst of `vals` ({corner value netlist}) over `corners`, or "".
proc wireload::worst_over {row vals corners} {
    set best ""
    foreach c $corners {
        set v [results::worst_at $row $vals $c]
        if {$v eq ""} continue
        if {$best eq "" || [results::margin $row $v] < [results::margin $row $best]} { set best $v }
    }
    return $best
}

# Text of a missing figure at the corners' cw: the report's item or note on the row.
proc wireload::base_missing {base name any} {
    variable dash
    if {$any} { return $dash }
    if {[dict exists $base items $name text]} { return "not measured: [wireload::cell [dict get $base items $name text]]" }
    foreach n [dict get $base notes] {
        if {[regexp "^stretch row [string map {. \\.} $name], (.*)\$" $n -> t]} { return [wireload::cell $t] }
    }
    return "not measured"
}

# The table (markdown lines): a caption, then a line for each row and corner it is judged at,
# then a line for each goal (worst over the corners of the row it reads).
proc wireload::table {cfg base runs runs_dir base_dir commit} {
    variable dash
    set cw [dict get $cfg cw]
    set cws [lsort -unique -real [dict values $cw]]
    set twice [lmap x $cws {format %.3g [expr {2.0 * $x * 1e15}]}]
    set once [lmap x $cws {format %.3g [expr {$x * 1e15}]}]
    set skipped {}
    foreach r [dict get $cfg rows] {
        set b [wireload::bench_of $r]
        set why [wireload::skip_reason $cfg $b]
        if {$why ne "" && $why ni $skipped} { lappend skipped $why }
    }
    set read [lsort -unique [lmap r [dict get $cfg rows] {wireload::bench_of $r}]]
    set unread {}
    foreach b [dict keys [dict get $cfg benches]] {
        if {$b ni $read} { lappend unread "`$b`" }
    }
    if {[llength $unread]} { lappend skipped "no row reads [join $unread {, }]" }
    set times [lmap x [dict values $runs] {dict get $x time}]
    set cpu 0.0
    foreach x [dict values $runs] {
        if {[dict get $x cpu] ne ""} { set cpu [expr {$cpu + [dict get $x cpu]}] }
    }
    set tfmt {%Y-%m-%d %H:%M UTC}
    set cap "Generated by `tcl/wireload.tcl` at commit `$commit`. At cw = [join $once /] fF: the whole run in\
`$base_dir` (signoff [dict get $base version], verdict SIGNOFF [dict get $base verdict], report written\
[dict get $base time]). At cw = [join $twice /] fF: [dict size $runs] runs of `signoff sim ... --at cw=...` in\
`$runs_dir`, written [clock format [tcl::mathfunc::min {*}$times] -format $tfmt -gmt 1] to\
[clock format [tcl::mathfunc::max {*}$times] -format $tfmt -gmt 1], [format %.1f $cpu] CPU-minutes as the\
benches printed them. Margin: distance to the nearer limit in the row's unit (negative: outside),\
with its % of that limit; change: margin at twice cw minus margin at cw. Not run at twice cw:\
[expr {[llength $skipped] ? [join $skipped {; }] : "none"}]."
    set L [list $cap ""]
    lappend L "| row | corner | limit | at [join $once /] fF | margin | at [join $twice /] fF | margin | change |"
    lappend L "|---|---|---|---|---|---|---|---|"
    set vals15 [dict get $base values]
    foreach r [dict get $cfg rows] {
        set name [dict get $r name]
        set b [wireload::bench_of $r]
        set why [wireload::skip_reason $cfg $b]
        set v15all [expr {[dict exists $vals15 $name] ? [dict get $vals15 $name] : {}}]
        foreach c [dict get $r corners] {
            set v15 [results::worst_at $r $v15all $c]
            if {$v15 ne ""} {
                set f15 [results::num $v15]
                set m15 [wireload::margin $r $v15]
            } else {
                set f15 [wireload::base_missing $base $name [llength $v15all]]
                set m15 ""
            }
            set m30 ""
            if {$why ne ""} {
                set f30 "not run: $why"
            } else {
                set run [dict get $runs [list $b $c]]
                set vals [dict get $run values]
                set v30 ""
                if {[dict exists $vals $name]} { set v30 [results::worst_at $r [dict get $vals $name] $c] }
                if {$v30 ne ""} {
                    set f30 [results::num $v30]
                    set m30 [wireload::margin $r $v30]
                } else {
                    set f30 "failed: [wireload::cell [wireload::cause $run $name]]"
                }
            }
            lappend L "| `$name` | $c | [results::limit_text $r] | $f15 | [wireload::margin_text $m15] | $f30\
| [wireload::margin_text $m30] | [wireload::change_text $m15 $m30] |"
        }
    }
    foreach g [dict get $cfg goals] {
        set of [dict get $g of]
        set row [lindex [lsearch -inline -index 1 -exact [lmap r [dict get $cfg rows] {list $r [dict get $r name]}] $of] 0]
        set b [wireload::bench_of $row]
        set why [wireload::skip_reason $cfg $b]
        set f [dict get $g figure]
        set m15 ""
        if {[dict exists $base figures $f]} {
            set v15 [dict get $base figures $f]
            set m15 [wireload::margin $g $v15]
            set f15 [results::num $v15]
        } else {
            set f15 "not measured"
        }
        set m30 ""
        if {$why ne ""} {
            set f30 "not run: $why"
        } else {
            set all {}; set failed {}
            foreach c [dict get $g corners] {
                set run [dict get $runs [list $b $c]]
                if {[dict exists $run values $of]} {
                    set v [results::worst_at $row [dict get $run values $of] $c]
                    if {$v ne ""} { lappend all [list $c $v]; continue }
                }
                lappend failed "at $c, [wireload::cause $run $of]"
            }
            if {[llength $failed]} {
                set f30 "failed: [wireload::cell [lindex $failed 0]]"
            } else {
                # the figure a goal reads is the row's worst, by the row's own limits
                set v30 [wireload::worst_over $row $all [dict get $g corners]]
                set f30 [results::num $v30]
                set m30 [wireload::margin $g $v30]
            }
        }
        lappend L "| goal `$f` | worst of [join [dict get $g corners] /] | [results::limit_text $g] | $f15\
| [wireload::margin_text $m15] | $f30 | [wireload::margin_text $m30] | [wireload::change_text $m15 $m30] |"
    }
    return [join $L \n]
}

# Every planned run at twice its corner's cw, as {bench corner} -> read_run dict with its time.
proc wireload::read_runs {cfg dir} {
    set runs [dict create]
    foreach x [wireload::plan $cfg] {
        lassign $x b c
        set run [wireload::read_run $dir ${b}_$c $b $c [dict create cw [expr {2.0 * [dict get $cfg cw $c]}]] "with doubled cw"]
        dict set run time [file mtime [file join $dir ${b}_$c.log]]
        dict set runs $x $run
    }
    if {![dict size $runs]} { error "wireload: no bench to run at twice cw" }
    return $runs
}

proc wireload::report {base_dir runs_dir out {limits_file ""} {config_file ""}} {
    variable root
    if {$limits_file eq ""} { set limits_file [file join $root signoff adpll.limits.toml] }
    if {$config_file eq ""} { set config_file [file join $root signoff adpll.toml] }
    set cfg [wireload::config $limits_file $config_file]
    set base [wireload::read_base $base_dir [dict get $cfg corners]]
    set runs [wireload::read_runs $cfg $runs_dir]
    set t [wireload::table $cfg $base $runs $runs_dir $base_dir [results::commit $root]]
    set fh [open $out w]; fconfigure $fh -encoding utf-8; puts $fh $t; close $fh
}

# The runs' names BENCH_CORNER, for make.
proc wireload::runs {{limits_file ""} {config_file ""}} {
    variable root
    if {$limits_file eq ""} { set limits_file [file join $root signoff adpll.limits.toml] }
    if {$config_file eq ""} { set config_file [file join $root signoff adpll.toml] }
    return [lmap x [wireload::plan [wireload::config $limits_file $config_file]] {join $x _}]
}

# A document with the generated table put between its results markers.
proc wireload::fill {report doc} {
    set new [results::replace [results::slurp $doc document] [string trimright [results::slurp $report report]]]
    set fh [open $doc w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $new; close $fh
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage [join {"usage: tclsh tcl/wireload.tcl plan ?LIMITS CONFIG?"
        "       tclsh tcl/wireload.tcl report BASE-RUN RUNS-FOLDER OUT.md ?LIMITS CONFIG?"
        "       tclsh tcl/wireload.tcl fill OUT.md DOC.md"} \n]
    set cmd [lindex $::argv 0]; set args [lrange $::argv 1 end]
    if {!($cmd eq "plan" && [llength $args] in {0 2} || $cmd eq "report" && [llength $args] in {3 5}
          || $cmd eq "fill" && [llength $args] == 2)} {
        puts stderr $usage; exit 2
    }
    switch -- $cmd {
        plan { set code [catch {puts [join [wireload::runs {*}$args]]} msg] }
        report { set code [catch {wireload::report {*}$args} msg] }
        fill { set code [catch {wireload::fill {*}$args} msg] }
    }
    if {$code} { puts stderr $msg; exit 1 }
}
