# sta: loop logic synthesised by Yosys at the slow corner, timed by OpenSTA
# synthesis and timing only: no placement, no wires, no repair by sizing
package require Tcl 8.6
if {[info commands ::spice::add_cpu] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. tcl spice.tcl]
}

namespace eval sta {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the flow platform's WC lists (config.mk, LVT)
    variable libs {
        asap7sc7p5t_AO_LVT_SS_nldm_211120.lib.gz
        asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz
        asap7sc7p5t_OA_LVT_SS_nldm_211120.lib.gz
        asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib
        asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz
    }
    # the platform's DONT_USE_CELLS
    variable dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}
    # ABC's load model, the platform's ABC_DRIVER_CELL and ABC_LOAD_IN_FF (fF): with it ABC
    # buffers high fanout and sizes cells; without it a select bit drives 160 gates unbuffered
    variable abc_constr "set_driving_cell BUFx2_ASAP7_75t_L\nset_load 3.898\n"
    # ABC's delay target (ps): the 4 ns cycle less uncertainty, setup and clock-to-output,
    # divided by the 5% derate; a loose target lets ABC trade adder depth for area
    variable abc_delay_ps 3700
    # figures timing.tcl must print
    variable kinds {codes codes_registered reg_to_reg setup hold}
}

# The platform folder: $FLOW_HOME/platforms/asap7 (or $FLOW_HOME/flow/platforms/asap7).
proc sta::platform {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { error "sta: FLOW_HOME is not set" }
    foreach d [list [file join $::env(FLOW_HOME) platforms asap7] [file join $::env(FLOW_HOME) flow platforms asap7]] {
        if {[file isdirectory [file join $d lib NLDM]]} { return $d }
    }
    error "sta: no asap7 platform under $::env(FLOW_HOME)"
}

# Plain copies of the Liberty files of corner ss or ff in dir/lib (Yosys's ABC reads no gzip).
# Returns their paths.
proc sta::unpack_libs {dir {corner ss}} {
    variable libs
    set src [file join [sta::platform] lib NLDM]
    file mkdir [file join $dir lib]
    set out {}
    foreach l $libs {
        set l [string map [list _SS_ _[string toupper $corner]_] $l]
        set f [file join $src $l]
        if {![file exists $f]} { error "sta: $f is missing" }
        set dst [file join $dir lib [file rootname [file tail $l]]]
        if {[file extension $l] eq ".gz"} {
            exec gzip -dc $f > $dst
        } else {
            set dst [file join $dir lib $l]
            file copy -force $f $dst
        }
        lappend out $dst
    }
    return $out
}

# Yosys script: read with slang, generic synthesis (products as radix-4 Booth trees, adders as
# Han-Carlson prefix trees), flops then gates onto the kit's cells. With `flat` 0 the hierarchy
# is kept; `map` is the ABC line's own arguments, `tail` the lines after the mapping.
proc sta::synth_lines {sources libs flat map tail} {
    variable dont_use
    set du [join [lmap c $dont_use {string cat "-dont_use " $c}]]
    set seq [lsearch -inline -glob $libs *SEQ*]
    set libargs [join [lmap l $libs {string cat "-liberty " $l}]]
    return [join [list \
        {*}[lmap l $libs {string cat "read_liberty -lib -ignore_miss_dir -setattr blackbox " $l}] \
        "read_slang [expr {$flat ? "" : "--keep-hierarchy "}]--top adpll_ctrl [join $sources]" \
        "hierarchy -check -top adpll_ctrl" \
        "synth -top adpll_ctrl [expr {$flat ? "-flatten " : ""}]-booth -run :fine" \
        "techmap -map +/techmap.v -map +/choices/han-carlson.v" \
        "synth -top adpll_ctrl -run fine:" \
        "dfflibmap -liberty $seq $du" \
        "opt" \
        "abc [string trim "$map $libargs $du"]" \
        {*}$tail \
        "stat $libargs"] \n]\n
}

# The timing run's script: flat, ABC with the delay target and the load model, the netlist out.
proc sta::yosys_script {sources libs netlist constr} {
    variable abc_delay_ps
    set s [sta::synth_lines $sources $libs 1 "-D $abc_delay_ps -constr $constr" [list \
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_L H -locell TIELOx1_ASAP7_75t_L L" \
        "setundef -zero" "opt_clean" "check -assert"]]
    return "${s}write_verilog -noattr -noexpr -nohex -nodec $netlist\n"
}

# Yosys script for the cells of each module: the same synthesis with the hierarchy kept and
# ABC mapping for area, one stat a module.
proc sta::module_script {sources libs} {
    return [sta::synth_lines $sources $libs 0 "" [list "opt_clean"]]
}

# Cells of each module from a Yosys log's per-module stats (the module's own cells, its
# instances of other modules counted once each): a dict module -> cells. Errors when there is none.
proc sta::parse_modules {text} {
    set out [dict create]
    set mod ""
    foreach line [split $text \n] {
        if {[regexp {^=== \\?([^$ ]+)\S* ===$} [string trim $line] -> m]} { set mod $m; continue }
        if {$mod ne "" && [regexp {^\s*(\d+)\s+[-+\d.eE]+\s+cells\s*$} $line -> n]} {
            dict set out $mod $n
            set mod ""
        }
    }
    if {![dict size $out]} { error "sta: no module's cell count in the synthesis log" }
    return $out
}

# Run `cmd` (a list) in dir with its output to log, adding its CPU time to spice::cpu.
# Errors when it exits non-zero.
proc sta::run {dir name cmd} {
    set log [file join $dir $name.log]
    set cpu [file join $dir $name.cpu]
    set rc [catch {exec sh -c "[join [lmap a $cmd {string cat ' $a '}]] > '$log' 2>&1; r=\$?; times > '$cpu'; exit \$r"} msg]
    spice::add_cpu $cpu
    set fh [open $log r]; set out [read $fh]; close $fh
    if {$rc} { error "sta: $name failed ($msg); see $log" }
    return $out
}

# Cells and area from a Yosys log's last stat. Errors when it has none.
proc sta::parse_stat {text} {
    set cells ""; set area ""
    foreach {- n} [regexp -all -inline -line {^\s*(\d+)\s+[-+\d.eE]+\s+cells\s*$} $text] { set cells $n }
    foreach {- a} [regexp -all -inline -line {Chip area for module '\\?adpll_ctrl':\s*([\d.]+)} $text] { set area $a }
    if {$cells eq "" || $area eq ""} { error "sta: no cell count or area in the synthesis log" }
    return [dict create cells $cells area_um2 $area]
}

# The "sta: NAME = value" lines of timing.tcl as a dict. Errors on a line that doesn't parse,
# a slack, delay or point count that is not a number, or a kind whose slack (with the prefix
# of the corner) is missing.
proc sta::parse_figures {text {prefix ""}} {
    variable kinds
    set d [dict create]
    foreach line [split $text \n] {
        if {![string match "sta: *" $line]} continue
        if {![regexp {^sta: ([a-z_]+) = (\S+)$} $line -> k v]} { error "sta: '$line' does not parse" }
        if {[regexp {_(slack_ps|delay_ps|points)$} $k]
            && (![string is double -strict $v] || [regexp -nocase {nan|inf} $v])} {
            error "sta: $k = '$v' is not a number"
        }
        dict set d $k $v
    }
    foreach k $kinds {
        if {![dict exists $d ${prefix}${k}_slack_ps]} { error "sta: no ${prefix}${k}_slack_ps in the timing output" }
    }
    return $d
}

proc sta::main {dir} {
    variable root; variable kinds; variable abc_constr
    file mkdir $dir
    set dir [file normalize $dir]
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set libs [sta::unpack_libs $dir]
    set netlist [file join $dir adpll_ctrl.v]
    set ys [file join $dir synth.ys]
    set constr [file join $dir abc.constr]
    set fh [open $constr w]; puts -nonewline $fh $abc_constr; close $fh
    set fh [open $ys w]; puts -nonewline $fh [sta::yosys_script $sources $libs $netlist $constr]; close $fh
    file delete -force $netlist
    sta::run $dir yosys [list yosys -q -l [file join $dir synth.log] -s $ys]
    set fh [open [file join $dir synth.log]]; set st [sta::parse_stat [read $fh]]; close $fh
    puts "cells = [dict get $st cells]"
    puts "area_um2 = [dict get $st area_um2]"
    set ysm [file join $dir modules.ys]
    set fh [open $ysm w]; puts -nonewline $fh [sta::module_script $sources $libs]; close $fh
    sta::run $dir yosys_modules [list yosys -q -l [file join $dir modules.log] -s $ysm]
    set fh [open [file join $dir modules.log]]; set mods [sta::parse_modules [read $fh]]; close $fh
    dict for {m n} $mods { puts "cells_$m = $n" }
    foreach corner {ss ff} prefix {"" ff_} {
        set run [file join $dir timing_$corner.tcl]
        set fh [open $run w]
        puts $fh [list set libs [expr {$corner eq "ss" ? $libs : [sta::unpack_libs $dir $corner]}]]
        puts $fh [list set netlist $netlist]
        puts $fh [list set sdc [file join $root flow constraints.sdc]]
        puts $fh [list set report [file join $dir timing_$corner.rpt]]
        puts $fh [list set prefix $prefix]
        puts $fh [list source [file join $root flow timing.tcl]]
        close $fh
        set out [sta::run $dir timing_$corner [list sta -no_init -exit $run]]
        set f [sta::parse_figures $out $prefix]
        dict for {k v} $f {
            if {[regexp {_(slack_ps|delay_ps|points)$} $k]} { puts "$k = $v" }
        }
        foreach k $kinds {
            if {[dict exists $f ${prefix}${k}_from]} {
                puts "path $prefix$k: [dict get $f ${prefix}${k}_from] -> [dict get $f ${prefix}${k}_to]"
            }
        }
    }
    spice::report_cpu
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set dir [expr {[llength $::argv] ? [lindex $::argv 0] : [file join $sta::root build flow]}]
    if {[catch {sta::main $dir} msg]} { puts stderr "sta: $msg"; exit 1 }
}
