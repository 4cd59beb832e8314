# loop logic against the 250 MHz REF (ps, fF); registers on REF's fall
# codes held 1.6 ns after REF's rise at ss with word 8 (caller: code_arrival_ps)
if {![info exists code_arrival_ps]} { set code_arrival_ps 1600 }

create_clock -name clk_ref -period 4000 [get_ports clk_ref]
set_clock_transition 20 [get_clocks clk_ref]
set_clock_uncertainty 20 [get_clocks clk_ref]

# the register block's bus clock, taken at the REF rate; its settings reach the REF domain as
# levels written while the loop is idle, and its start bit through a two-flop synchroniser
set bus [get_ports -quiet bus_clk]
if {[llength $bus]} {
    create_clock -name bus_clk -period 4000 $bus
    set_clock_transition 20 [get_clocks bus_clk]
    set_clock_groups -asynchronous -group clk_ref -group bus_clk
}

# the layout's tree, once built
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# each code is held by a kit inverter-sized driver; each output drives a kit inverter
# the reset is an ideal net, as the clock is: its buffer tree comes with the layout, and one
# inverter driving every flop would read as 9 ns of slew
set_driving_cell -lib_cell INVx1_ASAP7_75t_L -pin Y [delete_from_list [all_inputs] [get_ports rst_n]]
set_input_transition 20 [get_ports rst_n]
set_load 1.0 [all_outputs]

# 5% on every delay: late paths slower, early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# port budgets from the registers' mean clock arrival (0 before the tree). The registers take
# REF's fall as the rise of an inverted clock, so the arrival is a number rather than a reference
# pin; with two corners in one session, each check counts from the mean of the corner where it
# binds: setup from the later (slow), hold from the earlier (fast)
source /opt/signoff/sdc.tcl
proc clock_means {clock} {
    # the flow's corners, or the one of a plain timer
    set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : {{}}}]
    return [lmap c $corners { mean_clock_arrival $clock $c }]
}
set m [clock_means clk_ref]
set ref_late [tcl::mathfunc::max {*}$m]
set ref_early [tcl::mathfunc::min {*}$m]
if {[llength $bus]} {
    set m [clock_means bus_clk]
    set bus_late [tcl::mathfunc::max {*}$m]
    set bus_early [tcl::mathfunc::min {*}$m]
}

# codes: late bound at ss, early bound at ff (the hold side)
set codes [get_ports {m[*] qm[*] qr[*] q[*]}]
set_input_delay -clock clk_ref -max [expr {$code_arrival_ps + $ref_late}] $codes
set_input_delay -clock clk_ref -min [expr {400 + $ref_early}] $codes

# bus inputs launched by the bus clock; reset and the rest from REF-domain registers on the fall
foreach p [all_inputs -no_clocks] {
    set n [get_full_name $p]
    if {[regexp {^(m|qm|qr|q)\[} $n]} continue
    if {[llength $bus] && [string match bus_* $n]} {
        set_input_delay -clock bus_clk -max [expr {400 + $bus_late}] $p
        set_input_delay -clock bus_clk -min [expr {400 + $bus_early}] $p
    } else {
        set_input_delay -clock clk_ref -clock_fall -max [expr {100 + $ref_late}] $p
        set_input_delay -clock clk_ref -clock_fall -min [expr {100 + $ref_early}] $p
    }
}

# the power manager's request toggle and word: asynchronous to REF, into a two-flop synchroniser
# (the word held while the request is open), so no hold check; setup keeps the bound above
set pm [get_ports -quiet {pm_req pm_word[*]}]
if {[llength $pm]} { set_false_path -hold -from $pm }

# bank codes settle within the cycle they are set in; read data within a bus cycle
foreach p [all_outputs] {
    if {[llength $bus] && [string match bus_* [get_full_name $p]]} {
        set_output_delay -clock bus_clk -max [expr {400 - $bus_late}] $p
        set_output_delay -clock bus_clk -min [expr {400 - $bus_early}] $p
    } else {
        set_output_delay -clock clk_ref -clock_fall -max [expr {0 - $ref_late}] $p
        set_output_delay -clock clk_ref -clock_fall -min [expr {0 - $ref_early}] $p
    }
}
