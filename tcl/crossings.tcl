package require Tcl 8.6
if {[info commands ::wireload::config] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wireload.tcl]
}
namespace eval crossings {
    # bench, block: each block's shortest bench
    variable blocks {
        dco "DCO with bias"
        tdc "TDC"
        dcc "output buffer and duty corrector"
        clocking "retimer and integer counter"
    }
    variable dash "\u2014"
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The corners of a limits file: name -> dict process vdd temp params (a dict).
proc crossings::corners {limits_file} {
    set out [dict create]
    foreach t [wireload::tables $limits_file] {
        lassign $t kind keys at
        if {$kind ne "corner"} continue
        foreach k {name process vdd temp params} {
            if {![dict exists $keys $k]} { error "crossings: $limits_file:$at: a corner without $k" }
        }
        foreach k {vdd temp} {
            if {![results::isnum [dict get $keys $k]]} {
                error "crossings: $limits_file:$at: $k = '[dict get $keys $k]' is not a number"
            }
        }
        set p [dict get $keys params]
        if {![regexp {^\{(.*)\}$} $p -> inner]} { error "crossings: $limits_file:$at: params '$p' is not an inline table" }
        set pd [dict create]
        foreach kv [split $inner ,] {
            if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $kv -> k v] || ![results::isnum $v]} {
                error "crossings: $limits_file:$at: '[string trim $kv]' is not NAME = number"
            }
            dict set pd $k $v
        }
        dict set out [dict get $keys name] [dict create process [dict get $keys process] \
            vdd [dict get $keys vdd] temp [dict get $keys temp] params $pd]
    }
    return $out
}

# The one corner of `process`.
proc crossings::corner_of {corners process} {
    set hit [lmap c [dict keys $corners] {
        if {[dict get $corners $c process] ne $process} continue
        set c
    }]
    if {[llength $hit] != 1} { error "crossings: [llength $hit] corners of process $process, not one" }
    return [lindex $hit 0]
}

# The crossings, in order, as a list of dicts name corner at about: the slow corner at the
# coldest temperature and lowest supply, the fast corner at the hottest and the lowest supply,
# and each of the two with the other's passive spread (rscale, cscale).
proc crossings::define {limits_file} {
    set cs [crossings::corners $limits_file]
    set slow [crossings::corner_of $cs ss]
    set fast [crossings::corner_of $cs ff]
    set temps [lmap c [dict keys $cs] {dict get $cs $c temp}]
    set vdds [lmap c [dict keys $cs] {dict get $cs $c vdd}]
    set cold [tcl::mathfunc::min {*}$temps]
    set hot [tcl::mathfunc::max {*}$temps]
    set low [tcl::mathfunc::min {*}$vdds]
    set rc {}
    foreach c [list $slow $fast] {
        set p [dict get $cs $c params]
        foreach k {rscale cscale} {
            if {![dict exists $p $k]} { error "crossings: corner $c has no $k parameter" }
        }
        dict set rc $c [dict create rscale [dict get $p rscale] cscale [dict get $p cscale]]
    }
    return [list \
        [dict create name $slow-cold corner $slow at [dict create temp $cold vdd $low] \
            about "slow and cold"] \
        [dict create name $fast-hot corner $fast at [dict create temp $hot vdd $low] \
            about "fast and hot at low supply"] \
        [dict create name $slow-fastrc corner $slow at [dict get $rc $fast] \
            about "slow transistors, fast passives"] \
        [dict create name $fast-slowrc corner $fast at [dict get $rc $slow] \
            about "fast transistors, slow passives"]]
}

# The runs, as dicts name bench block crossing (the crossing's dict): every block's bench at
# every crossing. Errors on a bench the configuration lacks or one no corner bears on.
proc crossings::plan {limits_file config_file {blocks ""}} {
    if {$blocks eq ""} { set blocks $crossings::blocks }
    set cfg [wireload::config $limits_file $config_file]
    set out {}
    foreach {b block} $blocks {
        if {![dict exists $cfg benches $b]} {
            error "crossings: $config_file does not define bench $b (no \[\[bench\]\] named $b)"
        }
        if {[dict get $cfg benches $b] ne ""} { error "crossings: no corner bears on bench $b" }
        foreach x [crossings::define $limits_file] {
            lappend out [dict create name ${b}_[dict get $x name] bench $b block $block crossing $x]
        }
    }
    return $out
}

# The run named `name` of the plan.
proc crossings::run_of {plan name} {
    foreach r $plan {
        if {[dict get $r name] eq $name} { return $r }
    }
    error "crossings: no run '$name'; the runs are [join [lmap r $plan {dict get $r name}]]"
}

# signoff sim's bench and options for one run: BENCH --corner C --at NAME=VALUE ...
proc crossings::args {plan name} {
    set r [crossings::run_of $plan $name]
    set x [dict get $r crossing]
    set a [list [dict get $r bench] --corner [dict get $x corner]]
    dict for {k v} [dict get $x at] { lappend a --at $k=$v }
    return $a
}

# Every run of the plan from the folder `dir`, each a wireload::read_run dict with its plan
# entry's keys and time (its printout's modification).
proc crossings::read_runs {plan dir} {
    set out {}
    foreach r $plan {
        set x [dict get $r crossing]
        set run [wireload::read_run $dir [dict get $r name] [dict get $r bench] [dict get $x corner] \
            [dict get $x at] "at the crossing [dict get $x name]"]
        dict set run time [file mtime [file join $dir [dict get $r name].log]]
        lappend out [dict merge $run $r]
    }
    if {![llength $out]} { error "crossings: no run planned" }
    return $out
}

# The conditions of a crossing in words: "ss, -40 °C, 0.665 V" or "ss, rscale 0.8, cscale 0.9".
proc crossings::conditions {x} {
    set w [list [dict get $x corner]]
    dict for {k v} [dict get $x at] {
        switch -- $k {
            temp { lappend w "$v \u00b0C" }
            vdd { lappend w "$v V" }
            default { lappend w "$k $v" }
        }
    }
    return [join $w ", "]
}

# The rows that read `bench` at `corner`, in the configuration's order.
proc crossings::rows_of {cfg bench corner} {
    lmap r [dict get $cfg rows] {
        if {[wireload::bench_of $r] ne $bench || $corner ni [dict get $r corners]} continue
        set r
    }
}

# Why a run gave a row no figure: wireload::cause less the bench's source line that signoff
# quotes after the exit code (the end of the bench's log follows with the message itself).
proc crossings::cause {run row} {
    set t [wireload::cause $run $row]
    regsub {(exited with \d+): ".*"(; see )} $t {\1\2} t
    return $t
}

# One run's rows as {row figure margin verdict cause}: the figure at the crossing and its
# margin, or none and the cause of its absence; verdict met, missed or stopped.
proc crossings::judge {cfg run} {
    variable dash
    set corner [dict get $run crossing corner]
    set out {}
    foreach r [crossings::rows_of $cfg [dict get $run bench] $corner] {
        set name [dict get $r name]
        set v ""
        if {[dict exists $run values $name]} { set v [results::worst_at $r [dict get $run values $name] $corner] }
        if {$v eq ""} {
            lappend out [list $r $dash "" stopped [crossings::cause $run $name]]
            continue
        }
        set m [wireload::margin $r $v]
        lappend out [list $r [results::num $v] $m [expr {[lindex $m 0] < 0 ? "missed" : "met"}] ""]
    }
    return $out
}

# The tables (markdown): a caption, the runs with their verdicts, then every row of every run.
proc crossings::table {cfg runs runs_dir commit} {
    variable dash
    set tfmt {%Y-%m-%d %H:%M UTC}
    set times [lmap x $runs {dict get $x time}]
    set cpu 0.0; set nocpu 0
    foreach x $runs {
        if {[dict get $x cpu] ne ""} { set cpu [expr {$cpu + [dict get $x cpu]}] } else { incr nocpu }
    }
    set xs {}
    foreach x $runs {
        set c [dict get $x crossing]
        set t "`[dict get $c name]` ([dict get $c about]: [crossings::conditions $c])"
        if {$t ni $xs} { lappend xs $t }
    }
    set L [list "Generated by `tcl/crossings.tcl` at commit `$commit`. [llength $runs] runs of\
`signoff sim CONFIG BENCH --corner C --at NAME=VALUE ...` in `$runs_dir`, one ngspice at a time,\
written [clock format [tcl::mathfunc::min {*}$times] -format $tfmt -gmt 1] to\
[clock format [tcl::mathfunc::max {*}$times] -format $tfmt -gmt 1]; [format %.1f $cpu] CPU-minutes as the\
benches printed them ([expr {$nocpu ? "$nocpu runs stopped before printing theirs" : "every run printed its own"}]).\
Crossings: [join $xs {; }]. Margin: distance to the nearer limit in the row's unit (negative:\
outside), with its % of that limit." ""]
    lappend L "| run | block (bench) | crossing | netlist | written | CPU-min | exit | verdict |"
    lappend L "|---|---|---|---|---|---|---|---|"
    set judged {}
    foreach x $runs {
        set j [crossings::judge $cfg $x]
        lappend judged $x $j
        set n [dict create met 0 missed 0 stopped 0]
        foreach row $j { dict incr n [lindex $row 3] }
        if {![llength $j]} {
            set verdict "no row reads it"
        } elseif {[dict get $n stopped]} {
            set causes [lsort -unique [lmap row $j {expr {[lindex $row 3] eq "stopped" ? [lindex $row 4] : [continue]}}]]
            set verdict "stopped, [dict get $n stopped] of [llength $j] rows without a figure:\
[wireload::cell [join $causes {; }]]"
        } elseif {[dict get $n missed]} {
            set verdict "[dict get $n missed] of [llength $j] rows missed"
        } else {
            set verdict "all [llength $j] rows met"
        }
        set nets {}
        dict for {k vs} [dict get $x values] {
            foreach v $vs { lappend nets [lindex $v 2] }
        }
        set nets [lsort -unique $nets]
        set net [expr {[llength $nets] ? [join $nets /] : $dash}]
        set cpu $dash
        if {[dict get $x cpu] ne ""} { set cpu [format %.2f [dict get $x cpu]] }
        lappend L "| `[dict get $x name]` | [dict get $x block] (`[dict get $x bench]`) |\
[crossings::conditions [dict get $x crossing]] | $net | [clock format [dict get $x time] -format $tfmt -gmt 1] |\
$cpu | [dict get $x exit] | $verdict |"
    }
    lappend L "" "| run | row | limit | figure | margin | verdict |" "|---|---|---|---|---|---|"
    foreach {x j} $judged {
        foreach row $j {
            lassign $row r f m v
            if {$v eq "stopped"} { set v "stopped (the run's line)" }
            lappend L "| `[dict get $x name]` | `[dict get $r name]` | [results::limit_text $r] | $f |\
[wireload::margin_text $m] | $v |"
        }
    }
    return [join $L \n]
}

proc crossings::report {runs_dir out limits_file config_file {blocks ""}} {
    variable root
    set cfg [wireload::config $limits_file $config_file]
    set runs [crossings::read_runs [crossings::plan $limits_file $config_file $blocks] $runs_dir]
    set t [crossings::table $cfg $runs $runs_dir [results::commit $root]]
    set fh [open $out w]; fconfigure $fh -encoding utf-8; puts $fh $t; close $fh
}

# The limits and configuration files: those given, or the project's.
proc crossings::files {{limits_file ""} {config_file ""}} {
    variable root
    if {$limits_file eq ""} { set limits_file [file join $root signoff adpll.limits.toml] }
    if {$config_file eq ""} { set config_file [file join $root signoff adpll.toml] }
    return [list $limits_file $config_file]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage [join {"usage: tclsh tcl/crossings.tcl plan ?LIMITS CONFIG?"
        "       tclsh tcl/crossings.tcl args RUN ?LIMITS CONFIG?"
        "       tclsh tcl/crossings.tcl report RUNS-FOLDER OUT.md ?LIMITS CONFIG?"
        "       tclsh tcl/crossings.tcl fill OUT.md DOC.md"} \n]
    set cmd [lindex $::argv 0]; set args [lrange $::argv 1 end]
    # leading arguments of each command, before the optional LIMITS CONFIG
    set lead [dict create plan 0 args 1 report 2 fill 2]
    if {![dict exists $lead $cmd] || [llength $args] - [dict get $lead $cmd] ni [expr {$cmd eq "fill" ? 0 : {0 2}}]} {
        puts stderr $usage; exit 2
    }
    set k [dict get $lead $cmd]
    set own [lrange $args 0 [expr {$k - 1}]]
    set code [catch {
        set files [crossings::files {*}[lrange $args $k end]]
        switch -- $cmd {
            plan { puts [join [lmap r [crossings::plan {*}$files] {dict get $r name}]] }
            args { puts [crossings::args [crossings::plan {*}$files] {*}$own] }
            report { crossings::report {*}$own {*}$files }
            fill { wireload::fill {*}$own }
        }
    } msg]
    if {$code} { puts stderr $msg; exit 1 }
}
