* dco_stage: one stage of the starved ring, NAND form with en
* stacked pairs: twice the minimum length, for lower flicker
.subckt dco_stage vdd vss en vbp vbn in out
Nps  sp  vbp vdd vdd pmos_lvt l=20n nfin=240 asej=2.203e-13 adej=2.203e-13 psej=6.548e-06 pdej=6.548e-06 $ starving header: 1.5x the stack, biased well on: the ring keeps ~0.84 of its unstarved speed
Np1  pm  in  sp  vdd pmos_lvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 $ stacked pair, upper gate: the drive sets Hz per fF on a node (the tracking step)
Np2  out in  pm  vdd pmos_lvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 $ stacked pair, lower gate
Npe  out en  vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ holds out high while en is low; small, only a keeper of a stopped ring
Nn2  out in  nm  vss nmos_lvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 $ stacked pair, upper gate: same fins as the pmos (ASAP7 n and p drive alike)
Nn1  nm  in  ne  vss nmos_lvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 $ stacked pair, lower gate
Nne  ne  en  sn  vss nmos_lvt l=20n nfin=320 asej=2.938e-13 adej=2.938e-13 psej=8.708e-06 pdej=8.708e-06 $ enable in the pull-down: 2x the stack so its drop is small
Nns  sn  vbn vss vss nmos_lvt l=20n nfin=240 asej=2.203e-13 adej=2.203e-13 psej=6.548e-06 pdej=6.548e-06 $ starving footer: 1.5x the stack, vbn ~0.2 V above threshold
Csp  sp  vss {cw}
Cpm  pm  vss {cw}
Cnm  nm  vss {cw}
Cne  ne  vss {cw}
Csn  sn  vss {cw}
.ends dco_stage
