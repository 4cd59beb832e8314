* retimer -- REF sampled on DCO rising edges by two static master-slave flops. The first flop
* resolves a REF edge that falls near a DCO edge; the second gives it one more DCO period, so rrd
* rises (falls) one DCO period after the first DCO rising edge that follows REF's rise (fall).
* rrd clocks the TDC's 13 sense-amplifier arbiters (about 0.5 fF each) and the rotation-counter
* capture: about 8 fF with wires, driven by a 6-fin output inverter.
* Static transmission-gate flops (no dynamic node): rrd must not glitch while it is held.
* Ports: vdd vss ref ck rrd.
.subckt retimer vdd vss ref ck rrd
* local clock phases: ckb = !ck, ckp = ck (one inverter load on the DCO tap)
Np0 ckb ck  vdd vdd pmos_lvt l=20n nfin=2  $ drives 4 transmission gates and 4 clocked keepers
Nn0 ckb ck  vss vss nmos_lvt l=20n nfin=2
Np1 ckp ckb vdd vdd pmos_lvt l=20n nfin=3
Nn1 ckp ckb vss vss nmos_lvt l=20n nfin=3
* ---- flop 1: ref -> s1 (inverted), r1 = ref sampled
* master: transparent while ck is low
Nt1n ref ckb m1 vss nmos_lvt l=20n nfin=1
Nt1p ref ckp m1 vdd pmos_lvt l=20n nfin=1
Np2 m2 m1 vdd vdd pmos_lvt l=20n nfin=2  $ master loop: regenerates a near-edge sample
Nn2 m2 m1 vss vss nmos_lvt l=20n nfin=2
Np3 m3 m2 vdd vdd pmos_lvt l=20n nfin=1  $ master feedback inverter, closed while ck is high
Nn3 m3 m2 vss vss nmos_lvt l=20n nfin=1
Nf1n m3 ckp m1 vss nmos_lvt l=20n nfin=1
Nf1p m3 ckb m1 vdd pmos_lvt l=20n nfin=1
* slave: transparent while ck is high
Nt2n m2 ckp s1 vss nmos_lvt l=20n nfin=1
Nt2p m2 ckb s1 vdd pmos_lvt l=20n nfin=1
Np4 r1 s1 vdd vdd pmos_lvt l=20n nfin=1  $ r1 = ref sampled; loads: flop 2 and the keeper
Nn4 r1 s1 vss vss nmos_lvt l=20n nfin=1
Np5 s3 r1 vdd vdd pmos_lvt l=20n nfin=1
Nn5 s3 r1 vss vss nmos_lvt l=20n nfin=1
Nf2n s3 ckb s1 vss nmos_lvt l=20n nfin=1
Nf2p s3 ckp s1 vdd pmos_lvt l=20n nfin=1
* ---- flop 2: r1 -> u1 (inverted) -> rrd
Nt3n r1 ckb n1 vss nmos_lvt l=20n nfin=1
Nt3p r1 ckp n1 vdd pmos_lvt l=20n nfin=1
Np6 n2 n1 vdd vdd pmos_lvt l=20n nfin=2
Nn6 n2 n1 vss vss nmos_lvt l=20n nfin=2
Np7 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Nn7 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nf3n n3 ckp n1 vss nmos_lvt l=20n nfin=1
Nf3p n3 ckb n1 vdd pmos_lvt l=20n nfin=1
Nt4n n2 ckp u1 vss nmos_lvt l=20n nfin=2  $ 2 fins: u1 carries the output inverter's gate
Nt4p n2 ckb u1 vdd pmos_lvt l=20n nfin=2
Np8 u2 u1 vdd vdd pmos_lvt l=20n nfin=1
Nn8 u2 u1 vss vss nmos_lvt l=20n nfin=1
Np9 u3 u2 vdd vdd pmos_lvt l=20n nfin=1
Nn9 u3 u2 vss vss nmos_lvt l=20n nfin=1
Nf4n u3 ckb u1 vss nmos_lvt l=20n nfin=1
Nf4p u3 ckp u1 vdd pmos_lvt l=20n nfin=1
* output: rrd = !u1, 6 fins each way for about 8 fF in well under 20 ps at tt
Np10 rrd u1 vdd vdd pmos_lvt l=20n nfin=6
Nn10 rrd u1 vss vss nmos_lvt l=20n nfin=6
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
