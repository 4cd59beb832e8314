# crossings: each block's shortest bench once at the crossings of the corners' ranges (slow and
# cold; fast and hot at the lowest supply; each process against the other extreme's passives),
# its figures against the rows that read the bench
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

# The runs, as dicts name bench crossing (the crossing's dict): every block's bench at every
# crossing. Errors on a bench the configuration lacks or one no corner bears on.
proc crossings::plan {limits_file config_file} {
    variable blocks
    set cfg [wireload::config $limits_file $config_file]
    set out {}
    foreach {b -} $blocks {
        if {![dict exists $cfg benches $b]} {
            error "crossings: $config_file does not define bench $b (no \[\[bench\]\] named $b)"
        }
        if {[dict get $cfg benches $b] ne ""} { error "crossings: no corner bears on bench $b" }
        foreach x [crossings::define $limits_file] {
            lappend out [dict create name ${b}_[dict get $x name] bench $b crossing $x]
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
