* dco_acq -- the DCO's 5-bit binary acquisition bank: nmos switches from the ring node to
* capacitors, on while their line is high (high connects: slower); the switch on the ring side, as
* in dco_trk, so that an off bit leaves only its junction and never conducts backwards. The LSB is
* held to ~0.6 (tt) to ~0.7 (ss) of the tracking bank's 32-unit range (measured at 4 GHz: the
* varactor units switch less at ss than the capacitors do), so that a hand-off
* between acquisition codes fits within the tracking range; 1.3 fF a unit with its inner net's wire.
.subckt dco_acq vss n acq4 acq3 acq2 acq1 acq0
N4  n  acq4 x4 vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 16 units of 4 fins
C4  x4 vss {20.8f*cscale}                 $ 16 units
N3  n  acq3 x3 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
C3  x3 vss {10.4f*cscale}                 $ 8 units
N2  n  acq2 x2 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
C2  x2 vss {5.2f*cscale}                 $ 4 units
N1  n  acq1 x1 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
C1  x1 vss {2.6f*cscale}                  $ 2 units
N0  n  acq0 x0 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ 4 fins a 1.3 fF unit: R*C ~3 ps, inside a stage delay
C0  x0 vss {1.3f*cscale}                  $ 1 unit: 0.57 (tt), 0.74 (ss), 0.41 (ff) of the 32 tracking units
Cx4 x4 vss {cw}
Cx3 x3 vss {cw}
Cx2 x2 vss {cw}
Cx1 x1 vss {cw}
Cx0 x0 vss {cw}
.ends dco_acq
