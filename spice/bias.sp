* bias: light starving bias for the DCO ring and the duty amplifier
.subckt bias vdd vss en vbp vbn
Npi  enb en  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ en inverter: static, minimum size
Nni  enb en  vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ en inverter
* triode pair into a diode: no zero-current state, so it starts by itself
Npa1 a1  enb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ current source of branch A: triode pair, ~25 uA at tt
Npa2 vbn enb a1  vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ second gate of the pair (long channel: less spread with Vds)
Nna  vbn vbn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ diode: vbn sits ~0.2 V above threshold (light starving)
Nnb  vbp vbn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ mirror of the diode into branch B
Npb  vbp vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ diode: vbp one pmos gate drop below vdd
Nnof vbn enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ en low: vbn to vss (footers off)
Npof vbp en  vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ en low: vbp to vdd (headers off)
Cdn  vbn vss {20f*cscale} $ decoupling: holds vbn against the ring's gate kicks
Cdp  vbp vdd {20f*cscale} $ decoupling: holds vbp against the ring's gate kicks
Cenb enb vss {cw}
Ca1  a1  vss {cw}
Cwn  vbn vss {cw}
Cwp  vbp vss {cw}
.ends bias
