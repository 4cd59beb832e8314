* dco_trk: one pmos varactor unit of the unary tracking bank
* no floating plate: a switched plate conducted below vss and kept history
.subckt dco_trk vdd n t
Nv  t   n   t   vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ varactor: 3 fins gave 426 ppm at tt; 2 keep every corner below 500
.ends dco_trk
