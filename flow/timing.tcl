# timing: OpenSTA on the synthesised logic at one corner
# flow/sta.tcl sets libs, netlist, sdc, report and prefix first
foreach f $libs { read_liberty $f }
read_verilog $netlist
link_design adpll_ctrl
source $sdc

proc figure {name value} { puts "sta: $::prefix$name = $value" }

# A register's name: the named net its output drives, directly or through the inverter that a
# QN-only flop needs (synthesis numbers the cells, not the nets).
proc label {pin} {
    set p [get_pins -quiet $pin]
    if {![llength $p]} { return [get_full_name [get_ports $pin]] }
    set inst [get_cells -of_objects $p]
    foreach o [get_pins -of_objects $inst -filter "direction == output"] {
        set net [get_nets -of_objects $o]
        if {![string match _* [get_full_name $net]]} { return [get_full_name $net] }
        foreach l [get_pins -quiet -of_objects $net -filter "direction == input"] {
            foreach o2 [get_pins -of_objects [get_cells -of_objects $l] -filter "direction == output"] {
                set n2 [get_full_name [get_nets -of_objects $o2]]
                if {![string match _* $n2]} { return $n2 }
            }
        }
    }
    return [get_full_name $inst]
}

# worst path of a kind: slack, start, end, cells on it, data path delay (ps)
proc worst {tag args} {
    set pe [find_timing_paths {*}$args -group_path_count 1 -sort_by_slack]
    if {![llength $pe]} { figure ${tag}_paths 0; return }
    set p [lindex $pe 0]
    set pts [get_property $p points]
    set t0 [get_property [lindex $pts 0] arrival]
    set t1 [get_property [lindex $pts end] arrival]
    figure ${tag}_slack_ps [format %.1f [get_property $p slack]]
    figure ${tag}_delay_ps [format %.1f [expr {$t1 - $t0}]]
    figure ${tag}_points [llength $pts]
    figure ${tag}_from [label [get_full_name [get_property $p startpoint]]]
    figure ${tag}_to [label [get_full_name [get_property $p endpoint]]]
}

set regs [all_registers -data_pins]
set rst [get_ports rst_n]
# decode, phase error and filter: the codes to the registers they feed
worst codes -path_delay max -from $codes -to $regs
# the same with the codes held in registers clocked on REF's fall (one pipeline stage more)
set_input_delay -clock clk_ref -clock_fall -max 60 $codes
worst codes_registered -path_delay max -from $codes -to $regs
set_input_delay -clock clk_ref -max $code_arrival_ps $codes
worst reg_to_reg -path_delay max -from [all_registers -clock_pins] -to $regs
worst setup -path_delay max
worst hold -path_delay min

report_checks -path_delay max -from $codes -to $regs -format full_clock_expanded \
    -fields {fanout cap slew} -digits 1 > $report
report_checks -path_delay max -from [all_registers -clock_pins] -to $regs -digits 1 >> $report
report_checks -path_delay min -digits 1 >> $report
report_tns >> $report
report_wns >> $report
