* tdc: phase-scaled Vernier TDC, parent of the ring, launch and Vernier
* coarse latches frozen from RRD + 3 t_s: select and qm are the same decisions
.subckt tdc vdd vss ref rrd fine_en m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0
xring vdd vss ref start p1 p2 p3 p4 p5 tdc_ring
xcm1 vdd vss pt1 rrdb hold qm1 qmb1 sa_arbiter
xcm2 vdd vss pt2 rrdb hold qm2 qmb2 sa_arbiter
xcm3 vdd vss pt3 rrdb hold qm3 qmb3 sa_arbiter
xcm4 vdd vss pt4 rrdb hold qm4 qmb4 sa_arbiter
xcm5 vdd vss pt5 rrdb hold qm5 qmb5 sa_arbiter
xlaunch vdd vss p1 p2 p3 p4 p5 qm1 qm2 qm3 qm4 qm5 qmb1 qmb2 qmb3 qmb4 qmb5 rrd fine_en slow fast rrdb hold pt1 pt2 pt3 pt4 pt5 pb5 tdc_launch
xrot vdd vss pb5 start g3 g2 g1 g0 tdc_rot
xcg3 vdd vss g3 rrdb vss m3 mb3 sa_arbiter
xcg2 vdd vss g2 rrdb vss m2 mb2 sa_arbiter
xcg1 vdd vss g1 rrdb vss m1 mb1 sa_arbiter
xcg0 vdd vss g0 rrdb vss m0 mb0 sa_arbiter
xvern vdd vss slow fast qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0 vernier
Cg3 g3 vss {cw}
Cg2 g2 vss {cw}
Cg1 g1 vss {cw}
Cg0 g0 vss {cw}
Cqmb1 qmb1 vss {cw}
Cqmb2 qmb2 vss {cw}
Cqmb3 qmb3 vss {cw}
Cqmb4 qmb4 vss {cw}
Cqmb5 qmb5 vss {cw}
Cmb0 mb0 vss {cw}
Cmb1 mb1 vss {cw}
Cmb2 mb2 vss {cw}
Cmb3 mb3 vss {cw}
.ends tdc
