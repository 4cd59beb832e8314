* sa_arbiter: sense-amplifier arbiter with SR latch
* db lags d by one inverter: a constant offset, calibrated
.subckt sa_arbiter vdd vss d ck hold q qb
Ndbn db d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ local complement of d: two fins, so that db follows d
Ndbp db d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ closely; a falling d still decides some ps later than a rising one (the (c, parity) offsets)
Nt x ck vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ tail: two fins, fast evaluation
N1 a1 d x vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07       $ input pair: two fins each, sigma(Vt) 10.6 mV
N2 a2 db x vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3 sn sp a1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07     $ cross-coupled regeneration, two fins: fast resolution
N4 sp sn a2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np3 sn sp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np4 sp sn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np5 sn ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ precharge of the sense nodes while ck is low
Np6 sp ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np7 a1 ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ precharge of the pair's drains: no memory of the last decision
Np8 a2 ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* hold freezes the latch, so a late resolution cannot change a decoded code
* SR latch of two OAI21 gates, q = NOT((sn OR hold) AND qb): with hold low a NAND latch (sn low,
* d was high, sets q; sp low resets it; both high holds); with hold high two cross-coupled inverters.
Nq1p q sn yq vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07    $ set pull-up in series with hold's: two fins, sets as fast as one fin alone
Nq3p yq hold vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq2p q qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nq1n q sn xq vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nq3n q hold xq vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08      $ hold: keeps the pull-down on whatever sn does
Nq2n xq qb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb1p qb sp yb vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb3p yb hold vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb2p qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb1n qb sp xb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb3n qb hold xb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb2n xb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cdb db vss {cw}
Cx x vss {cw}
Ca1 a1 vss {cw}
Ca2 a2 vss {cw}
Csn sn vss {cw}
Csp sp vss {cw}
Cxq xq vss {cw}
Cxb xb vss {cw}
Cyq yq vss {cw}
Cyb yb vss {cw}
.ends sa_arbiter
