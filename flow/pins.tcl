# pin plan, placed with the floorplan: TDC code and DCO count in on the left (TDC and counter),
# bank codes and enables out on the right (DCO), the register bus along the bottom, clocks,
# reset, status and the rest on top
proc pin_names {ports} { return [lmap p $ports { get_full_name $p }] }
set left [pin_names [get_ports {m[*] qm[*] qr[*] q[*]}]]
set right [pin_names [get_ports {band[*] acq[*] trk[*] en fine_en}]]
set bottom [pin_names [get_ports -quiet {bus_*}]]
set top {}
foreach p [pin_names [concat [all_inputs] [all_outputs]]] {
    if {$p ni $left && $p ni $right && $p ni $bottom} { lappend top $p }
}
set_io_pin_constraint -pin_names $left -region left:*
set_io_pin_constraint -pin_names $right -region right:*
set_io_pin_constraint -pin_names $bottom -region bottom:*
set_io_pin_constraint -pin_names $top -region top:*
# the platform's pin layers (IO_PLACER_H, IO_PLACER_V are unset in this stage)
place_pins -hor_layers M4 -ver_layers M5
