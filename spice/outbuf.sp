* outbuf: three-inverter taper to the 50 fF tile spine (inverting)
.subckt outbuf vdd vss in out
Np1 o1 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ light load on the starved edge-adjust output
Nn1 o1 in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ fan-out about 4 into the last stage
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=2.57e-07 pdej=2.57e-07
* wider pmos: equal rise and fall, so the RC average tracks the duty
Np3 out o2 vdd vdd pmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06 $ 50 fF spine in about 30 ps (10-90) at tt
Nn3 out o2 vss vss nmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=8.24e-07 pdej=8.24e-07
Cw1 o1 vss {cw}
Cw2 o2 vss {cw}
.ends outbuf
