* outbuf -- three-inverter taper from the edge adjuster to the 50 fF tile spine (inverting).
* Fan-out about 4 a stage: 2 -> 8/7 -> 36/28 fins. The last stage's pmos is wider so that the
* spine's rise and fall have the same shape: then the RC average of the spine tracks its
* 50%-crossing duty (0.2% apart at 4 GHz, tt; 0.7% with equal fins).
* Ports: vdd vss in out.
.subckt outbuf vdd vss in out
Np1 o1 in vdd vdd pmos_lvt l=20n nfin=2   $ light load on the starved edge-adjust output
Nn1 o1 in vss vss nmos_lvt l=20n nfin=2
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=8   $ fan-out about 4 into the last stage
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=7
Np3 out o2 vdd vdd pmos_lvt l=20n nfin=36 $ 50 fF spine in about 30 ps (10-90) at tt
Nn3 out o2 vss vss nmos_lvt l=20n nfin=28
Cw1 o1 vss {cw}
Cw2 o2 vss {cw}
.ends outbuf
