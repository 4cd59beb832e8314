* dco_band: 6-bit binary band bank, halves on n2 and n4
* switch on the ring side: an off bit never conducts below vss
.subckt dco_band vdd vss na nb band5 band4 band3 band2 band1 band0
* local driver per bit: the logic's INVx1 line could not hold the large
* gates against the coupled ring swing (band code ran backwards at carries)
* plate clamps: an off bit's load does not depend on code history
* bit 5: 32 units a half
Npd5 lb5 band5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ one small gate on the logic's line
Nnd5 lb5 band5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npg5 g5 lb5 vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ holds two 384-fin gates (about 40 fF) within a few ps
Nng5 g5 lb5 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N5a na g5 x5a vss nmos_lvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=1.044e-05 pdej=1.044e-05 $ 32 units of 12 fins
C5a x5a vss {784f*cscale} $ 32 units of 24.5 fF
Nc5a x5a lb5 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ plate clamp, on while off: holds x near vss against the off switch's leakage
N5b nb g5 x5b vss nmos_lvt l=20n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=1.044e-05 pdej=1.044e-05
C5b x5b vss {784f*cscale}
Nc5b x5b lb5 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
* bit 4: 16 units a half
Npd4 lb4 band4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd4 lb4 band4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npg4 g4 lb4 vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nng4 g4 lb4 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
N4a na g4 x4a vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06 $ 16 units of 12 fins
C4a x4a vss {392f*cscale} $ 16 units of 24.5 fF
Nc4a x4a lb4 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N4b nb g4 x4b vss nmos_lvt l=20n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06
C4b x4b vss {392f*cscale}
Nc4b x4b lb4 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* bit 3: 8 units a half
Npd3 lb3 band3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd3 lb3 band3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npg3 g3 lb3 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nng3 g3 lb3 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
N3a na g3 x3a vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 $ 8 units of 12 fins
C3a x3a vss {196f*cscale} $ 8 units of 24.5 fF
Nc3a x3a lb3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N3b nb g3 x3b vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
C3b x3b vss {196f*cscale}
Nc3b x3b lb3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* bit 2: 4 units a half
Npd2 lb2 band2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd2 lb2 band2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npg2 g2 lb2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nng2 g2 lb2 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N2a na g2 x2a vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 $ 4 units of 12 fins
C2a x2a vss {98f*cscale} $ 4 units of 24.5 fF
Nc2a x2a lb2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2b nb g2 x2b vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
C2b x2b vss {98f*cscale}
Nc2b x2b lb2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* bit 1: 2 units a half
Npd1 lb1 band1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd1 lb1 band1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npg1 g1 lb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nng1 g1 lb1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N1a na g1 x1a vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 $ 2 units of 12 fins
C1a x1a vss {49f*cscale} $ 2 units of 24.5 fF
Nc1a x1a lb1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N1b nb g1 x1b vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
C1b x1b vss {49f*cscale}
Nc1b x1b lb1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* bit 0: 1 units a half
Npd0 lb0 band0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnd0 lb0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npg0 g0 lb0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nng0 g0 lb0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N0a na g0 x0a vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 $ 1 units of 12 fins
C0a x0a vss {24.5f*cscale} $ 1 unit of 24.5 fF
Nc0a x0a lb0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N0b nb g0 x0b vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
C0b x0b vss {24.5f*cscale}
Nc0b x0b lb0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cfa na vss {4f*cscale} $ fixed load: with the switches' junctions, sets the top band (about 4.5 GHz at ss)
Cfb nb vss {4f*cscale}
Cwx5a x5a vss {cw}
Cwx5b x5b vss {cw}
Cwg5 g5 vss {cw}
Cwlb5 lb5 vss {cw}
Cwx4a x4a vss {cw}
Cwx4b x4b vss {cw}
Cwg4 g4 vss {cw}
Cwlb4 lb4 vss {cw}
Cwx3a x3a vss {cw}
Cwx3b x3b vss {cw}
Cwg3 g3 vss {cw}
Cwlb3 lb3 vss {cw}
Cwx2a x2a vss {cw}
Cwx2b x2b vss {cw}
Cwg2 g2 vss {cw}
Cwlb2 lb2 vss {cw}
Cwx1a x1a vss {cw}
Cwx1b x1b vss {cw}
Cwg1 g1 vss {cw}
Cwlb1 lb1 vss {cw}
Cwx0a x0a vss {cw}
Cwx0b x0b vss {cw}
Cwg0 g0 vss {cw}
Cwlb0 lb0 vss {cw}
.ends dco_band
