* clkout: output clock path with continuous duty correction
* non-inverting from ck to out; a high duty lowers vc
.subckt clkout vdd vss vbn ck en out
Xea vdd vss ck vc en ea edge_adjust
Xob vdd vss ea out outbuf
Xdt vdd vss out avg ref dcc_detect
Xam vdd vss vbn en avg ref vc dcc_amp
Cw1 vc  vss {cw}
Cw2 ea  vss {cw}
Cw3 avg vss {cw}
Cw4 ref vss {cw}
.ends clkout
