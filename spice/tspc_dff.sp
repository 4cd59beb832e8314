* tspc_dff: TSPC D flop, rising edge, with output inverter
* weak keeper: holds while the clock rests low
.subckt tspc_dff vdd vss ck d q qb
* stage 1, p-latch: x = !d while ck is low, held while ck is high
Np1 a  d  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ two pmos in series: 2 fins to match the 1-fin pull-down
Np2 x  ck a   vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1 x  d  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ x only has to discharge the stage-2 gate
* stage 2, precharged n-stage: y high while ck is low, y = d after the rising edge
Np3 y  ck vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ precharge within half a 9.5 GHz period at ff
Nn2 y  x  b   vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07  $ 3+3 in series: y falls before stage 3 dips a held qb below 3/4 vdd
Nn3 b  ck vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* stage 3, n-latch: qb = !y while ck is high, held while ck is low
Np4 qb y  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn4 qb ck c   vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2-fin pair: a 1-fin pair let qb fall in 55 ps at ff, past a 9.5 GHz high phase
Nn5 c  y  vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* output inverter
Np5 q  qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ drives one kit gate input and a wire
Nn6 q  qb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* keeper: weak inverter q -> qb, two 1-fin devices in series each way (overpowered by stage 3)
Np6 k1 q  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np7 qb q  k1  vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn7 qb q  k2  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn8 k2 q  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw1 a  vss {cw}
Cw2 x  vss {cw}
Cw3 y  vss {cw}
Cw4 b  vss {cw}
Cw5 c  vss {cw}
Cw6 qb vss {cw}
Cw7 q  vss {cw}
Cw8 k1 vss {cw}
Cw9 k2 vss {cw}
.ends tspc_dff
