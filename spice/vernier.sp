* vernier: fine line of the TDC, 8 stages and 8 arbiters
* end stage with open outputs loads the last stage as the others
.subckt vernier vdd vss slow_in fast_in qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0
xst0 vdd vss slow_in s1 fast_in f1 vernier_stage
xst1 vdd vss s1 s2 f1 f2 vernier_stage
xst2 vdd vss s2 s3 f2 f3 vernier_stage
xst3 vdd vss s3 s4 f3 f4 vernier_stage
xst4 vdd vss s4 s5 f4 f5 vernier_stage
xst5 vdd vss s5 s6 f5 f6 vernier_stage
xst6 vdd vss s6 s7 f6 f7 vernier_stage
xst7 vdd vss s7 s8 f7 f8 vernier_stage
xar0 vdd vss s1 f1 vss qr0 qrb0 sa_arbiter
xar1 vdd vss s2 f2 vss qr1 qrb1 sa_arbiter
xar2 vdd vss s3 f3 vss qr2 qrb2 sa_arbiter
xar3 vdd vss s4 f4 vss qr3 qrb3 sa_arbiter
xar4 vdd vss s5 f5 vss qr4 qrb4 sa_arbiter
xar5 vdd vss s6 f6 vss qr5 qrb5 sa_arbiter
xar6 vdd vss s7 f7 vss qr6 qrb6 sa_arbiter
xar7 vdd vss s8 f8 vss qr7 qrb7 sa_arbiter
xend vdd vss s8 send f8 fend vernier_stage
Cqrb0 qrb0 vss {cw}
Cqrb1 qrb1 vss {cw}
Cqrb2 qrb2 vss {cw}
Cqrb3 qrb3 vss {cw}
Cqrb4 qrb4 vss {cw}
Cqrb5 qrb5 vss {cw}
Cqrb6 qrb6 vss {cw}
Cqrb7 qrb7 vss {cw}
.ends vernier
