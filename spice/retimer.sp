* retimer: REF sampled on DCO rising edges by two master-slave flops
* static flops, no dynamic node: rrd must not glitch while held
.subckt retimer vdd vss ref ck rrd
* local clock phases: ckb = !ck, ckp = ck (one inverter load on the DCO tap)
Np0 ckb ck  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ drives 4 transmission gates and 4 clocked keepers
Nn0 ckb ck  vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1 ckp ckb vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn1 ckp ckb vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* flop 1: ref -> s1 (inverted), r1 = ref sampled
* master: transparent while ck is low
Nt1n ref ckb m1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt1p ref ckp m1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np2 m2 m1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ master loop: regenerates a near-edge sample
Nn2 m2 m1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np3 m3 m2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ master feedback inverter, closed while ck is high
Nn3 m3 m2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf1n m3 ckp m1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf1p m3 ckb m1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* slave: transparent while ck is high
Nt2n m2 ckp s1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt2p m2 ckb s1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np4 r1 s1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ r1 = ref sampled; loads: flop 2 and the keeper
Nn4 r1 s1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np5 s3 r1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn5 s3 r1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf2n s3 ckb s1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf2p s3 ckp s1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* flop 2: r1 -> u1 (inverted) -> rrd
Nt3n r1 ckb n1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt3p r1 ckp n1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np6 n2 n1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn6 n2 n1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np7 n3 n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn7 n3 n2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3n n3 ckp n1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3p n3 ckb n1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt4n n2 ckp u1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: u1 carries the output inverter's gate
Nt4p n2 ckb u1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np8 u2 u1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn8 u2 u1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np9 u3 u2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn9 u3 u2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf4n u3 ckb u1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf4p u3 ckp u1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* output: rrd = !u1, 6 fins each way for about 8 fF in well under 20 ps at tt
Np10 rrd u1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nn10 rrd u1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Cw1 ckb vss {cw}
Cw2 ckp vss {cw}
Cw3 m1 vss {cw}
Cw4 m2 vss {cw}
Cw5 m3 vss {cw}
Cw6 s1 vss {cw}
Cw7 r1 vss {cw}
Cw8 s3 vss {cw}
Cw9 n1 vss {cw}
Cw10 n2 vss {cw}
Cw11 n3 vss {cw}
Cw12 u1 vss {cw}
Cw13 u2 vss {cw}
Cw14 u3 vss {cw}
.ends retimer
