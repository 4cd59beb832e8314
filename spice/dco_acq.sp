* dco_acq: 5-bit binary acquisition bank (high connects: slower)
* LSB at most 0.7 of the tracking range at every corner, for hand-offs
.subckt dco_acq vdd vss n acq4 acq3 acq2 acq1 acq0
* switch on the ring side: an off bit never conducts backwards
N4 n acq4 x4 vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 16 units of 4 fins
C4 x4 vss {16.8f*cscale} $ 16 units of 1.05 fF
Npi4 lb4 acq4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nni4 lb4 acq4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nc4 x4 lb4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ plate clamp, on while the bit is off
N3 n acq3 x3 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 8 units of 4 fins
C3 x3 vss {8.4f*cscale} $ 8 units
Npi3 lb3 acq3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nni3 lb3 acq3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nc3 x3 lb3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2 n acq2 x2 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 units of 4 fins
C2 x2 vss {4.2f*cscale} $ 4 units
Npi2 lb2 acq2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nni2 lb2 acq2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nc2 x2 lb2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1 n acq1 x1 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 2 units of 4 fins
C1 x1 vss {2.1f*cscale} $ 2 units
Npi1 lb1 acq1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nni1 lb1 acq1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nc1 x1 lb1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N0 n acq0 x0 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 1 units of 4 fins
C0 x0 vss {1.05f*cscale} $ 1 unit: 1.3 fF gave 0.74 of the tracking range at ss, 1.15 fF 0.55 at tt
Npi0 lb0 acq0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nni0 lb0 acq0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nc0 x0 lb0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cwx4 x4 vss {cw}
Cwlb4 lb4 vss {cw}
Cwx3 x3 vss {cw}
Cwlb3 lb3 vss {cw}
Cwx2 x2 vss {cw}
Cwlb2 lb2 vss {cw}
Cwx1 x1 vss {cw}
Cwlb1 lb1 vss {cw}
Cwx0 x0 vss {cw}
Cwlb0 lb0 vss {cw}
.ends dco_acq
