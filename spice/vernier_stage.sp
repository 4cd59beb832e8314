* vernier_stage: one stage, slow and fast non-inverting pairs
* equal structure in both lines: only the differential delay counts
.subckt vernier_stage vdd vss si so fi fo
Ns1n sm si vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ slow: one fin each against the fast pair's two sets delta (no trim capacitor)
Ns1p sm si vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2n so sm vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2p so sm vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf1n fm fi vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ fast: two fins; its output drives the arbiter's clock
Nf1p fm fi vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nf2n fo fm vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nf2p fo fm vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Csm sm vss {cw}
Cso so vss {cw}
Cfm fm vss {cw}
Cfo fo vss {cw}
.ends vernier_stage
