* dcc_detect: RC average of the spine and a filtered vdd/2
* equal filtering so that supply steps reach both amplifier inputs alike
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
