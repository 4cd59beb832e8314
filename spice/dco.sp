* dco: starved 5-stage ring with band, acquisition and tracking banks
* stages 2-5 tie en to vdd so that every stage has the same delay
.subckt dco vdd vss en vbp vbn band5 band4 band3 band2 band1 band0 acq4 acq3 acq2 acq1 acq0 trk31 trk30 trk29 trk28 trk27 trk26 trk25 trk24 trk23 trk22 trk21 trk20 trk19 trk18 trk17 trk16 trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 ck ckb
Xs1 vdd vss en  vbp vbn n5 n1 dco_stage
Xs2 vdd vss vdd vbp vbn n1 n2 dco_stage
Xs3 vdd vss vdd vbp vbn n2 n3 dco_stage
Xs4 vdd vss vdd vbp vbn n3 n4 dco_stage
Xs5 vdd vss vdd vbp vbn n4 n5 dco_stage
* banks on n2, n3, n4; the tap n1 stays unloaded for sharp edges
Xband vdd vss n2 n4 band5 band4 band3 band2 band1 band0 dco_band $ band bank: halves on n2 and n4, local drivers
Xacq vdd vss n3 acq4 acq3 acq2 acq1 acq0 dco_acq
Xt31 vdd n3 trk31 dco_trk
Xt30 vdd n3 trk30 dco_trk
Xt29 vdd n3 trk29 dco_trk
Xt28 vdd n3 trk28 dco_trk
Xt27 vdd n3 trk27 dco_trk
Xt26 vdd n3 trk26 dco_trk
Xt25 vdd n3 trk25 dco_trk
Xt24 vdd n3 trk24 dco_trk
Xt23 vdd n3 trk23 dco_trk
Xt22 vdd n3 trk22 dco_trk
Xt21 vdd n3 trk21 dco_trk
Xt20 vdd n3 trk20 dco_trk
Xt19 vdd n3 trk19 dco_trk
Xt18 vdd n3 trk18 dco_trk
Xt17 vdd n3 trk17 dco_trk
Xt16 vdd n3 trk16 dco_trk
Xt15 vdd n3 trk15 dco_trk
Xt14 vdd n3 trk14 dco_trk
Xt13 vdd n3 trk13 dco_trk
Xt12 vdd n3 trk12 dco_trk
Xt11 vdd n3 trk11 dco_trk
Xt10 vdd n3 trk10 dco_trk
Xt9 vdd n3 trk9 dco_trk
Xt8 vdd n3 trk8 dco_trk
Xt7 vdd n3 trk7 dco_trk
Xt6 vdd n3 trk6 dco_trk
Xt5 vdd n3 trk5 dco_trk
Xt4 vdd n3 trk4 dco_trk
Xt3 vdd n3 trk3 dco_trk
Xt2 vdd n3 trk2 dco_trk
Xt1 vdd n3 trk1 dco_trk
Xt0 vdd n3 trk0 dco_trk
Xo1 vss vdd n1 m INVx1_ASAP7_75t_L $ tap: a small input on the ring node (~0.3 fF)
Xo2 vss vdd m ck INVx2_ASAP7_75t_L $ drives ck: retimer, counter and edge-adjust inputs
Xo3 vss vdd ck ckb INVx1_ASAP7_75t_L $ ckb: ck inverted, one gate later
Cwn1 n1 vss {cw}
Cwn2 n2 vss {cw}
Cwn3 n3 vss {cw}
Cwn4 n4 vss {cw}
Cwn5 n5 vss {cw}
Cwm m vss {cw}
.ends dco
