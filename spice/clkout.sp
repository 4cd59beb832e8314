* clkout -- output clock path with continuous duty-cycle correction.
* ck -> edge_adjust (inverting, skewed by vc) -> outbuf (three inverters) -> out (50 fF spine).
* dcc_detect averages out and makes vdd/2; dcc_amp integrates (vdd/2 - average) into vc: a high
* duty lowers vc, which shortens the spine's high time. Non-inverting from ck to out.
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
