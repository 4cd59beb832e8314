* dcc_detect -- duty detector: two RC sections average the spine (0.5 ns each at tt; the second
* takes the ripple at 2 GHz down to about 20 mV peak to peak), and a divider gives vdd/2 with the same RC
* filtering so that supply steps reach both amplifier inputs alike.
.subckt dcc_detect vdd vss in avg ref
R1 in  a1  {10k*rscale}
C1 a1  vss {50f*cscale}
R2 a1  avg {10k*rscale}
C2 avg vss {50f*cscale}
R3 vdd ref {50k*rscale}   $ divider: 7 uA; 25k with C3 is 1 ns, like the average
R4 ref vss {50k*rscale}
C3 ref vss {40f*cscale}
Cw1 a1 vss {cw}
.ends dcc_detect
