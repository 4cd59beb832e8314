package require Tcl 8.6
if {[info commands ::spice::add_cpu] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. tcl spice.tcl]
}

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # OpenROAD's threads: the detailed router sets the bench's time; it takes every core the
    # benches beside it leave (8 at most). Plain nproc counts OMP_NUM_THREADS, which signoff sets
    # to 1 for ngspice (the router then ran on one thread); --all counts the cores
    variable threads [expr {min(8, [exec nproc --all])}]
    # stages: name and the flow's targets
    variable stages {
        synth  @yosys
        layout {do-1_synth do-floorplan do-place do-cts do-route}
    }
    # files a stage leaves in results/ that the next one reads
    variable products {
        synth  {1_1_yosys_canonicalize.rtlil 1_2_yosys.v clock_period.txt}
        layout {5_route.odb 5_route.sdc}
    }
    # the specification's least derate (%)
    variable derate_min 5
    # timed corners; the typical one (the kit's TT at 0.7 V, 25 C) for the power table alone
    variable corners {slow fast}
    variable typical typical
    # the logic's sources (flow::use_sources)
    variable sources {}
}

# The logic's sources, normalised: those given, or the project's rtl/*.sv. Errors on a file that
# is missing or on none at all.
proc flow::use_sources {given} {
    variable root; variable sources
    set files [expr {[llength $given] ? $given : [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]}]
    if {![llength $files]} { error "flow: no sources of the logic" }
    foreach f $files {
        if {![file isfile $f]} { error "flow: source $f is missing" }
    }
    set sources [lmap f $files { file normalize $f }]
    return $sources
}

# The flow's folders under work: results, logs, reports, objects.
proc flow::dirs {work} {
    set d {}
    foreach k {results logs reports objects} {
        dict set d $k [file join $work $k asap7 adpll_ctrl base]
    }
    return $d
}

# Run the stock flow's make on targets with the project's configuration; output to log, CPU
# time to spice::cpu. Errors when make fails.
proc flow::make {work log targets {vars {}}} {
    variable root; variable threads; variable sources
    set cpu $log.cpu
    set cmd [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] ADPLL_ROOT=$root WORK_HOME=$work \
        ADPLL_RTL=[join $sources] NUM_CORES=$threads {*}$vars {*}$targets]
    set q [join [lmap a $cmd {string cat ' [string map {' '\\''} $a] '}]]
    set rc [catch {exec sh -c "cd '$work' && $q > '$log' 2>&1; r=\$?; times > '$cpu'; exit \$r"} msg]
    spice::add_cpu $cpu
    if {$rc} { error "flow: make [join $targets] failed; see $log" }
}

# Remove what an earlier run wrote: every run builds afresh (benches share no results).
proc flow::clear {work} {
    dict for {k d} [flow::dirs $work] { file delete -force $d }
}

# Delete the databases of the flow's intermediate steps (50 MB each on this logic), keeping every
# stage's products.
proc flow::prune {res} {
    variable products
    set keep [concat {*}[dict values $products]]
    foreach f [glob -nocomplain -directory $res *.odb] {
        if {[file tail $f] ni $keep} { file delete $f }
    }
}

# Run the stages in order from an empty work folder; returns the stages run.
proc flow::build {work} {
    variable stages; variable products
    set dirs [flow::dirs $work]
    set res [dict get $dirs results]
    flow::clear $work
    file mkdir {*}[dict values $dirs]
    set ran {}
    foreach {stage targets} $stages {
        if {$targets eq "@yosys"} {
            # the netlist's chain (the clock period file, canonical RTLIL, netlist)
            flow::make $work [file join $work $stage.log] [list [file join $res 1_2_yosys.v]]
        } else {
            flow::make $work [file join $work $stage.log] $targets
        }
        foreach p [dict get $products $stage] {
            if {![file exists [file join $res $p]]} { error "flow: $stage left no $p" }
        }
        flow::prune $res
        lappend ran $stage
    }
    return $ran
}

# The derates as the timer holds them after reading the committed SDC, on the top's ports alone
# (a netlist of ports, no cells): a few seconds, before any stage of the flow. Returns the timer's
# set_timing_derate lines.
proc flow::readback {work} {
    variable root; variable sources
    set dir [file join $work settings]
    file mkdir $dir
    set ports [file join $dir ports.v]
    if {![llength $sources]} { error "flow: no sources of the logic" }
    set ys "read_slang --top adpll_ctrl [join $sources]\nhierarchy -top adpll_ctrl\nproc\ndelete t:*\nopt_clean -purge\nwrite_verilog -noattr $ports\n"
    set fh [open [file join $dir ports.ys] w]; puts -nonewline $fh $ys; close $fh
    flow::run $dir yosys [list yosys -q -s [file join $dir ports.ys]]
    set lib [file join $::env(FLOW_HOME) platforms asap7 lib NLDM asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz]
    set held [file join $dir held.sdc]
    file delete -force $held
    set tcl [join [list [list read_liberty $lib] [list read_verilog $ports] "link_design adpll_ctrl" \
        [list source [file join $root flow constraints.sdc]] [list write_sdc -no_timestamp $held]] \n]
    set fh [open [file join $dir readback.tcl] w]; puts $fh $tcl; close $fh
    flow::run $dir sta [list sta -no_init -exit [file join $dir readback.tcl]]
    return [lsearch -all -inline -glob [split [flow::slurp $held] \n] {set_timing_derate *}]
}

# Run cmd (a list) in dir, output to NAME.log, CPU time to spice::cpu. Errors when it fails.
proc flow::run {dir name cmd} {
    set log [file join $dir $name.log]
    set q [join [lmap a $cmd {string cat ' [string map {' '\\''} $a] '}]]
    set rc [catch {exec sh -c "cd '$dir' && $q > '$log' 2>&1; r=\$?; times > '$log.cpu'; exit \$r"} msg]
    spice::add_cpu $log.cpu
    if {$rc} { error "flow: $name failed; see $log" }
}

# Violations the detailed router left: its last count in the route log. Errors when the log has
# none or the router did not finish.
proc flow::parse_route {text} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} { error "flow: no violation count in the route log" }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "flow: the route log does not show the router finishing"
    }
    return [lindex $counts end]
}

# The least derate margin (%), early or late, over cell and net delays, of the timer's
# set_timing_derate lines. Errors on a line without a value or side, or a delay kind left
# underated.
proc flow::derate_pct {lines} {
    set margin {}
    foreach line $lines {
        set args [lrange [string trim $line] 1 end]
        set v [lindex $args end]
        if {![string is double -strict $v]} { error "flow: '$line' has no derate" }
        set side [expr {"-early" in $args ? "early" : ("-late" in $args ? "late" : "")}]
        if {$side eq ""} { error "flow: '$line' is neither early nor late" }
        set kinds [lmap k {cell_delay net_delay} { expr {"-$k" in $args ? $k : [continue]} }]
        if {![llength $kinds]} { set kinds {cell_delay net_delay} }
        set m [expr {$side eq "late" ? $v - 1.0 : 1.0 - $v}]
        foreach k $kinds { dict set margin $side,$k $m }
    }
    foreach k {early,cell_delay early,net_delay late,cell_delay late,net_delay} {
        if {![dict exists $margin $k]} { error "flow: no $k derate in the report" }
    }
    return [format %.2f [expr {100.0 * [tcl::mathfunc::min {*}[dict values $margin]]}]]
}

# Figures of the report that flow/report.tcl writes: derate_pct from the derates as the
# timer wrote them back (the least margin, early or late, over cell and net delays), worst setup
# and hold slack (ns) at each corner, and the logic's power (mW) at each corner. Errors on a
# missing corner, slack or power (the typical corner's power too), a number that does not
# parse, or a delay kind left underated.
proc flow::parse_report {text} {
    variable corners; variable typical
    set d [dict create]
    set derates {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match "set_timing_derate *" $line]} { lappend derates $line; continue }
        if {[regexp {^(setup|hold) (\S+) (\S+)$} $line -> kind corner v]} {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || abs($v) > 1e3} {
                error "flow: $kind slack at $corner = '$v' is not a slack"
            }
            dict set d ${kind}_slack_${corner}_ns $v
            continue
        }
        if {[regexp {^power (\S+) (\S+)$} $line -> corner v]} {
            if {![string is double -strict $v] || $v <= 0 || $v > 1} {
                error "flow: power at $corner = '$v' is not a power"
            }
            dict set d logic_power_${corner}_mw [format %.3f [expr {$v * 1e3}]]
            continue
        }
        error "flow: report line '$line' does not parse"
    }
    dict set d derate_pct [flow::derate_pct $derates]
    set need [list logic_power_${typical}_mw]
    foreach c $corners { lappend need setup_slack_${c}_ns hold_slack_${c}_ns logic_power_${c}_mw }
    foreach k $need {
        if {![dict exists $d $k]} { error "flow: no $k in the report" }
    }
    return $d
}

proc flow::slurp {f} {
    if {![file exists $f]} { error "flow: $f is missing" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

proc flow::main {work {given {}}} {
    variable root; variable corners; variable typical; variable derate_min
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { error "flow: FLOW_HOME is not set" }
    flow::use_sources $given
    file mkdir $work
    set work [file normalize $work]
    set t0 [clock milliseconds]
    # the settings first: a derate below the specification's stops the bench before the layout,
    # with the figure printed for its row
    set early [flow::derate_pct [flow::readback $work]]
    if {$early < $derate_min} {
        puts "flow: the SDC's derate reads back as $early%, below the specification's $derate_min%: no layout built"
        spice::figure derate_pct $early
        spice::report_cpu
        spice::figure wall_min [format %.2f [expr {([clock milliseconds] - $t0) / 60000.0}]]
        return
    }
    set ran [flow::build $work]
    set dirs [flow::dirs $work]
    # the routed layout timed afresh: wires extracted, the SDC read after the tree
    set rpt [file join [dict get $dirs reports] flow_report.txt]
    file delete -force $rpt
    flow::make $work [file join $work report.log] run \
        [list RUN_SCRIPT=[file join $root flow report.tcl] RUN_LOG_NAME_STEM=flow_report FLOW_REPORT=$rpt \
            "CORNERS=[join [concat $corners $typical]]"]
    set f [flow::parse_report [flow::slurp $rpt]]
    set viol [flow::parse_route [flow::slurp [file join [dict get $dirs logs] 5_2_route.log]]]
    puts "stages run: [join $ran]"
    spice::figure router_violations $viol
    spice::figure derate_pct [dict get $f derate_pct]
    foreach c $corners {
        foreach k {setup hold} { spice::figure ${k}_slack_${c}_ns [dict get $f ${k}_slack_${c}_ns] }
    }
    spice::figure logic_power_mw [dict get $f logic_power_${typical}_mw]
    foreach c $corners { spice::figure logic_power_${c}_mw [dict get $f logic_power_${c}_mw] }
    spice::report_cpu
    spice::figure wall_min [format %.2f [expr {([clock milliseconds] - $t0) / 60000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # the work folder: the one given, signoff's run folder, or build/layout
    if {[llength $::argv]} {
        set work [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $flow::root build layout]
    }
    if {[catch {flow::main $work [lrange $::argv 1 end]} msg]} {
        puts stderr [expr {[string match flow:* $msg] ? $msg : "flow: $msg"}]
        exit 1
    }
}
