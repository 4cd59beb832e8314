// adpll_ctrl: the loop logic, REF domain (falling edge), with its register block
// 1.5 REF cycles from the sampling edge to the new bank code
module adpll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  // register bus
  input  logic        bus_clk,
  input  logic        bus_we,
  input  logic [5:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  // held codes of the TDC and the counter
  input  logic [3:0]  m,          // rotation count, Gray
  input  logic [5:1]  qm,         // coarse arbiters
  input  logic [7:0]  qr,         // Vernier arbiters
  input  logic [4:0]  q,          // DCO count
  // DCO, TDC mode, status
  output logic [5:0]  band,
  output logic [4:0]  acq,
  output logic [31:0] trk,
  output logic        en,
  output logic        fine_en,
  output logic        lock,
  output logic        lol,
  output logic        settled,
  output logic        cal_fail,
  // power manager: word and request toggle in, acknowledge toggle and word status out
  input  logic [4:0]  pm_word,
  input  logic        pm_req,
  output logic        pm_ack,
  output logic [1:0]  wstat,      // 0 none, 1 change in progress, 2 last word refused, 3 waiting
  output logic [4:0]  word,       // word in use
  // observation
  output logic signed [16:0] phi_e,
  output logic [5:0]  fine
);
  logic        cfg_start, cfg_preset, cfg_gear_off, cfg_hold, cfg_coarse, cfg_acq_off;
  logic [4:0]  cfg_fcw;
  logic [5:0]  cfg_band, cfg_trk;
  logic [4:0]  cfg_acq;
  logic [11:0] cfg_alpha, cfg_rho;
  logic [7:0]  cfg_gear_cyc, cfg_bias_cyc, cfg_start_cyc, cfg_settle_cyc;
  logic [3:0]  cfg_gear_ps, cfg_gear_is;
  logic [15:0] cfg_lock_thr, cfg_lol_thr, cfg_k_min, cfg_k_max, cfg_reach, cfg_acq_ratio;
  logic [10:0] cfg_kcf;
  logic [27:0] cfg_tref_inv;
  logic [19:0] cfg_k;
  logic [9:0][9:0] cfg_off;
  logic [9:0]  cfg_off_r0;
  logic        cfg_fill;
  logic [8:0][5:0] cfg_tbl_band, cfg_tbl_trk;
  logic [8:0][4:0] cfg_tbl_acq;

  logic        start_s;
  logic [3:0]  state, fail_cause;
  logic        pd_run, pd_rezero, f_load, f_run, gear, f_adj_en, det_en, cal_done, lost, at_rail;
  logic signed [31:0] f_adj, integ;
  logic [19:0] k_act, k_cal;
  logic [15:0] ratio_act, ratio_cal;
  logic [27:0] tref_act, tref_cal;
  logic [10:0] kcf_act;
  logic [9:0][9:0] off_act;
  logic [5:0]  trk_code;
  logic [27:0] inv_tdco;      // delta / T_DCO = N * delta / T_ref, Q0.28
  logic [25:0] kci;           // K_cf delta / T_DCO, Q0.26
  logic signed [11:0] fr;     // the code's fine part, Q.6
  logic [17:0] kp;            // k(N) alpha, geared, Q10.8
  logic [19:0] ki;            // k(N) rho, geared, Q7.13
  logic        gains_ok, inv_ok;
  logic [3:0]  m_r;           // codes captured at REF's fall
  logic [5:1]  qm_r;
  logic [7:0]  qr_r;
  logic [4:0]  q_r;
  logic        fine_en_r;     // TDC mode the captured code was taken in
  logic [4:0]  rr;            // R_R of the captured code
  logic signed [16:0] phi_c;  // phi_E of the captured code (the filter's sample this edge)
  logic signed [15:0] d_q;    // registered with phi_E, for the sequencer
  logic [4:0]  q_q;
  logic [6:0]  cc_q;
  logic [2:0]  c_q;
  logic        par_q, qm5_q;  // P mod 2 = NOT qm5; qm5 held so that a gate stands between the flops (hold)
  logic [3:0]  f_q;
  logic signed [15:0] d;
  logic signed [16:0] eps;
  logic [4:0]  p_dec;
  logic [2:0]  c_dec;
  logic [6:0]  cc_dec;
  logic [3:0]  f_dec;
  // word change and table
  logic        req_s, pend, refused, take, answer, chg, tbl_busy, tbl_init, rf_ok;
  logic [4:0]  w_req, n_cur;
  logic [5:0]  tbl_band, fill_band;
  logic [4:0]  tbl_acq, fill_acq;
  logic signed [31:0] tbl_int, z_code;
  logic signed [23:0] fill_facc, f_lo_seq, fill_x;
  logic [19:0] fill_k;
  logic        load_req, load_done, fill_req, fill_done, z_req, z_done;
  logic signed [31:0] i_go;
  logic [8:0][5:0] ini_band, ini_trk;
  logic [8:0][4:0] ini_acq;

  adpll_regs u_regs (
    .bus_clk(bus_clk), .rst_n(rst_n), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .cfg_start(cfg_start), .cfg_preset(cfg_preset), .cfg_gear_off(cfg_gear_off),
    .cfg_hold(cfg_hold), .cfg_coarse(cfg_coarse), .cfg_acq_off(cfg_acq_off), .cfg_fcw(cfg_fcw),
    .cfg_band(cfg_band), .cfg_acq(cfg_acq), .cfg_trk(cfg_trk), .cfg_alpha(cfg_alpha),
    .cfg_rho(cfg_rho), .cfg_gear_cyc(cfg_gear_cyc), .cfg_gear_ps(cfg_gear_ps),
    .cfg_gear_is(cfg_gear_is), .cfg_lock_thr(cfg_lock_thr), .cfg_lol_thr(cfg_lol_thr),
    .cfg_kcf(cfg_kcf), .cfg_tref_inv(cfg_tref_inv), .cfg_k(cfg_k), .cfg_off(cfg_off),
    .cfg_off_r0(cfg_off_r0), .cfg_bias_cyc(cfg_bias_cyc), .cfg_start_cyc(cfg_start_cyc),
    .cfg_settle_cyc(cfg_settle_cyc), .cfg_k_min(cfg_k_min), .cfg_k_max(cfg_k_max),
    .cfg_reach(cfg_reach), .cfg_acq_ratio(cfg_acq_ratio), .cfg_fill(cfg_fill),
    .cfg_tbl_band(cfg_tbl_band), .cfg_tbl_acq(cfg_tbl_acq), .cfg_tbl_trk(cfg_tbl_trk),
    .st_settled(settled), .st_word(n_cur), .st_wstat(wstat), .st_req(req_s), .st_ack(pm_ack),
    .st_state(state), .st_lock(lock), .st_lol(lol), .st_cal_fail(cal_fail),
    .st_cal_done(cal_done), .st_gear(gear), .st_gains(gains_ok), .st_fail_cause(fail_cause), .st_band(band),
    .st_acq(acq), .st_fine(fine), .st_k(k_act), .st_acq_ratio(ratio_act), .st_tref(tref_act),
    .st_kcf(kcf_act),
    .st_phi(phi_e));

  sync2 u_sync_start (.clk(clk_ref), .rst_n(rst_n), .d(cfg_start), .q(start_s));

  word_xing u_xing (
    .clk(clk_ref), .rst_n(rst_n), .pm_word(pm_word), .pm_req(pm_req), .take(take),
    .answer(answer), .req_s(req_s), .pend(pend), .w_req(w_req), .ack(pm_ack), .refused(refused));

  // per-word table: the registers' entries while idle (the start word's from CODES)
  always_comb begin
    for (int i = 0; i < 9; i++) begin
      ini_band[i] = (cfg_fcw == 5'(i + 8)) ? cfg_band : cfg_tbl_band[i];
      ini_acq[i]  = (cfg_fcw == 5'(i + 8)) ? cfg_acq : cfg_tbl_acq[i];
      ini_trk[i]  = (cfg_fcw == 5'(i + 8)) ? cfg_trk : cfg_tbl_trk[i];
    end
  end
  assign tbl_init = state == 4'd0;
  // refreshed while tracking at a word 8..16 after its lock (a drift may hold phi_E beyond the
  // lock threshold), out of the gear, no loss of lock, no request open
  logic rf_arm;
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) rf_arm <= 1'b0;
    else if (state != 4'd11 || take) rf_arm <= 1'b0;
    else if (lock) rf_arm <= 1'b1;
  end
  assign rf_ok = state == 4'd11 && rf_arm && !gear && !lol && !chg && !pend && n_cur >= 5'd8 && n_cur <= 5'd16;

  // the table and the gains at n_cur, by one serial unit
  word_table u_tbl (
    .clk(clk_ref), .rst_n(rst_n), .n_cur(n_cur), .fcw(cfg_fcw), .k(k_act), .tref(tref_act), .kcf(kcf_act),
    .alpha(cfg_alpha), .rho(cfg_rho), .gear(gear), .gear_ps(cfg_gear_ps), .gear_is(cfg_gear_is),
    .inv_tdco(inv_tdco), .kci(kci), .kp(kp), .ki(ki), .gains_ok(gains_ok), .inv_ok(inv_ok),
    .init(tbl_init), .ini_band(ini_band), .ini_acq(ini_acq), .ini_trk(ini_trk),
    .fill_req(fill_req), .fill_facc(fill_facc), .fill_k(fill_k), .fill_x(fill_x),
    .fill_band(fill_band), .fill_acq(fill_acq), .fill_done(fill_done), .z_req(z_req), .z_facc(f_lo_seq), .z_k(k_cal), .z_done(z_done),
    .z_code(z_code), .load_req(load_req), .load_done(load_done), .rd_band(tbl_band),
    .rd_acq(tbl_acq), .rd_int(tbl_int), .rf_ok(rf_ok), .rf_base(take), .cur_band(band),
    .cur_acq(acq), .cur_int(integ), .ratio(ratio_act), .busy(tbl_busy));

  // codes captured at REF's fall; phi_E and the decoded code registered a cycle later
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      m_r <= '0; qm_r <= '0; qr_r <= '0; q_r <= '0; fine_en_r <= 1'b0;
      phi_e <= '0; d_q <= '0; q_q <= '0; cc_q <= '0; c_q <= '0; qm5_q <= 1'b1; f_q <= '0;
    end else begin
      m_r <= m; qm_r <= qm; qr_r <= qr; q_r <= q; fine_en_r <= fine_en;
      phi_e <= phi_c; d_q <= d; q_q <= q_r; cc_q <= cc_dec; c_q <= c_dec; qm5_q <= qm_r[5];
      f_q <= f_dec;
    end
  end

  assign par_q = ~qm5_q;

  adpll_seq u_seq (
    .clk(clk_ref), .rst_n(rst_n), .start(start_s), .cfg_start(cfg_start),
    .cfg_preset(cfg_preset), .cfg_gear_off(cfg_gear_off), .cfg_hold(cfg_hold),
    .cfg_coarse(cfg_coarse), .cfg_acq_off(cfg_acq_off), .cfg_band(cfg_band),
    .cfg_acq(cfg_acq), .cfg_trk(cfg_trk), .cfg_bias_cyc(cfg_bias_cyc),
    .cfg_start_cyc(cfg_start_cyc), .cfg_settle_cyc(cfg_settle_cyc),
    .cfg_gear_cyc(cfg_gear_cyc), .cfg_k(cfg_k), .cfg_k_min(cfg_k_min), .cfg_k_max(cfg_k_max),
    .cfg_reach(cfg_reach), .cfg_acq_ratio(cfg_acq_ratio), .cfg_fcw(cfg_fcw),
    .cfg_tref_inv(cfg_tref_inv), .d(d_q), .q(q_q), .cc(cc_q), .c_dec(c_q), .par(par_q),
    .f_dec(f_q), .cfg_kcf(cfg_kcf), .cfg_off(cfg_off), .phi(phi_e), .fine(fine),
    .integ(integ), .lost(lost), .state(state), .en(en), .fine_en(fine_en), .band(band),
    .acq(acq), .trk_code(trk_code), .pd_run(pd_run), .pd_rezero(pd_rezero), .f_load(f_load),
    .f_run(f_run), .gear(gear), .f_adj_en(f_adj_en), .f_adj(f_adj), .det_en(det_en),
    .k_act(k_act), .ratio_act(ratio_act), .tref_act(tref_act), .kcf_act(kcf_act),
    .off_act(off_act), .cal_fail(cal_fail),
    .cal_done(cal_done), .fail_cause(fail_cause), .k_cal(k_cal), .ratio_cal(ratio_cal),
    .tref_cal(tref_cal), .cfg_fill(cfg_fill), .cfg_lock_thr(cfg_lock_thr), .lock(lock),
    .pend(pend), .w_req(w_req), .gains_ok(gains_ok), .inv_ok(inv_ok), .tbl_band(tbl_band), .tbl_acq(tbl_acq),
    .tbl_int(tbl_int), .tbl_busy(tbl_busy), .load_req(load_req), .load_done(load_done),
    .fill_req(fill_req), .fill_band(fill_band), .fill_acq(fill_acq), .fill_facc(fill_facc),
    .fill_k(fill_k), .fill_x(fill_x), .fill_done(fill_done), .z_req(z_req), .z_done(z_done), .z_code(z_code), .f_lo_o(f_lo_seq),
    .n_cur(n_cur), .take(take), .answer(answer), .chg(chg), .i_go(i_go));

  tdc_decode u_dec (
    .fine_en(fine_en_r), .m(m_r), .qm(qm_r), .qr(qr_r), .kcf(kcf_act), .off(off_act),
    .off_r0(cfg_off_r0), .p(p_dec), .c(c_dec), .cc(cc_dec), .f(f_dec), .d(d), .fr(fr));

  phase_det u_pd (
    .clk(clk_ref), .rst_n(rst_n), .run(pd_run), .rezero(pd_rezero), .n(n_cur), .q(q_r),
    .fine_en(fine_en_r), .cc(cc_dec), .fr(fr), .inv_tdco(inv_tdco), .kci(kci), .phi(phi_c), .eps(eps), .r_r(rr));

  pi_filter #(.FINE_MAX(32)) u_pi (
    .clk(clk_ref), .rst_n(rst_n), .load(f_load), .i_load(i_go), .run(f_run),
    .adj_en(f_adj_en), .adj(f_adj), .phi(phi_c), .kp(kp), .ki(ki), .fine(fine),
    .integ(integ), .at_rail(at_rail));

  lock_det u_lock (
    .clk(clk_ref), .rst_n(rst_n), .en(det_en), .rail_ok(!chg), .phi(phi_e), .at_rail(at_rail),
    .lock_thr(cfg_lock_thr), .lol_thr(cfg_lol_thr), .lock(lock), .lol(lol), .lost(lost));

  bank_enc #(.UNITS(32)) u_enc (.fine(trk_code), .trk(trk));

  // settled: locked at the word asked for; falls on the edge a new request reaches req_s
  assign settled = lock && (pm_ack == req_s);
  assign word    = n_cur;
  assign wstat   = (pend && state != 4'd11) ? 2'd3 : (pend || chg) ? 2'd1 : refused ? 2'd2 : 2'd0;
endmodule
