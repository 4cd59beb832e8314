* edge_adjust: duty-adjusting inverter, both edges starved by vc
* about 70 ps of edge skew per 0.1 V of vc at tt (2 GHz)
.subckt edge_adjust vdd vss in vc en out
* starving pair at 4 fins: at 2, ss at -40 C held both near threshold at the 50% point, a 4 GHz
* edge took 100 ps to reach mid-supply, and the corrector limit-cycled, swallowing pulses
Npc sp vc  vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ starving pmos: pull-up current set by vdd - vc
Np1 out in sp  vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ switching pmos, next to the output for a sharp start
Npe out en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ holds out high while disabled
Nn1 out in sn  vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ switching nmos
Nne sn  en se  vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ enable switch, wide so that it adds little to the stack
Nnc se  vc vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ starving nmos: pull-down current set by vc
* swing completion: at low vc the starved fall alone did not reach vss within a 2 GHz cycle, so
* each edge began where the last had stopped and the corrector swung; once out has crossed, these
* finish its swing past the starving device
Nps fb  out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ sense inverter: 1 fin, light load on out
Nns fb  out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npk out fb  kp  vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ next to out: kp is not shared with out when in switches
Npj kp  in  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ off while in is high: never fights the fall
Nnk out fb  kn  vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ next to out: kn is not shared with out when in switches
Nnj kn  in  vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ off while in is low: never fights the rise
Cw1 sp vss {cw}
Cw2 sn vss {cw}
Cw3 se vss {cw}
Cw4 fb vss {cw}
Cw5 kp vss {cw}
Cw6 kn vss {cw}
.ends edge_adjust
