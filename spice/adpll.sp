* adpll: analog top of the per-tile ADPLL
* bank lines at analog level: high connects a capacitor
.subckt adpll vdd vss ref_in clk_out en fine_en
+ band5 band4 band3 band2 band1 band0
+ acq4 acq3 acq2 acq1 acq0
+ trk31 trk30 trk29 trk28 trk27 trk26 trk25 trk24 trk23 trk22 trk21 trk20 trk19 trk18 trk17 trk16 trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1
+ qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0
+ q4 q3 q2 q1 q0 rrd
* REF input buffer: two kit stages restore a sharp edge from the pin; the second drives the TDC's
* START (NAND input) and the retimer's D.
xrin1 vss vdd ref_in refn INVx2_ASAP7_75t_L
xrin2 vss vdd refn ref INVx2_ASAP7_75t_L
Cw_refn refn vss {cw}
Cw_ref ref vss {cw}
xbias vdd vss en vbp vbn bias
xdco vdd vss en vbp vbn
+ band5 band4 band3 band2 band1 band0
+ acq4 acq3 acq2 acq1 acq0
+ trk31 trk30 trk29 trk28 trk27 trk26 trk25 trk24 trk23 trk22 trk21 trk20 trk19 trk18 trk17 trk16 trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ ck ckb dco
xret vdd vss ref ck rrd retimer
xcnt vdd vss ck rrd q4 q3 q2 q1 q0 dco_count
xtdc vdd vss ref rrd fine_en m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1
+ qr7 qr6 qr5 qr4 qr3 qr2 qr1 qr0 tdc
xout vdd vss vbn ck en clk_out clkout
Cw_ck ck vss {cw}
Cw_ckb ckb vss {cw}
Cw_rrd rrd vss {cw}
Cw_vbp vbp vss {cw}
Cw_vbn vbn vss {cw}
.ends adpll
