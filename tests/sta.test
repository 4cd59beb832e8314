# Tests of flow/sta.tcl: reading OpenSTA's figures (tests/cases/sta_figures.txt, the output of
# the first run on the loop logic) and Yosys's cell count, and the synthesis script.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow sta.tcl]
set cases [file join $here cases]
proc case {name} { set fh [open [file join $::cases $name]]; set t [read $fh]; close $fh; return $t }

test figures-known {slacks, delays and ends of each kind, as printed} -body {
    set d [sta::parse_figures [case sta_figures.txt]]
    list [dict get $d codes_slack_ps] [dict get $d codes_registered_slack_ps] [dict get $d codes_to_phi_delay_ps] \
        [dict get $d reg_to_reg_slack_ps] [dict get $d hold_slack_ps] [dict get $d codes_from] [dict get $d codes_to]
} -result {-4249.2 -709.2 2683.8 174.5 31.7 {qm[5]} _8675_/D}
test figures-prefix {the fast corner's figures carry its prefix, and the prefix is required} -body {
    set t [string map {"sta: " "sta: ff_"} [case sta_figures.txt]]
    list [dict get [sta::parse_figures $t ff_] ff_hold_slack_ps] [catch {sta::parse_figures $t} m] $m
} -result {31.7 1 {sta: no codes_slack_ps in the timing output}}
test figures-missing {output without one kind's slack (a crashed run) fails} -body {
    sta::parse_figures [join [lsearch -all -inline -not [split [case sta_figures.txt] \n] {sta: hold_slack_ps*}] \n]
} -returnCodes error -match glob -result {*no hold_slack_ps*}
test figures-empty {no figure at all fails} -body {
    sta::parse_figures "OpenSTA 3.1.0\nSegmentation fault\n"
} -returnCodes error -match glob -result {*no codes_slack_ps*}
test figures-garbled {a slack that is not a number fails} -body {
    sta::parse_figures [string map {"codes_slack_ps = -4249.2" "codes_slack_ps = INF"} [case sta_figures.txt]]
} -returnCodes error -match glob -result {*codes_slack_ps = 'INF' is not a number*}
test figures-unparsed {a figure line that does not parse fails} -body {
    sta::parse_figures "[case sta_figures.txt]sta: hold slack = 3\n"
} -returnCodes error -match glob -result {*'sta: hold slack = 3' does not parse*}

test stat-known {cells and area from the last stat of a Yosys log} -body {
    sta::parse_stat "   Number of cells:   10\n     4404  527.577 cells\n\n   Chip area for module '\\adpll_ctrl': 527.577300\n"
} -result {cells 4404 area_um2 527.577300}
test stat-exponent {an area printed with an exponent} -body {
    sta::parse_stat "    16621 2.12E+03 cells\n   Chip area for module '\\adpll_ctrl': 2118.794760\n"
} -result {cells 16621 area_um2 2118.794760}
test stat-missing {a log without stat fails} -body {
    sta::parse_stat "ERROR: Module `adpll_ctrl' not found!\n"
} -returnCodes error -match glob -result {*no cell count or area*}

test script-libs {synthesis maps flops on the SS sequential library, gates on all five, avoiding the platform's cells} -body {
    set s [sta::yosys_script {rtl/a.sv rtl/b.sv} {/l/AO_SS.lib /l/SEQ_SS.lib} /o/n.v /o/abc.constr]
    list [regexp -line {^read_slang --top adpll_ctrl rtl/a.sv rtl/b.sv$} $s] \
        [regexp -line {^synth -top adpll_ctrl -flatten -booth -run :fine$} $s] \
        [regexp -line {^dfflibmap -liberty /l/SEQ_SS.lib -dont_use \*x1p\*_ASAP7\* } $s] \
        [regexp -line {^abc -D 3700 -constr /o/abc.constr -liberty /l/AO_SS.lib -liberty /l/SEQ_SS.lib -dont_use} $s] \
        [regexp -line {^write_verilog .* /o/n.v$} $s] [regexp -- {-m slang} $s]
} -result {1 1 1 1 1 0}
test modules-known {each module's own cells from a hierarchical stat} -body {
    sta::parse_modules "=== pi_filter\$adpll_ctrl.u_pi ===\n\n   Number of cells: 5\n     3548 4.1E+02 cells\n\n=== \\adpll_ctrl ===\n     812 90.1 cells\n"
} -result {pi_filter 3548 adpll_ctrl 812}
test modules-missing {a log without a module's count fails} -body {
    sta::parse_modules "=== pi_filter ===\n   no statistics\n"
} -returnCodes error -match glob -result {*no module's cell count*}

test script-modules {the per-module script keeps the hierarchy and maps for area, with no netlist} -body {
    set s [sta::module_script {rtl/a.sv} {/l/AO_SS.lib /l/SEQ_SS.lib}]
    list [regexp -line {^read_slang --keep-hierarchy --top adpll_ctrl rtl/a.sv$} $s] \
        [regexp -line {^synth -top adpll_ctrl -booth -run :fine$} $s] [regexp -- {-flatten|-D |write_verilog} $s] \
        [regexp -line {^stat -liberty /l/AO_SS.lib -liberty /l/SEQ_SS.lib$} $s]
} -result {1 1 0 1}

test script-constr {ABC's load model: the platform's driver cell and load, one line each} -body {
    split [string trim $sta::abc_constr] \n
} -result {{set_driving_cell BUFx2_ASAP7_75t_L} {set_load 3.898}}

test run-ok {a tool's output comes back from its log, and its CPU time is counted} -setup {
    set d [makeDirectory sta_run]
} -body {
    set before $spice::cpu
    list [string trim [sta::run $d echo {echo "a b" c}]] [file exists [file join $d echo.cpu]] [expr {$spice::cpu >= $before}]
} -cleanup { removeDirectory sta_run } -result {{a b c} 1 1}
test run-fail {a tool that exits non-zero fails, naming its log} -setup {
    set d [makeDirectory sta_fail]
} -body {
    sta::run $d tool {sh -c "echo broken; exit 3"}
} -cleanup { removeDirectory sta_fail } -returnCodes error -match glob -result {sta: tool failed*see *tool.log}

cleanupTests
