* tdc_ring: phase-regulator ring of the TDC, a NAND and four stages
* same NAND cell in every stage: equal delay in odd and even rotations
.subckt tdc_ring vdd vss ref start p1 p2 p3 p4 p5
* START buffer: two inverters; it drives the NAND's second input and the counter's reset.
Nb1n rb ref vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb1p rb ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb2n start rb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nb2p start rb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* stage 1: NAND(start, p5) -> p1
N1e p1 start vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ second input's pmos: off while the ring runs
N1a p1 p5 u1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07      $ stacked pull-up, two fins each
N1b u1 p5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1c p1 p5 d1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ input nmos, one fin
N1d d1 start vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ second input's nmos, two fins
* stage 2: p1 -> p2 (second input tied high)
N2e p2 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2a p2 p1 u2 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2b u2 p1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N2c p2 p1 d2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2d d2 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* stage 3: p2 -> p3
N3e p3 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3a p3 p2 u3 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3b u3 p2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3c p3 p2 d3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N3d d3 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* stage 4: p3 -> p4
N4e p4 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4a p4 p3 u4 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4b u4 p3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N4c p4 p3 d4 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N4d d4 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* stage 5: p4 -> p5
N5e p5 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5a p5 p4 u5 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N5b u5 p4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N5c p5 p4 d5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N5d d5 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* tap loads: each tap also drives its coarse arbiter and the launch's polarity mux (outside);
* this capacitor sets t_s.
Cl1 p1 vss {0.60f*cscale}
Cl2 p2 vss {0.60f*cscale}
Cl3 p3 vss {0.60f*cscale}
Cl4 p4 vss {0.60f*cscale}
Cl5 p5 vss {0.60f*cscale}
Crb rb vss {cw}
Cst start vss {cw}
Cp1 p1 vss {cw}
Cp2 p2 vss {cw}
Cp3 p3 vss {cw}
Cp4 p4 vss {cw}
Cp5 p5 vss {cw}
Cu1 u1 vss {cw}
Cu2 u2 vss {cw}
Cu3 u3 vss {cw}
Cu4 u4 vss {cw}
Cu5 u5 vss {cw}
Cd1 d1 vss {cw}
Cd2 d2 vss {cw}
Cd3 d3 vss {cw}
Cd4 d4 vss {cw}
Cd5 d5 vss {cw}
.ends tdc_ring
