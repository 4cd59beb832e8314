// tb_logic: the logic bench, each case closing the loops round the models
// tt period model: 1.29 to 6.25 GHz; TDC t_s 24 ps, delta 5.5 ps
`timescale 1ps/1fs
module tb_logic;
  localparam int NC = 26;
  bit [NC-1:0] d; int f[NC], c[NC]; bit cf[NC];
  // cold start to lock at 4 GHz and at 2 GHz
  logic_case #(.NAME("cold16"), .FCW(16), .N_CYC(3200), .LOCK_BY(3000))
    u0 (d[0], f[0], c[0], cf[0]);
  logic_case #(.NAME("cold8"), .FCW(8), .N_CYC(4000), .LOCK_BY(3800))
    u1 (d[1], f[1], c[1], cf[1]);
  // loss of lock after a REF phase jump of 3 UI, and recovery
  logic_case #(.NAME("jump"), .KIND(1), .FCW(12), .JUMP_UI(3.0), .N_CYC(4200), .LOCK_BY(3600))
    u2 (d[2], f[2], c[2], cf[2]);
  // calibration cannot succeed: word 4 (1 GHz) is below the slowest band; k above K_MAX
  logic_case #(.NAME("reach"), .KIND(2), .FCW(4), .FAIL_CAUSE(1), .N_CYC(600), .LOCK_BY(500))
    u3 (d[3], f[3], c[3], cf[3]);
  logic_case #(.NAME("gain-range"), .KIND(2), .FCW(16), .K_MAX(100.0), .FAIL_CAUSE(3), .N_CYC(1100), .LOCK_BY(1000))
    u4 (d[4], f[4], c[4], cf[4]);
  // preset start one acquisition step slow: the tracking code nears its rail, acquisition steps
  logic_case #(.NAME("preset-acq"), .COLD(0), .FCW(16), .BAND(56), .ACQ(13), .TRK(16),
    .K_DCO_HZ(1.44e6), .ACQ_RATIO(16.67), .STEPS(1), .N_CYC(400), .LOCK_BY(300))
    u5 (d[5], f[5], c[5], cf[5]);
  // DCO frequency drifting 3% down over 1000 cycles while locked (design review R10): acquisition
  // steps, no loss; the ramp alone holds phi_E at rate / rho = 0.22 UI against the 1/4 UI loss
  logic_case #(.NAME("drift"), .KIND(3), .FCW(16), .DRIFT_PPM(30000.0), .DRIFT_CYC(1000), .STEPS(3),
    .N_CYC(4200), .LOCK_BY(3000))
    u6 (d[6], f[6], c[6], cf[6]);
  // the same 3% over 2000 cycles: 0.11 UI from the ramp
  logic_case #(.NAME("drift-2000"), .KIND(3), .FCW(16), .DRIFT_PPM(30000.0), .DRIFT_CYC(2000), .STEPS(3),
    .N_CYC(5000), .LOCK_BY(3000))
    u16 (d[16], f[16], c[16], cf[16]);
  // seeds off: T_ref/delta 25% high, K_cf 10% high, the TDC's offsets spread +-0.5 fine steps
  // about the seeds; code density and the slip normalisation restore offsets and TDC gain
  logic_case #(.NAME("tdc-seeds"), .FCW(16), .SEED_TREF(1.25), .SEED_KCF(1.1), .TDC_SPREAD(0.5),
    .N_CYC(3600), .LOCK_BY(3400))
    u8 (d[8], f[8], c[8], cf[8]);
  // a TDC normalisation out of range: the seed's T_ref/delta a third of the TDC's
  logic_case #(.NAME("tdc-range"), .KIND(2), .FCW(16), .SEED_TREF(0.33), .FAIL_CAUSE(4), .N_CYC(2200), .LOCK_BY(2000))
    u9 (d[9], f[9], c[9], cf[9]);
  // K_cf out of range: a Vernier step of 2.5 ps (t_s / delta = 9.6) with the design's seeds
  // (4.36, T_ref/delta 727): twice the seed and beyond Q3.8
  logic_case #(.NAME("kcf-range"), .KIND(2), .FCW(16), .DELTA(2.5), .SEED_KCF(0.4545), .SEED_TREF(0.4545),
    .FAIL_CAUSE(7), .N_CYC(3000), .LOCK_BY(2800))
    u15 (d[15], f[15], c[15], cf[15]);
  // band code running backwards at the bit-5 carry (band 32 about 8% slower than 31, as the
  // DCO bench found, design review L5), word 9 near that carry
  logic_case #(.NAME("carry"), .FCW(9), .WB5(243.0), .N_CYC(4000), .LOCK_BY(3800))
    u10 (d[10], f[10], c[10], cf[10]);
  // slow-like (every period x1.4, TDC t_s 34 ps, delta 7.9 ps) and fast-like (x0.7, 17 ps,
  // 3.9 ps) plants at words 16 and 8: the constants and the calibrations at both ends
  logic_case #(.NAME("slow16"), .FCW(16), .T0(224.0), .WB5(403.2), .WB4(201.6), .WB3(100.8),
    .WB2(50.4), .WB1(25.2), .WB0(12.6), .WACQ(2.1), .WTRK(0.126), .T_S(34.0), .DELTA(7.9),
    .N_CYC(3400), .LOCK_BY(3200)) u11 (d[11], f[11], c[11], cf[11]);
  logic_case #(.NAME("slow8"), .FCW(8), .T0(224.0), .WB5(403.2), .WB4(201.6), .WB3(100.8),
    .WB2(50.4), .WB1(25.2), .WB0(12.6), .WACQ(2.1), .WTRK(0.126), .T_S(34.0), .DELTA(7.9),
    .N_CYC(4400), .LOCK_BY(4200)) u12 (d[12], f[12], c[12], cf[12]);
  logic_case #(.NAME("fast16"), .FCW(16), .T0(112.0), .WB5(201.6), .WB4(100.8), .WB3(50.4),
    .WB2(25.2), .WB1(12.6), .WB0(6.3), .WACQ(1.05), .WTRK(0.063), .T_S(17.0), .DELTA(3.9),
    .N_CYC(3800), .LOCK_BY(3600)) u13 (d[13], f[13], c[13], cf[13]);
  logic_case #(.NAME("fast8"), .FCW(8), .T0(112.0), .WB5(201.6), .WB4(100.8), .WB3(50.4),
    .WB2(25.2), .WB1(12.6), .WB0(6.3), .WACQ(1.05), .WTRK(0.063), .T_S(17.0), .DELTA(3.9),
    .N_CYC(4400), .LOCK_BY(4200)) u14 (d[14], f[14], c[14], cf[14]);
  // preset start at 4 GHz (the transistor loop's mode)
  logic_case #(.NAME("preset16"), .COLD(0), .FCW(16), .BAND(56), .ACQ(14), .TRK(16),
    .K_DCO_HZ(1.44e6), .N_CYC(200), .LOCK_BY(100))
    u7 (d[7], f[7], c[7], cf[7]);

  // word changes (design review R9, S1, S2, S5): cold start with the table searched, then every
  // word 8..16 in turn and both 2-4 GHz steps, each answered within 1 us
  logic_case #(.NAME("words"), .KIND(4), .FCW(16), .FILL(1), .NW(11), .HOLD(100),
    .WORDS({5'd16, 5'd8, 5'd16, 5'd15, 5'd14, 5'd13, 5'd12, 5'd11, 5'd10, 5'd9, 5'd8}),
    .N_CYC(11500), .LOCK_BY(9500)) u17 (d[17], f[17], c[17], cf[17]);
  // a request 2 to 5 cycles after each answer, the same word twice among them (preset table)
  logic_case #(.NAME("rapid"), .KIND(5), .COLD(0), .FCW(16), .PTABLE(1), .NW(12), .GAP(2),
    .WORDS({5'd12, 5'd13, 5'd11, 5'd14, 5'd10, 5'd16, 5'd15, 5'd9, 5'd16, 5'd8, 5'd8, 5'd12}),
    .N_CYC(3200), .LOCK_BY(200)) u18 (d[18], f[18], c[18], cf[18]);
  // words outside 8..16 refused with nothing changed, then a word in range; a preset start at
  // word 12 (its gain) with the table searched
  logic_case #(.NAME("outside"), .KIND(6), .COLD(0), .FCW(12), .FILL(1), .K_DCO_HZ(0.81e6), .NW(5),
    .HOLD(20), .WORDS({5'd10, 5'd31, 5'd0, 5'd17, 5'd7}), .N_CYC(6500), .LOCK_BY(6000))
    u19 (d[19], f[19], c[19], cf[19]);
  // a request during calibration waits for its end
  logic_case #(.NAME("cal-request"), .KIND(7), .FCW(16), .FILL(1), .NW(1), .REQ_AT(600),
    .WORDS(80'(5'd10)), .N_CYC(9000), .LOCK_BY(8800)) u20 (d[20], f[20], c[20], cf[20]);
  // stale table (S1): calibrated at the low supply, supply up 15 mV and 20 C colder at word 16
  // (about 5% faster), then word 8 and back
  logic_case #(.NAME("stale-table"), .KIND(8), .FCW(16), .FILL(1), .NW(2), .HOLD(200),
    .DVDD0(-35.0), .DVDD1(-20.0), .DTEMP1(-20.0), .DRIFT_CYC(3000), .WORDS(80'({5'd16, 5'd8})),
    .N_CYC(13500), .LOCK_BY(9000)) u21 (d[21], f[21], c[21], cf[21]);
  // the words in turn on the slow-like plant (8 up to 16), and on the fast-like one from word 8
  // (16 down to 8)
  logic_case #(.NAME("words-slow"), .KIND(4), .FCW(16), .FILL(1), .NW(11), .HOLD(100),
    .WORDS({5'd16, 5'd8, 5'd16, 5'd15, 5'd14, 5'd13, 5'd12, 5'd11, 5'd10, 5'd9, 5'd8}),
    .T0(224.0), .WB5(403.2), .WB4(201.6), .WB3(100.8), .WB2(50.4), .WB1(25.2), .WB0(12.6),
    .WACQ(2.1), .WTRK(0.126), .T_S(34.0), .DELTA(7.9), .N_CYC(11500), .LOCK_BY(9500))
    u22 (d[22], f[22], c[22], cf[22]);
  logic_case #(.NAME("words-fast"), .KIND(4), .FCW(8), .FILL(1), .NW(11), .HOLD(100),
    .WORDS({5'd8, 5'd16, 5'd8, 5'd9, 5'd10, 5'd11, 5'd12, 5'd13, 5'd14, 5'd15, 5'd16}),
    .T0(112.0), .WB5(201.6), .WB4(100.8), .WB3(50.4), .WB2(25.2), .WB1(12.6), .WB0(6.3),
    .WACQ(1.05), .WTRK(0.063), .T_S(17.0), .DELTA(3.9), .N_CYC(11500), .LOCK_BY(9500))
    u23 (d[23], f[23], c[23], cf[23]);
  // a ring whose tracking step adds period as the mid period to the power 1.75 (the slow
  // corner's ring: k(8) = 1.19 k(16), where a fixed period a step gives 4): every word's gain
  // from its own windows, 16 to 8 and back
  logic_case #(.NAME("words-ring"), .KIND(4), .FCW(16), .FILL(1), .NW(2), .HOLD(100),
    .WORDS(80'({5'd16, 5'd8})), .TM_REF(250.0), .WTRK_L(0.09), .PTRK(1.75), .WACQ_L(1.5),
    .PACQ(1.75), .N_CYC(10500), .LOCK_BY(9500)) u25 (d[25], f[25], c[25], cf[25]);
  // preset starts at every word, from reset and after tracking at another word (design review W2)
  logic_case #(.NAME("starts"), .KIND(9), .COLD(0), .N_CYC(2400)) u24 (d[24], f[24], c[24], cf[24]);

  int nf, ncf;
  initial begin
    wait (&d);
    nf = 0; ncf = 0;
    for (int i = 0; i < NC; i++) begin nf += f[i]; ncf += cf[i]; end
    $display("failures = %0d", nf);
    $display("cal_fail_cases = %0d", ncf);
    $display("DONE");
    $finish;
  end
endmodule
