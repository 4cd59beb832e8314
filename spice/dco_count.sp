* dco_count: 5-bit synchronous count of DCO edges with a capture register
* one AND and one XOR level between flops: ck at 9.5 GHz at ff
.subckt dco_count vdd vss ck rrd q4 q3 q2 q1 q0
* count flops
Xb0 vdd vss ck c0b c0 c0b tspc_dff
Xb1 vdd vss ck d1 c1 c1b tspc_dff
Xb2 vdd vss ck d2 c2 c2b tspc_dff
Xb3 vdd vss ck d3 c3 c3b tspc_dff
Xb4 vdd vss ck d4 c4 c4b tspc_dff
* next state
Xa2 vss vdd c1 c0 t2 AND2x2_ASAP7_75t_L
Xa3 vss vdd c0 c1 c2 t3 AND3x1_ASAP7_75t_L
Xa4 vss vdd c0 c1 c2 c3 t4 AND4x1_ASAP7_75t_L
Xx1 vss vdd c1 c0 d1 XOR2xp5_ASAP7_75t_L
Xx2 vss vdd c2 t2 d2 XOR2xp5_ASAP7_75t_L
Xx3 vss vdd c3 t3 d3 XOR2xp5_ASAP7_75t_L
Xx4 vss vdd c4 t4 d4 XOR2xp5_ASAP7_75t_L
* capture enable and gated capture clock
* gck: one low-phase pulse, capture on the first falling edge after rrd
Xr2 vdd vss ck rrd r2 r2b tspc_dff
* rrd on the upper device (pin B, next to enb): r2b holds the stack node at ground when rrd
* rises. On the lower device rrd's ff edge pulled that node, with no junction capacitance in the
* kit's cell, from 0.63 V within one 3 ps step, and the loop deck's Newton iterates diverged
* (design failures, "The ff ten-cycle run stopped when rrd hit the capture enable's stack node").
Xen vss vdd r2b rrd enb NAND2xp5_ASAP7_75t_L
Xgk vss vdd ck enb gck NOR2xp33_ASAP7_75t_L
* capture register
Xq0 vdd vss gck c0 q0 q0b tspc_dff
Xq1 vdd vss gck c1 q1 q1b tspc_dff
Xq2 vdd vss gck c2 q2 q2b tspc_dff
Xq3 vdd vss gck c3 q3 q3b tspc_dff
Xq4 vdd vss gck c4 q4 q4b tspc_dff
Cw1 c0 vss {cw}
Cw2 c1 vss {cw}
Cw3 c2 vss {cw}
Cw4 c3 vss {cw}
Cw5 c4 vss {cw}
Cw6 c0b vss {cw}
Cw7 c1b vss {cw}
Cw8 c2b vss {cw}
Cw9 c3b vss {cw}
Cw10 c4b vss {cw}
Cw11 d1 vss {cw}
Cw12 d2 vss {cw}
Cw13 d3 vss {cw}
Cw14 d4 vss {cw}
Cw15 t2 vss {cw}
Cw16 t3 vss {cw}
Cw17 t4 vss {cw}
Cw18 r2 vss {cw}
Cw19 r2b vss {cw}
Cw20 enb vss {cw}
Cw21 gck vss {cw}
Cw22 q0b vss {cw}
Cw23 q1b vss {cw}
Cw24 q2b vss {cw}
Cw25 q3b vss {cw}
Cw26 q4b vss {cw}
.ends dco_count
