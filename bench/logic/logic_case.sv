// logic_case: one case of the logic bench and the checks it asks for
`timescale 1ps/1fs
module logic_case #(
  parameter string NAME   = "cold16",
  parameter int  KIND     = 0,       // 0 lock, 1 jump and recovery, 2 calibration fails, 3 drift,
                                     // 4..8 word changes (below), 9 starts at every word
  parameter int  COLD     = 1,       // 1 cold start, 0 preset start
  parameter int  FCW      = 16,
  parameter int  BAND     = 32, ACQ = 16, TRK = 16,   // presets (and the cold start's seeds)
  parameter real K_DCO_HZ = 1.44e6,  // preset gain
  parameter real ACQ_RATIO = 16.67,  // preset acquisition step, tracking LSBs
  parameter real K_MAX    = 4000.0,
  parameter real SEED_TREF = 1.0,    // the seeds' T_ref/delta and K_cf against the TDC's own
  parameter real SEED_KCF  = 1.0,
  parameter int  FAIL_CAUSE = 1,     // KIND 2: the cause expected
  parameter real JUMP_UI  = 3.0,     // KIND 1: REF phase jump, DCO periods
  parameter real DRIFT_PPM = 30000.0,// KIND 3: DCO frequency ramp while locked, over DRIFT_CYC cycles
  parameter int  DRIFT_CYC = 1000,
  parameter int  STEPS    = 0,       // acquisition steps expected at least (0: not checked)
  parameter int  N_CYC    = 1200,    // REF cycles simulated
  parameter int  LOCK_BY  = 800,     // lock expected by this REF cycle
  // DCO (period model, ps)
  parameter real T0 = 160.0, WB5 = 288.0, WB4 = 144.0, WB3 = 72.0, WB2 = 36.0, WB1 = 18.0,
  parameter real WB0 = 9.0, WACQ = 1.5, WTRK = 0.09, FTRIM_PPM = 0.0,
  // the ring's own steps (dco_model): at mid period TM_REF, a power of the band's mid period
  parameter real TM_REF = 250.0, WACQ_L = 0.0, WTRK_L = 0.0, PACQ = 0.0, PTRK = 0.0,
  // TDC (ps) and its offsets in fine steps, which the logic's constants match
  parameter real T_S = 24.0, DELTA = 5.5, TDC_OFF = 0.95,
  parameter real TDC_SPREAD = 0.0,   // the TDC's own offsets: TDC_OFF + TDC_SPREAD * v(c, parity)
  // word changes: 4 the words in turn, each held HOLD cycles; 5 each request GAP..GAP+3 cycles
  // after the last answer; 6 words outside 8..16, then the last word; 7 a request at cycle REQ_AT
  // (calibration); 8 supply and temperature drifting at FCW for DRIFT_CYC cycles, then the words
  parameter int  FILL     = 0,       // the logic searches every word at start-up
  parameter int  PTABLE   = 0,       // table registers (and CODES) from the period model
  parameter int  NW       = 0,       // words requested, WORDS[5i +: 5]
  parameter logic [79:0] WORDS = '0,
  parameter int  HOLD     = 100,
  parameter int  GAP      = 2,
  parameter int  REQ_AT   = 600,
  parameter real DVDD0    = 0.0,     // KIND 8: supply at the start and at the ramp's end (mV)
  parameter real DVDD1    = 0.0,
  parameter real DTEMP1   = 0.0      // KIND 8: temperature change over the ramp (degrees C)
) (
  output bit done,
  output int fails,
  output int checks,
  output bit cal_fail_seen
);
  localparam real T_REF = 4000.0;
  localparam real T_REF0 = 1000.0;

  function automatic longint rnd(real x);
    return (x >= 0.0) ? longint'($rtoi(x + 0.5)) : -longint'($rtoi(-x + 0.5));
  endfunction

  task automatic check(string what, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s %s: %s", NAME, what, msg); end
    else $display("PASS %s %s", NAME, what);
  endtask

  // REF with a phase jump
  logic ref_ck = 1'b0, rst_n = 1'b1;
  int   n_ref = 0;
  real  jump = 0.0;
  initial begin #1 rst_n = 1'b0; #199 rst_n = 1'b1; end   // power-on reset with an edge
  initial begin
    #(T_REF0);
    forever begin
      ref_ck = 1'b1;
      #(T_REF / 2.0) ref_ck = 1'b0;
      n_ref++;
      #(T_REF0 + n_ref * T_REF + jump - $realtime);
    end
  end

  // register bus, 100 MHz, free-running
  logic        bus_clk = 1'b0, bus_we = 1'b0;
  logic [5:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0, bus_rdata, rv;
  always #5000 bus_clk = ~bus_clk;
  task automatic wr(logic [5:0] a, logic [31:0] v);
    @(negedge bus_clk); bus_addr = a; bus_wdata = v; bus_we = 1'b1;
    @(posedge bus_clk); #1 bus_we = 1'b0;
  endtask
  task automatic rd(logic [5:0] a);
    @(negedge bus_clk); bus_addr = a;
    @(posedge bus_clk); #1 rv = bus_rdata;
  endtask

  // the loop
  logic [3:0] m; logic [5:1] qm; logic [7:0] qr; logic [4:0] q; logic rrd;
  logic [5:0] band; logic [4:0] acq; logic [31:0] trk;
  logic en, fine_en, lock, lol, settled, cal_fail, pm_ack, pm_req = 1'b0;
  logic [4:0] pm_word = 5'd16, word; logic [1:0] wstat;
  logic signed [16:0] phi_e; logic [5:0] fine;
  wire [31:0] ph_q; wire [23:0] per_q;
  real drift = 0.0, dvdd = DVDD0, dtemp = 0.0;

  adpll_ctrl u_ctrl (
    .clk_ref(ref_ck), .rst_n(rst_n), .bus_clk(bus_clk), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .m(m), .qm(qm), .qr(qr), .q(q),
    .band(band), .acq(acq), .trk(trk), .en(en), .fine_en(fine_en), .lock(lock), .lol(lol),
    .settled(settled), .cal_fail(cal_fail), .pm_word(pm_word), .pm_req(pm_req), .pm_ack(pm_ack),
    .wstat(wstat), .word(word), .phi_e(phi_e), .fine(fine));

  // unequal offsets of the TDC, word 2c + parity; the logic's seeds are all TDC_OFF
  function automatic real v_off(int j);
    case (j)
      0: return -1.0; 1: return 0.6; 2: return -0.3; 3: return 1.0; 4: return 0.2;
      5: return -0.8; 6: return 0.9; 7: return -0.5; 8: return 0.4; default: return -0.1;
    endcase
  endfunction
  tdc_behav #(.T_S(T_S), .DELTA(DELTA), .OFF_C0P0(TDC_OFF + TDC_SPREAD * v_off(0)),
    .OFF_C0P1(TDC_OFF + TDC_SPREAD * v_off(1)), .OFF_C1P0(TDC_OFF + TDC_SPREAD * v_off(2)),
    .OFF_C1P1(TDC_OFF + TDC_SPREAD * v_off(3)), .OFF_C2P0(TDC_OFF + TDC_SPREAD * v_off(4)),
    .OFF_C2P1(TDC_OFF + TDC_SPREAD * v_off(5)), .OFF_C3P0(TDC_OFF + TDC_SPREAD * v_off(6)),
    .OFF_C3P1(TDC_OFF + TDC_SPREAD * v_off(7)), .OFF_C4P0(TDC_OFF + TDC_SPREAD * v_off(8)),
    .OFF_C4P1(TDC_OFF + TDC_SPREAD * v_off(9)), .OFF_R0(0.0))
    u_tdc (.ref_ck(ref_ck), .en(en), .fine_en(fine_en), .din_ph(ph_q), .din_per(per_q),
           .m(m), .qm(qm), .qr(qr), .q(q), .rrd(rrd));

  dco_model #(.T0(T0), .WB5(WB5), .WB4(WB4), .WB3(WB3), .WB2(WB2), .WB1(WB1), .WB0(WB0),
    .WACQ(WACQ), .WTRK(WTRK), .FTRIM_PPM(FTRIM_PPM), .TM_REF(TM_REF), .WACQ_L(WACQ_L),
    .WTRK_L(WTRK_L), .PACQ(PACQ), .PTRK(PTRK))
    u_dco (.en(en), .band(band), .acq(acq), .trk(trk), .drift_ppm(drift), .dvdd_mv(dvdd), .dtemp_c(dtemp), .ph_q(ph_q), .per_q(per_q));

  // record a line a REF cycle: phase error, codes, flags, the DCO's phase at the REF edge
  real    phis[$], dph[$];
  int     codes[$], locks[$], lols[$], states[$], acqs[$];
  real    epsf[$];     // fractional part of eps, UI
  real    ph_last = 0.0, ph_unw = 0.0;
  logic [4:0] acq_last = '0;
  bit     acq_was_track = 0;
  int     lock_at = -1, lol_at = -1, fail_at = -1, go_at = -1, relock_at = -1, acq_steps = 0;
  // first-rotation codes (P = 0) in the fine-mode states: TDC period, code density, re-zero, tracking
  int     p0_codes = 0, fine_cycles = 0;
  // KIND 3: greatest |phi_E| from the ramp's start, against the loss threshold
  real    drift_pk = 0.0;
  int     drift_pk_at = -1;
  always @(posedge ref_ck) begin
    real p, d;
    p = u_dco.phase_now();
    d = p - ph_last;
    d = d - 256.0 * $floor(d / 256.0);
    ph_last = p;
    dph.push_back(d);
  end
  always @(negedge ref_ck) begin
    real p_edge;
    p_edge = $itor(phi_e) / 4096.0;   // the phase error this edge acts on
    #1;
    phis.push_back(p_edge);
    codes.push_back(fine); locks.push_back(lock); lols.push_back(lol);
    epsf.push_back($itor(u_ctrl.u_pd.eps) / 4096.0 - $floor($itor(u_ctrl.u_pd.eps) / 4096.0));
    states.push_back(u_ctrl.state); acqs.push_back(acq);
    if (lock && lock_at < 0) lock_at = n_ref;
    if (lol && lol_at < 0) lol_at = n_ref;
    if (lock && lol_at >= 0 && relock_at < 0) relock_at = n_ref;
    if (cal_fail && fail_at < 0) fail_at = n_ref;
    if (u_ctrl.state == 4'd11 && go_at < 0) go_at = n_ref;
    if (acq != acq_last && u_ctrl.state == 4'd11 && acq_was_track) acq_steps++;
    if (drift != 0.0 && (p_edge > drift_pk || -p_edge > drift_pk)) begin
      drift_pk = (p_edge < 0.0) ? -p_edge : p_edge; drift_pk_at = n_ref;
    end
    if (u_ctrl.u_seq.state == 4'd10 || u_ctrl.u_seq.state == 4'd11 || u_ctrl.u_seq.state == 4'd13 || u_ctrl.u_seq.state == 4'd15) begin
      fine_cycles++;
      if (u_ctrl.u_seq.cc < 7'd5) p0_codes++;
    end
    acq_last = acq; acq_was_track = (u_ctrl.state == 4'd11);
  end

  // the DCO's gain at the codes it runs: k = fref / K_DCO, K_DCO = w_trk / T^2
  function automatic real k_true();
    real t;
    t = 1.0e12 / (1.0e12 / u_dco.tp);
    return 250.0e6 * t * t / (1.0e12 * u_dco.wtrk_at(band));
  endfunction

  // frequency error over the last 32 REF cycles, ppm
  function automatic real ferr_ppm();
    real s = 0.0;
    for (int i = dph.size() - 32; i < dph.size(); i++) s += dph[i];
    return (s / 32.0 / word - 1.0) * 1e6;
  endfunction

  // band and acquisition code of the period model nearest word nw at tracking 16 (band * 32 + acq)
  function automatic int best_codes(int nw);
    real e, be, tp;
    int  bc;
    be = 1.0e9; bc = 0;
    for (int b = 0; b < 64; b++) for (int a = 0; a < 32; a++) begin
      tp = u_dco.period(6'(b), 5'(a), 32'h0000ffff);
      e = tp / (1.0 + 1e-6 * FTRIM_PPM) - T_REF / nw;
      if (e < 0.0) e = -e;
      if (e < be) begin be = e; bc = b * 32 + a; end
    end
    return bc;
  endfunction

  // word changes as the power manager makes them: word and toggle 1 ns after a REF fall
  int n_req = 0, n_ans = 0, worst_took = 0, ans_at = -1;
  task automatic change(input logic [4:0] w, input int limit);
    int t0, took, sett_low, first_low, eps_n;
    logic [4:0] w0; logic [5:0] b0; logic [4:0] a0;
    bit out_of_range, stayed, ok, was_settled;
    real fe, em, kt_w, kc_w;
    out_of_range = w < 8 || w > 16;
    w0 = word; b0 = band; a0 = acq;
    @(negedge ref_ck); #1000;
    pm_word = w; pm_req = ~pm_req; n_req++;
    t0 = n_ref; sett_low = 0; first_low = -1; stayed = 1; was_settled = settled;
    // bounded: an answer, or the limit
    while (pm_ack != pm_req && n_ref - t0 < limit) begin
      @(negedge ref_ck); #1;
      if (!settled && first_low < 0) first_low = n_ref - t0;
      if (!settled) sett_low++;
      if (pm_ack == pm_req) break;
      if (!out_of_range && (n_ref - t0 >= 3) && wstat != 2'd1 && wstat != 2'd3) stayed = 0;
    end
    took = n_ref - t0;
    if (pm_ack == pm_req) begin n_ans++; ans_at = n_ref; end
    // a request made during calibration: its time counts from the end of calibration
    if (KIND == 7 && go_at > t0) took = n_ref - go_at;
    if (out_of_range) begin
      // refused: answered within the synchroniser's two edges, nothing changed
      repeat (2) begin @(negedge ref_ck); #1; if (!settled) sett_low++; end
      ok = pm_ack == pm_req && took <= 3 && wstat == 2'd2 && word == w0 && band == b0 && acq == a0 &&
           sett_low == 0 && lock;
      check($sformatf("refused-%0d", w), ok, $sformatf("ack %b req %b after %0d cycles, status %0d, word %0d, band %0d acq %0d (were %0d %0d), settled low %0d cycles, lock %b",
            pm_ack, pm_req, took, wstat, word, band, acq, b0, a0, sett_low, lock));
    end else begin
      fe = ferr_ppm();
      em = 0.0; eps_n = 0;
      for (int i = epsf.size() - 16; i < epsf.size(); i++) begin em += epsf[i]; eps_n++; end
      em = em / eps_n;
      if (took > worst_took) worst_took = took;
      // S2: settled falls when the request reaches the second flop, stays low until the answer
      ok = pm_ack == pm_req && took <= 250 && lock && settled && !lol && word == w && wstat == 2'd0 &&
           (was_settled ? first_low == 2 : first_low >= 1) && stayed && fine != 0 && fine != 32 && fe < 500.0 && fe > -500.0;
      check($sformatf("change-%0d-%0d", w0, w), ok,
            $sformatf("answer after %0d cycles (limit 250), lock %b settled %b lol %b word %0d status %0d, settled fell at %0d, status held %b, code %0d, %0.1f ppm",
                      took, lock, settled, lol, word, wstat, first_low, stayed, fine, fe));
      // a searched table: the word's gain from its own windows, against the DCO's at its codes
      if (FILL) begin
        kt_w = k_true(); kc_w = $itor(u_ctrl.u_tbl.kw) / 256.0;
        check($sformatf("gain-%0d-%0d", w0, w), kc_w > 0.9 * kt_w && kc_w < 1.1 * kt_w,
              $sformatf("k(%0d) %0.1f against the DCO's %0.1f", w, kc_w, kt_w));
      end
      // S5: the loop pulled in the fraction, so eps sits mid-way between the retimer's wraps
      check($sformatf("rezero-eps-%0d-%0d", w0, w), em > 0.375 && em < 0.625,
            $sformatf("mean fraction of eps %0.3f over the last 16 cycles", em));
      $display("NOTE %s word %0d to %0d: answered after %0d cycles, band %0d acq %0d code %0d, eps %0.3f, %0.1f ppm",
               NAME, w0, w, took, band, acq, fine, em, fe);
    end
  endtask

  task automatic changes();
    int lim;
    lim = (KIND == 7) ? N_CYC : 400;
    if (KIND == 7) begin
      while (n_ref < REQ_AT) @(negedge ref_ck);
      check("calibrating", u_ctrl.state != 4'd11 && u_ctrl.state != 4'd0, $sformatf("state %0d at the request", u_ctrl.state));
      fork
        change(WORDS[4:0], lim);
        begin
          // waiting: status 3 until the calibration ends
          repeat (4) @(negedge ref_ck); #1;
          check("waiting", wstat == 2'd3 && pm_ack != pm_req, $sformatf("status %0d, ack %b req %b", wstat, pm_ack, pm_req));
        end
      join
      check("after-calibration", go_at > REQ_AT && ans_at > go_at, $sformatf("tracking from %0d, answer at %0d", go_at, ans_at));
      return;
    end
    wait (lock_at >= 0 || n_ref >= N_CYC);
    repeat (HOLD) @(negedge ref_ck);
    if (KIND == 8) begin
      $display("NOTE %s supply %0.0f to %0.0f mV, temperature %0.0f C, over %0d cycles from cycle %0d",
               NAME, DVDD0, DVDD1, DTEMP1, DRIFT_CYC, n_ref);
      for (int i = 1; i <= DRIFT_CYC && n_ref < N_CYC; i++) begin
        @(negedge ref_ck);
        dvdd  = DVDD0 + (DVDD1 - DVDD0) * i / DRIFT_CYC;
        dtemp = DTEMP1 * i / DRIFT_CYC;
      end
      repeat (HOLD) @(negedge ref_ck);
    end
    for (int i = 0; i < NW && n_ref < N_CYC; i++) begin
      real i_go;
      change(WORDS[5 * i +: 5], lim);
      if (KIND == 8) begin
        // the entry's miss: integrator now against the one loaded at the change
        i_go = $itor(u_ctrl.i_go) / 65536.0;
        check("stale-entry", $itor(u_ctrl.integ) / 65536.0 - i_go < 8.0 && $itor(u_ctrl.integ) / 65536.0 - i_go > -8.0,
              $sformatf("integrator %0.2f, loaded %0.2f tracking LSBs", $itor(u_ctrl.integ) / 65536.0, i_go));
        $display("NOTE %s entry of word %0d missed by %0.2f tracking LSBs", NAME, WORDS[5 * i +: 5],
                 $itor(u_ctrl.integ) / 65536.0 - i_go);
      end
      if (KIND == 5) repeat (GAP + i % 4) @(negedge ref_ck);
      else repeat (HOLD) @(negedge ref_ck);
    end
  endtask

  int  last_bad;
  real kt, kc, fe, tg, worst, mean_e, kcf_c;
  int  nbins, nfull;
  function automatic int bin_count(int j);
    case (j)
      0: return u_ctrl.u_seq.u_cd.n[0]; 1: return u_ctrl.u_seq.u_cd.n[1];
      2: return u_ctrl.u_seq.u_cd.n[2]; 3: return u_ctrl.u_seq.u_cd.n[3];
      4: return u_ctrl.u_seq.u_cd.n[4]; 5: return u_ctrl.u_seq.u_cd.n[5];
      6: return u_ctrl.u_seq.u_cd.n[6]; 7: return u_ctrl.u_seq.u_cd.n[7];
      8: return u_ctrl.u_seq.u_cd.n[8]; default: return u_ctrl.u_seq.u_cd.n[9];
    endcase
  endfunction
  // KIND 9 (design review W2): preset starts at each word 8..16, from reset and then again after
  // the logic has tracked at the word before, WORD written one REF cycle before CTRL.start. On the
  // re-zero's edge the gains must be those of the new word, computed here from the registers; the
  // first three tracking codes must stay within the geared filter's step from the phase error
  // and the phase error must not jump (a stale delta/T_DCO would scale eps).
  function automatic real k_word(int w);      // f_REF / K_DCO of the period model at word w
    real t;
    t = T_REF / w;
    return 250.0e6 * t * t / (1.0e12 * u_dco.wtrk_at(6'(best_codes(w) / 32)));
  endfunction
  task automatic start_at(int w, bit restart);
    int n0, c[3];
    string tag, how;
    real ph[3], kg, bound, dph_max;
    longint kq, kp_e, ki_e;
    kq = rnd(k_word(w) * 256.0);
    if (restart) begin tag = "-restart"; how = "after a word change"; end
    else begin tag = ""; how = "from reset"; end
    if (!restart) begin
      rst_n = 1'b0; #100 rst_n = 1'b1; #1000;
      wr(6'h00, {25'b0, 5'b0, 1'b1, 1'b0});
      wr(6'h07, 32'(rnd(268435456.0 / (T_REF / DELTA))));
      wr(6'h06, 32'(rnd(T_S / DELTA * 256.0)));
      for (int i = 0; i < 5; i++) wr(6'h09 + 6'(i), {6'b0, 10'(rnd(TDC_OFF * 64.0)), 6'b0, 10'(rnd(TDC_OFF * 64.0))});
      wr(6'h12, 32'(rnd(ACQ_RATIO * 256.0)));
    end else
      wr(6'h00, {25'b0, 5'b0, 1'b1, 1'b0});
    wr(6'h08, 32'(kq));
    wr(6'h02, {10'b0, 6'd16, 3'b0, 5'(best_codes(w) % 32), 2'b0, 6'(best_codes(w) / 32)});
    wr(6'h01, 32'(w));
    @(negedge ref_ck); #1;
    wr(6'h00, {25'b0, 5'b0, 1'b1, 1'b1});
    n0 = n_ref;
    while (u_ctrl.state != 4'd11 && n_ref - n0 < 200) begin @(negedge ref_ck); #1; end
    // the gains on the re-zero's edge: alpha x2 and rho x8 (the gear), from k of this word
    kp_e = ((kq * 368) >> 12) << 1; if (kp_e > 262143) kp_e = 262143;
    ki_e = ((kq * 9) >> 7) << 3;    if (ki_e > 1048575) ki_e = 1048575;
    check($sformatf("gains-%0d%s", w, tag),
          u_ctrl.state == 4'd11 && u_ctrl.inv_tdco == 28'(w * rnd(268435456.0 / (T_REF / DELTA))) &&
          u_ctrl.kp == 18'(kp_e) && u_ctrl.ki == 20'(ki_e),
          $sformatf("state %0d, N delta/T_ref %0d, kp %0d (%0d), ki %0d (%0d) on the re-zero's edge",
                    u_ctrl.state, u_ctrl.inv_tdco, u_ctrl.kp, kp_e, u_ctrl.ki, ki_e));
    for (int i = 0; i < 3; i++) begin
      ph[i] = $itor(u_ctrl.phi_c) / 4096.0;
      @(negedge ref_ck); #1;
      c[i] = fine;
    end
    kg = $itor(kp_e) / 256.0 + $itor(ki_e) / 8192.0;
    bound = 0.0; dph_max = 0.0;
    for (int i = 0; i < 3; i++) begin
      if (kg * (ph[i] < 0.0 ? -ph[i] : ph[i]) > bound) bound = kg * (ph[i] < 0.0 ? -ph[i] : ph[i]);
      if (i > 0 && (ph[i] - ph[i - 1] > dph_max || ph[i - 1] - ph[i] > dph_max))
        dph_max = (ph[i] > ph[i - 1]) ? ph[i] - ph[i - 1] : ph[i - 1] - ph[i];
    end
    bound = bound + 2.0;
    check($sformatf("first-codes-%0d%s", w, tag),
          (c[0] - 16 <= bound && 16 - c[0] <= bound) && (c[1] - 16 <= bound && 16 - c[1] <= bound) &&
          (c[2] - 16 <= bound && 16 - c[2] <= bound) && dph_max < 0.1,
          $sformatf("codes %0d %0d %0d against 16 +- %0.1f, phase error steps up to %0.3f UI", c[0], c[1], c[2], bound, dph_max));
    $display("NOTE %s word %0d %s: re-zero %0d cycles after start, phase error %0.3f %0.3f %0.3f UI, tracking codes %0d %0d %0d",
             NAME, w, how, n_ref - n0 - 3, ph[0], ph[1], ph[2], c[0], c[1], c[2]);
    repeat (40) @(negedge ref_ck);
  endtask

  initial begin
    done = 0; fails = 0; checks = 0; cal_fail_seen = 0;
    @(posedge rst_n);
    #1000;
    if (KIND == 9) begin
      for (int w = 8; w <= 16; w++) start_at(w, 1'b0);
      for (int w = 8; w <= 16; w++) start_at(w == 16 ? 8 : w + 1, 1'b1);
      $display("CASE %s fails=%0d cal_fail=%0d", NAME, fails, cal_fail_seen);
      done = 1;
    end else begin
    // firmware: the mode, then what the gains are derived from, so that the logic derives them
    // while the rest is written (a start waits for them all the same); presets, seeds, limits,
    // then start
    wr(6'h00, {25'b0, (FILL != 0), 4'b0, (COLD == 0), 1'b0});
    wr(6'h01, 32'(FCW));
    wr(6'h07, 32'(rnd(268435456.0 / (SEED_TREF * T_REF / DELTA))));
    wr(6'h08, 32'(rnd(250.0e6 / K_DCO_HZ * 256.0)));
    wr(6'h06, 32'(rnd(SEED_KCF * T_S / DELTA * 256.0)));
    if (PTABLE) begin
      for (int w = 8; w <= 16; w++)
        wr(6'h13 + 6'(w - 8), {10'b0, 6'd16, 3'b0, 5'(best_codes(w) % 32), 2'b0, 6'(best_codes(w) / 32)});
      wr(6'h02, {10'b0, 6'd16, 3'b0, 5'(best_codes(FCW) % 32), 2'b0, 6'(best_codes(FCW) / 32)});
    end else
      wr(6'h02, {10'b0, 6'(TRK), 3'b0, 5'(ACQ), 2'b0, 6'(BAND)});
    for (int i = 0; i < 5; i++) wr(6'h09 + 6'(i), {6'b0, 10'(rnd(TDC_OFF * 64.0)), 6'b0, 10'(rnd(TDC_OFF * 64.0))});
    wr(6'h10, {16'(rnd(K_MAX)), 16'd16});
    wr(6'h12, 32'(rnd(ACQ_RATIO * 256.0)));
    rd(6'h10);
    check("register-readback", rv == {16'(rnd(K_MAX)), 16'd16}, $sformatf("KLIM reads %h", rv));
    wr(6'h00, {25'b0, (FILL != 0), 4'b0, (COLD == 0), 1'b1});
    // the run
    if (KIND == 1) begin
      wait (lock_at >= 0 || n_ref >= N_CYC);
      repeat (40) @(negedge ref_ck);
      jump = JUMP_UI * T_REF / FCW;
      $display("NOTE %s REF jumps %0.2f UI at cycle %0d", NAME, JUMP_UI, n_ref);
    end
    if (KIND == 3) begin
      wait (lock_at >= 0 || n_ref >= N_CYC);
      repeat (20) @(negedge ref_ck);
      $display("NOTE %s DCO drifts %0.0f ppm from cycle %0d", NAME, DRIFT_PPM, n_ref);
      for (int i = 1; i <= DRIFT_CYC && n_ref < N_CYC; i++) begin
        @(negedge ref_ck);
        drift = -DRIFT_PPM * i / DRIFT_CYC;
      end
    end
    if (KIND >= 4) begin
      changes();
      check("answers", n_ans == n_req && n_req == NW, $sformatf("%0d requests of %0d made, %0d answered", n_req, NW, n_ans));
      $display("NOTE %s %0d requests, %0d answered, the slowest after %0d cycles", NAME, n_req, n_ans, worst_took);
    end
    while (n_ref < N_CYC) @(negedge ref_ck);
    #10;
    // checks
    if (KIND == 2) begin
      cal_fail_seen = (fail_at >= 0);
      check("cal-fail", fail_at >= 0 && fail_at < LOCK_BY,
            $sformatf("cal_fail at cycle %0d (limit %0d)", fail_at, LOCK_BY));
      check("cause", u_ctrl.fail_cause == 4'(FAIL_CAUSE), $sformatf("cause %0d", u_ctrl.fail_cause));
      check("held", en && u_ctrl.state == 4'd12 && lock_at < 0 && (FAIL_CAUSE != 1 || band == 6'd0 || band == 6'd63),
            $sformatf("en %b state %0d band %0d lock at %0d", en, u_ctrl.state, band, lock_at));
      rd(6'h20);
      check("status", rv[2] == 1'b1 && rv[15:12] == 4'(FAIL_CAUSE), $sformatf("STATUS reads %h", rv));
    end else begin
      check("lock", lock_at >= 0 && lock_at <= LOCK_BY, $sformatf("lock at cycle %0d (limit %0d)", lock_at, LOCK_BY));
      check("no-cal-fail", fail_at < 0, $sformatf("cal_fail at %0d", fail_at));
      last_bad = -1;
        for (int i = phis.size() - 32; i < phis.size(); i++)
        if (phis[i] > 0.0625 || phis[i] < -0.0625 || codes[i] == 0 || codes[i] == 32) begin
          last_bad = i;
          $display("NOTE %s cycle %0d phi %0.4f code %0d", NAME, i, phis[i], codes[i]);
        end
      check("held-lock", last_bad < 0 && lock && !lol,
            $sformatf("last 32 cycles: |phi| or rail at %0d; lock %b lol %b", last_bad, lock, lol));
      fe = ferr_ppm();
      check("frequency", fe < 500.0 && fe > -500.0, $sformatf("%0.1f ppm over the last 32 cycles", fe));
      if (COLD && KIND < 4) begin
        kt = k_true();
        kc = $itor(u_ctrl.k_cal) / 256.0;
        check("gain", kc > 0.9 * kt && kc < 1.1 * kt, $sformatf("k %0.1f against the DCO's %0.1f", kc, kt));
        rd(6'h22);
        check("register-k", rv == 32'(u_ctrl.k_cal), $sformatf("CAL_K reads %0d", rv));
        // K_cf by code density, against the TDC's t_s / delta
        kcf_c = $itor(u_ctrl.u_seq.kcf_act) / 256.0;
        check("kcf", kcf_c > 0.98 * T_S / DELTA && kcf_c < 1.02 * T_S / DELTA,
              $sformatf("K_cf %0.3f against the TDC's %0.3f", kcf_c, T_S / DELTA));
        rd(6'h26);
        check("register-kcf", rv == 32'(u_ctrl.u_seq.kcf_act), $sformatf("CAL_KCF reads %0d", rv));
        // TDC normalisation: K_cf * delta/T_ref = t_s/T_ref, whatever the seeds
        tg = kcf_c * ($itor(u_ctrl.u_seq.tref_act) / 268435456.0) / (T_S / T_REF);
        check("tdc-gain", tg > 0.97 && tg < 1.03, $sformatf("TDC gain %0.4f of the TDC's", tg));
        rd(6'h25);
        check("register-tref", rv == 32'(u_ctrl.tref_cal), $sformatf("CAL_TREF reads %0d", rv));
        // offsets by code density, in the bins the sweep filled, against the TDC's own, less
        // their common part (which moves only the lock point)
        nbins = 0; worst = 0.0; mean_e = 0.0;
        for (int j = 0; j < 10; j++) if (bin_count(j) > 0) begin
          nbins++;
          mean_e += $itor(signed'(u_ctrl.off_act[j])) / 64.0 - (TDC_OFF + TDC_SPREAD * v_off(j));
        end
        if (nbins > 0) mean_e = mean_e / nbins;
        for (int j = 0; j < 10; j++) begin
          real e;
          if (bin_count(j) > 0) begin
            e = $itor(signed'(u_ctrl.off_act[j])) / 64.0 - (TDC_OFF + TDC_SPREAD * v_off(j)) - mean_e;
            if (e < 0.0) e = -e;
            if (e > worst) worst = e;
          end
        end
        // the bins a DCO period fills whole: floor(T_DCO / t_s) - 1, at most 10
        nfull = $rtoi($floor(T_REF / FCW / T_S)) - 1;
        if (nfull > 10) nfull = 10;
        check("tdc-offsets", nbins >= nfull && worst < 0.25,
              $sformatf("%0d bins filled (%0d expected), worst offset error %0.3f fine steps (common part %0.3f)",
                        nbins, nfull, worst, mean_e));
      end
      // RRD is the retimer's second flop: the TDC's input is a DCO period or more, P >= 1
      check("first-rotation", p0_codes == 0 && fine_cycles > 0,
            $sformatf("%0d codes with P = 0 in %0d fine-mode cycles", p0_codes, fine_cycles));
      rd(6'h20);
      check("register-status", rv[0] == 1'b1 && rv[6] == 1'b1 && rv[11:8] == 4'd11 && rv[3] == COLD[0],
            $sformatf("STATUS reads %h", rv));
      if (KIND == 1)
        check("loss-and-recovery", lol_at > 0 && relock_at > lol_at && relock_at < N_CYC - 32,
              $sformatf("lol at %0d, lock again at %0d", lol_at, relock_at));
      else
        check("no-loss", lol_at < 0, $sformatf("lol at %0d", lol_at));
      if (STEPS > 0)
        check("acq-steps", acq_steps >= STEPS, $sformatf("%0d acquisition steps", acq_steps));
      if (KIND == 3)
        $display("NOTE %s peak |phi_E| %0.4f UI at cycle %0d during the ramp (loss threshold 0.25)",
                 NAME, drift_pk, drift_pk_at);
      $display("NOTE %s band %0d acq %0d trk %0d k %0.1f (DCO %0.1f) ratio %0.2f T_ref/delta %0.2f K_cf %0.3f (TDC %0.3f) lock at %0d, go at %0d, %0d acquisition steps, %0.1f ppm",
               NAME, band, acq, fine, $itor(u_ctrl.u_tbl.kw) / 256.0, k_true(),
               $itor(u_ctrl.ratio_act) / 256.0, 268435456.0 / $itor(u_ctrl.tref_act),
               $itor(u_ctrl.u_seq.kcf_act) / 256.0, T_S / DELTA, lock_at, go_at, acq_steps, ferr_ppm());
    end
    $display("CASE %s fails=%0d cal_fail=%0d", NAME, fails, cal_fail_seen);
    done = 1;
    end
  end
endmodule
