* a three-stage test ring in the form of spice/dco.sp
.subckt dco vdd vss en vbp vbn
+ ck
Xs1 vdd vss en  vbp vbn c a dco_stage $ enabled stage
Xs2 vdd vss vdd vbp vbn a b dco_stage
Xs3 vdd vss vdd vbp vbn b d dco_stage
Xo1 vss vdd a ck INVx1_ASAP7_75t_L $ tap
Cwa a vss {cw}
.ends dco
