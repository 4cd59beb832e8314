* dcc_amp: two-stage Miller integrator of the duty corrector
.subckt dcc_amp vdd vss vbn en inp inn vc
* stage 1
* offset about 1.7 mV sigma; o1 sits at the mirror gate whatever vc is
* (the single-stage form moved 20 mV over vc = 0.22..0.45 V at ss)
Nn1a d1  inp s1a vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06  $ input pair: four in series, weak inversion
Nn1b s1a inp s1b vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nn1c s1b inp s1c vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nn1d s1c inp t   vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nn2a o1  inn s2a vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nn2b s2a inn s2b vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nn2c s2b inn s2c vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nn2d s2c inn t   vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Np1a d1  d1 m1a vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07   $ mirror: four in series (output resistance, matching)
Np1b m1a d1 m1b vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np1c m1b d1 m1c vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np1d m1c d1 vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np2a o1  d1 m2a vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np2b m2a d1 m2b vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np2c m2b d1 m2c vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np2d m2c d1 vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
* tails about 4 uA at tt (2.3 uA ss, 5.6 uA ff)
Nt1a t   vbn ta  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ tail: four 1-fin in series off the 2-fin bias diode
Nt1b ta  vbn tb  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt1c tb  vbn tc  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt1d tc  vbn te  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ne1  te  en  vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ enable switch, wide: little drop
* stage 2: pmos common source, 2 x the mirror's half-current device per pair of the stack, so that
* it carries the load's current with o1 at the mirror's gate voltage (no systematic offset)
Np3a vc  o1 m3a vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Np3b m3a o1 vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Nl1a vc  vbn la  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ load: same stack as the tail
Nl1b la  vbn lb  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nl1c lb  vbn lc  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nl1d lc  vbn le  vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ne2  le  en  vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ enable switch
* Miller integrator
Ci  vc  iz {150f*cscale}                     $ integrating capacitor: crossover near 60 MHz at 4 GHz
Rz  iz  o1 {20k*rscale}                      $ zero: Rz - 1/gm2 (about 10k) with Ci, near 100 MHz
Nps vc  en  inn vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08    $ while disabled, vc rests at inn (vdd/2)
Cw1 d1 vss {cw}
Cw2 s1a vss {cw}
Cw3 s1b vss {cw}
Cw4 s1c vss {cw}
Cw5 s2a vss {cw}
Cw6 s2b vss {cw}
Cw7 s2c vss {cw}
Cw8 o1 vss {cw}
Cw9 m1a vss {cw}
Cw10 m1b vss {cw}
Cw11 m1c vss {cw}
Cw12 m2a vss {cw}
Cw13 m2b vss {cw}
Cw14 m2c vss {cw}
Cw15 t vss {cw}
Cw16 ta vss {cw}
Cw17 tb vss {cw}
Cw18 tc vss {cw}
Cw19 te vss {cw}
Cw20 m3a vss {cw}
Cw21 la vss {cw}
Cw22 lb vss {cw}
Cw23 lc vss {cw}
Cw24 le vss {cw}
Cw25 iz vss {cw}
.ends dcc_amp
