* dco_band -- half of the DCO's 6-bit binary band bank: nmos switches from a ring node to
* capacitors, on while their line is high (high connects: slower); the switch on the ring side, as
* in dco_trk, so that an off bit leaves only its junction and never conducts backwards. The parent
* puts two of these on two ring nodes (n2, n4), so that no single stage carries the whole range.
* Each bit is 2^k units of 24.5 fF with 2^k x 12 fins (the switch's R*C a small part of a slow band's edge);
* the off switches' junctions and a fixed 26 fF are the load that sets the top band.
.subckt dco_band vss n band5 band4 band3 band2 band1 band0
N5  n  band5 x5 vss nmos_lvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=1.044e-05 pdej=1.044e-05 $ 32 units of 12 fins
C5  x5 vss {784f*cscale}                    $ 32 units
N4  n  band4 x4 vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06
C4  x4 vss {392f*cscale}                    $ 16 units
N3  n  band3 x3 vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
C3  x3 vss {196f*cscale}                    $ 8 units
N2  n  band2 x2 vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
C2  x2 vss {98f*cscale}                     $ 4 units
N1  n  band1 x1 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
C1  x1 vss {49f*cscale}                     $ 2 units
N0  n  band0 x0 vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07  $ 12 fins a unit
C0  x0 vss {24.5f*cscale}                     $ 1 unit: the two halves make the band LSB
Cx5 x5 vss {cw}
Cx4 x4 vss {cw}
Cx3 x3 vss {cw}
Cx2 x2 vss {cw}
Cx1 x1 vss {cw}
Cx0 x0 vss {cw}
Cf  n  vss {26f*cscale}                     $ fixed load: with the other half, sets the top band near 6.2 GHz at tt
.ends dco_band
