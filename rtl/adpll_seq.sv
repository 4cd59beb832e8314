// adpll_seq: start-up sequencer, searches and normalisations, REF domain
// on cal_fail the DCO is held at the nearest band
module adpll_seq (
  input  logic               clk,           // REF, falling edge
  input  logic               rst_n,
  input  logic               start,         // synchronised CTRL.start
  input  logic               cfg_start,     // CTRL.start as written (quasi-static)
  input  logic               cfg_preset,
  input  logic               cfg_gear_off,
  input  logic               cfg_hold,
  input  logic               cfg_coarse,
  input  logic               cfg_acq_off,
  input  logic [5:0]         cfg_band,
  input  logic [4:0]         cfg_acq,
  input  logic [5:0]         cfg_trk,
  input  logic [7:0]         cfg_bias_cyc,
  input  logic [7:0]         cfg_start_cyc,
  input  logic [7:0]         cfg_settle_cyc,
  input  logic [7:0]         cfg_gear_cyc,
  input  logic [19:0]        cfg_k,
  input  logic [15:0]        cfg_k_min,
  input  logic [15:0]        cfg_k_max,
  input  logic [15:0]        cfg_reach,
  input  logic [15:0]        cfg_acq_ratio,
  input  logic signed [16:0] phi,
  input  logic [4:0]         cfg_fcw,
  input  logic [27:0]        cfg_tref_inv,  // seed (cold) or preset, Q0.28
  input  logic signed [15:0] d,             // TDC code, Q10.6
  input  logic [4:0]         q,             // DCO count
  input  logic [6:0]         cc,            // decoded coarse code, stage in pass, parity
  input  logic [2:0]         c_dec,
  input  logic               par,
  input  logic [3:0]         f_dec,         // Vernier count
  input  logic [10:0]        cfg_kcf,       // seeds (cold) or presets
  input  logic [9:0][9:0]    cfg_off,
  input  logic [5:0]         fine,          // filter's tracking code
  input  logic signed [31:0] integ,         // filter's integrator, Q.16
  input  logic               lost,          // loss of lock, one cycle
  output logic [3:0]         state,
  output logic               en,
  output logic               fine_en,
  output logic [5:0]         band,
  output logic [4:0]         acq,
  output logic [5:0]         trk_code,
  output logic               pd_run,
  output logic               pd_rezero,
  output logic               f_load,
  output logic               f_run,
  output logic               gear,
  output logic               f_adj_en,
  output logic signed [31:0] f_adj,
  output logic               det_en,
  output logic [19:0]        k_act,         // Q12.8
  output logic [15:0]        ratio_act,     // Q8.8
  output logic [27:0]        tref_act,      // delta / T_ref, Q0.28
  output logic [10:0]        kcf_act,       // K_cf, Q3.8
  output logic [9:0][9:0]    off_act,       // offsets, Q4.6
  output logic               cal_fail,
  output logic               cal_done,
  output logic [3:0]         fail_cause,
  output logic [19:0]        k_cal,
  output logic [15:0]        ratio_cal,
  output logic [27:0]        tref_cal,
  // word change and per-word table
  input  logic               cfg_fill,      // search every word 8..16 at start-up
  input  logic [15:0]        cfg_lock_thr,
  input  logic               lock,
  input  logic               pend,          // a request seen, word 8..16
  input  logic [4:0]         w_req,
  input  logic               gains_ok,      // k(N), N delta/T_ref and the gains follow the inputs
  input  logic               inv_ok,        // N delta/T_ref does
  input  logic [5:0]         tbl_band,      // entry of n_cur, once load_done
  input  logic [4:0]         tbl_acq,
  input  logic signed [31:0] tbl_int,       // Q.16
  input  logic               tbl_busy,
  output logic               load_req,      // the entry of n_cur wanted (re-zero state)
  input  logic               load_done,
  output logic               fill_req,      // the search's entry of n_cur to the table
  output logic [5:0]         fill_band,     // held while fill_req
  output logic [4:0]         fill_acq,
  output logic signed [23:0] fill_facc,
  output logic [19:0]        fill_k,        // the word's own k from its gain windows, Q12.8
  output logic signed [23:0] fill_x,        // their x, Q.12
  input  logic               fill_done,
  output logic               z_req,         // the code density's zero-error code
  input  logic               z_done,
  input  logic signed [31:0] z_code,        // Q.8
  output logic signed [23:0] f_lo_o,        // the gain window's error at tracking 8
  output logic [4:0]         n_cur,         // word in use
  output logic               take,
  output logic               answer,
  output logic               chg,           // from a request taken to its word's lock
  output logic signed [31:0] i_go           // integrator at the re-zero, Q.16
);
  localparam logic [3:0] S_IDLE = 4'd0, S_BIAS = 4'd1, S_BSAR = 4'd2, S_BNB = 4'd3,
    S_ASAR = 4'd4, S_ANB = 4'd5, S_GLO = 4'd6, S_GHI = 4'd7, S_KDIV = 4'd8, S_RDIV = 4'd9,
    S_GO = 4'd10, S_TRACK = 4'd11, S_FAIL = 4'd12, S_TCAL = 4'd13, S_TDIV = 4'd14, S_CD = 4'd15;
  localparam logic [3:0] F_REACH = 4'd1, F_GAIN_SIGN = 4'd2, F_GAIN_RANGE = 4'd3,
    F_TDC_RANGE = 4'd4, F_TDC_SLIP = 4'd5, F_TDC_DENSITY = 4'd6, F_TDC_KCF = 4'd7, F_FILL = 4'd8;
  localparam int W_SEARCH = 16;
  localparam int W_GAIN   = 64;
  // the gain's windows read the phase at each end as the mean of M_END cycles' readings
  localparam int M_END    = 16;
  localparam logic [5:0] TRK_LO = 6'd8, TRK_MID = 6'd16, TRK_HI = 6'd24;

  logic [7:0]  cyc, mc, gcnt;
  logic [2:0]  bit_i;
  logic [1:0]  nb;
  logic [5:0]  band_q, found_b, base_b, best_b;
  logic [4:0]  acq_q, found_a, base_a, best_a;
  logic [5:0]  trk_q;
  logic        fine_en_q, gear_q, go;
  logic [23:0] best_abs;         // |best_facc|, or all ones before a trial
  logic        best_none;
  logic signed [23:0] best_facc, f_lo, f_hi, f_ac;
  logic        g2, ac_up;
  logic [4:0]  adw;
  // TDC normalisation
  logic [10:0] tc;
  logic [2:0]  slips;
  logic signed [23:0] jsum;
  logic signed [16:0] dd, dd_prev;
  logic signed [15:0] d_prev;
  logic [4:0]  q_prev, dq;
  logic        slip_up, slip_dn, t2;
  // code density
  logic        cd_start, cd_run, cd_busy, cd_done, cd_fail, cd_fail_kcf, cd_used;
  logic [9:0][9:0] off_cal;
  logic [10:0] kcf_cal;
  logic signed [31:0] cd_code;
  logic [5:0]  cd_base;
  logic [7:0]  cd_frac, sd_acc;
  logic [8:0]  sd_sum;

  // phi_E and the decoded code reach this block two REF cycles after their sample (adpll_ctrl's
  // capture and phi_E registers), so every measurement waits that much more after a change
  localparam logic [7:0] PIPE = 8'd2;
  logic [7:0]  settle;
  assign settle = cfg_settle_cyc + PIPE;

  // frequency windows
  logic               m_clr, m_acc, m_end;
  logic [7:0]         win;
  logic signed [23:0] facc;
  logic [23:0]        facc_abs;
  logic               meas_state, nb_skip, gain_state;
  logic signed [27:0] esum;
  logic signed [23:0] fgain;

  // gain windows: W_GAIN + M_END cycles; fgain = (sum of the last M_END running sums less the
  // first M_END, P_0 = 0 included) / M_END = W_GAIN (N - f/f_REF), each end's TDC error averaged
  assign gain_state = state == S_GLO || state == S_GHI;
  assign win        = gain_state ? 8'(W_GAIN + M_END) : 8'(W_SEARCH);
  assign fgain      = 24'(esum >>> 4);
  assign meas_state = (state == S_BSAR || state == S_BNB || state == S_ASAR || state == S_ANB ||
                       state == S_GLO || state == S_GHI);
  assign m_clr      = meas_state && (mc == settle);
  assign m_acc      = meas_state && (mc > settle) && (mc <= settle + win);
  assign m_end      = meas_state && (mc == settle + win + 8'd1);
  assign facc_abs   = facc[23] ? 24'(-facc) : 24'(facc);

  freq_meas u_fm (.clk(clk), .rst_n(rst_n), .clr(m_clr), .acc(m_acc), .phi(phi), .facc(facc));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) esum <= '0;
    else if (m_clr) esum <= '0;
    else if (gain_state && m_acc && mc <= settle + 8'(M_END)) esum <= esum - 28'(facc);
    else if (gain_state && m_acc && mc > settle + 8'(W_GAIN)) esum <= esum + 28'(facc);
  end

  // divisions: k = 2^30 / x and ratio = 2^12 dA / x, x = facc(8) - facc(24) in Q.12, dA the
  // change of facc(8) from one acquisition step, both over the gain's 64 cycles in fine mode
  logic               dv_start, dv_busy, dv_done;
  logic [39:0]        dv_n, dv_q;
  logic [23:0]        dv_d;
  logic signed [23:0] gx, da;
  assign gx = f_lo - f_hi;
  assign da = ac_up ? (f_lo - f_ac) : (f_ac - f_lo);
  // the operands by state: the divider takes them on the edge after its start
  assign dv_n = (state == S_KDIV) ? 40'(16 * W_GAIN) << 20 : (state == S_RDIV) ? 40'(da) << 12 : 40'd1 << 36;
  assign dv_d = (state == S_TDIV) ? 24'(jsum * cfg_fcw) : 24'(gx);

  assign dq = q - q_prev;
  assign dd = 17'(d) - 17'(d_prev);
  assign slip_up = state == S_TCAL && mc > settle + 8'd2 && dq == cfg_fcw + 5'd1;
  assign slip_dn = state == S_TCAL && mc > settle + 8'd2 && dq == cfg_fcw - 5'd1;

  // one divider: the sequencer's, lent to the code density in its state
  logic        cd_dv_start;
  logic [39:0] cd_dv_n;
  logic [23:0] cd_dv_d;
  div_serial #(.WN(40), .WD(24)) u_div (.clk(clk), .rst_n(rst_n),
    .start(state == S_CD ? cd_dv_start : dv_start), .n(state == S_CD ? cd_dv_n : dv_n),
    .d(state == S_CD ? cd_dv_d : dv_d), .busy(dv_busy), .done(dv_done), .q(dv_q));

  // the search's band and acquisition trials
  logic [5:0] nb_band;
  logic [4:0] nb_acq;
  assign nb_band = base_b + 6'(nb) - 6'd1;
  assign nb_acq  = base_a + 5'(nb) - 5'd1;
  assign nb_skip = (state == S_BNB && ((nb == 2'd0 && base_b == 6'd0) || (nb == 2'd2 && base_b == 6'd63))) ||
                   (state == S_ANB && ((nb == 2'd0 && base_a == 5'd0) || (nb == 2'd2 && base_a == 5'd31)));

  // table fill: the word's gain windows at the chosen codes, then its entry from the codes'
  // window (word_table: k of those windows, I = 16 + k facc / 16), before the next word's search
  logic        filling, fill_ok, fill_wait, ld_pend, z_have, r_have;
  logic [4:0]  fw;
  logic [19:0] k_w;
  assign fill_ok   = cfg_fill && cfg_fcw >= 5'd8 && cfg_fcw <= 5'd16;
  assign fill_req  = fill_wait;
  assign fill_band = band_q;
  assign fill_acq  = best_a;
  assign fill_facc = best_facc;
  assign fill_k    = k_w;
  assign fill_x    = gx;
  assign best_abs  = best_none ? '1 : best_facc[23] ? 24'(-best_facc) : 24'(best_facc);
  assign load_req  = state == S_GO && ld_pend;
  assign z_req     = state == S_RDIV && !z_have;
  assign f_lo_o    = f_lo;
  // the zero-error tracking code 8 + k facc(8) / 64 (Q.8, word_table), and the code density's:
  // k/256 tracking LSB above it: the DCO 1/256 UI a REF cycle fast, so that the TDC's input
  // sweeps its DCO period in 256 cycles, 1/256 of T_DCO a step (0.09 to 0.5 delta over the
  // corners and words 8..16); the fraction by a first-order sigma-delta on the code
  assign cd_code = z_code + 32'(k_cal >> 8);
  assign cd_base = (cd_code >= 32'sd8192) ? 6'd32 : (cd_code < 32'sd0) ? 6'd0 : 6'(cd_code >>> 8);
  assign cd_frac = (cd_code >= 32'sd8192 || cd_code < 32'sd0) ? 8'd0 : cd_code[7:0];
  assign sd_sum  = 9'(sd_acc) + 9'(cd_frac);
  assign cd_start = state == S_CD && mc == settle;
  assign cd_run   = state == S_CD && mc > settle;

  tdc_cal u_cd (.clk(clk), .rst_n(rst_n), .start(cd_start), .run(cd_run), .fcw(cfg_fcw),
    .kcf_seed(cfg_kcf), .off_seed(cfg_off), .cc(cc), .c(c_dec), .par(par), .f(f_dec), .q(q),
    .busy(cd_busy), .done(cd_done), .fail(cd_fail), .fail_kcf(cd_fail_kcf), .kcf(kcf_cal),
    .off(off_cal),
    .dv_start(cd_dv_start), .dv_n(cd_dv_n), .dv_d(cd_dv_d), .dv_busy(dv_busy), .dv_done(dv_done),
    .dv_q(dv_q));

  // tracking: acquisition stepping near a rail; during a word change by the integrator (the code
  // swings with the geared proportional term), and in the gear; the integrator's tests are
  // registered (a cycle old), so that only a 1-bit choice joins the filter's adjust path
  logic        near_hi, near_lo, step_up, step_dn, step_ok, ph_small;
  logic        nh_f, nl_f, up_f, dn_f, nh_i, nl_i, up_i, dn_i;
  logic signed [31:0] ratio_q16, code_q16;
  logic [16:0] phi_abs;
  assign ratio_q16 = 32'(ratio_act) <<< 8;
  assign code_q16  = 32'(fine) <<< 16;
  assign nh_f      = fine >= 6'd24;
  assign nl_f      = fine <= 6'd8;
  // step only when the code lands outside the other rail's quarter (hysteresis)
  assign up_f      = (code_q16 - ratio_q16) >= (32'sd8 <<< 16);
  assign dn_f      = (code_q16 + ratio_q16) <= (32'sd24 <<< 16);
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) {nh_i, nl_i, up_i, dn_i} <= '0;
    else begin
      nh_i <= integ >= (32'sd24 <<< 16);
      nl_i <= integ <= (32'sd8 <<< 16);
      up_i <= (integ - ratio_q16) >= (32'sd8 <<< 16);
      dn_i <= (integ + ratio_q16) <= (32'sd24 <<< 16);
    end
  end
  assign near_hi   = chg ? nh_i : nh_f;
  assign near_lo   = chg ? nl_i : nl_f;
  assign step_ok   = !cfg_hold && !cfg_acq_off && (!gear || chg);
  assign phi_abs   = phi[16] ? 17'(-phi) : 17'(phi);
  assign ph_small  = phi_abs < 17'(cfg_lock_thr);
  assign step_up   = near_hi && adw >= 5'd15 && acq_q != 5'd31 && (chg ? up_i : up_f);
  assign step_dn   = near_lo && adw >= 5'd15 && acq_q != 5'd0  && (chg ? dn_i : dn_f);

  // S_GO after a table load: two edges for the gains of the new word (k, delta/T_DCO, gear)
  assign go = gains_ok && ((state == S_IDLE && start && cfg_preset && !fill_ok && cyc >= cfg_start_cyc) ||
                           (state == S_GO && !ld_pend && mc >= cfg_settle_cyc && mc >= 8'd2));
  assign take   = state == S_TRACK && pend && !tbl_busy;
  assign answer = state == S_TRACK && chg && lock;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE; cyc <= '0; mc <= '0; gcnt <= '0; gear_q <= 1'b1;
      bit_i <= '0; nb <= '0; adw <= '0;
      band_q <= 6'd32; found_b <= '0; base_b <= '0; best_b <= '0;
      acq_q <= 5'd16; found_a <= '0; base_a <= '0; best_a <= '0;
      trk_q <= TRK_MID; fine_en_q <= 1'b1;
      best_none <= 1'b1; best_facc <= '0; f_lo <= '0; f_hi <= '0; f_ac <= '0; g2 <= 1'b0; ac_up <= 1'b1;
      dv_start <= 1'b0;
      tc <= '0; slips <= '0; jsum <= '0; dd_prev <= '0; d_prev <= '0; q_prev <= '0; t2 <= 1'b0;
      tref_cal <= 28'd369099; cd_used <= 1'b0; sd_acc <= '0;
      cal_fail <= 1'b0; cal_done <= 1'b0; fail_cause <= '0;
      k_cal <= 20'd45714; ratio_cal <= 16'd4389; k_w <= '0;
      filling <= 1'b0; fill_wait <= 1'b0; ld_pend <= 1'b0; fw <= 5'd8; n_cur <= 5'd16; chg <= 1'b0;
      i_go <= 32'sd16 <<< 16;
      z_have <= 1'b0; r_have <= 1'b0;
    end else begin
      dv_start <= 1'b0;
      d_prev <= d;
      q_prev <= q;
      if (cyc != 8'hff) cyc <= cyc + 8'd1;
      // a measurement's count waits for its word's N delta/T_ref (a window's ends read eps)
      if (mc != 8'hff && (inv_ok || !meas_state)) mc <= mc + 8'd1;
      if (!start && state != S_IDLE) begin
        state <= S_IDLE; gear_q <= 1'b1; gcnt <= '0; cal_fail <= 1'b0; cal_done <= 1'b0;
        fail_cause <= '0; chg <= 1'b0; filling <= 1'b0; ld_pend <= 1'b0; fill_wait <= 1'b0;
      end else case (state)
        S_IDLE: begin
          gear_q <= 1'b1; gcnt <= '0; mc <= '0;
          n_cur <= cfg_fcw; i_go <= 32'(cfg_trk) <<< 16; chg <= 1'b0; filling <= 1'b0; ld_pend <= 1'b0;
          fill_wait <= 1'b0;
          if (start && cfg_preset && fill_ok) begin
            // the table's search first, from the bias state
            state <= S_BIAS; filling <= 1'b1; fw <= 5'd8; n_cur <= 5'd8;
            band_q <= 6'd32; acq_q <= 5'd16; trk_q <= TRK_MID; fine_en_q <= 1'b0;
          end else if (start && cfg_preset) begin
            band_q <= cfg_band; acq_q <= cfg_acq; trk_q <= cfg_trk; fine_en_q <= 1'b1;
            if (go) state <= S_TRACK;
          end else if (start) begin
            state <= S_BIAS; band_q <= 6'd32; acq_q <= 5'd16; trk_q <= TRK_MID; fine_en_q <= 1'b0;
            tref_cal <= cfg_tref_inv; cd_used <= 1'b0;
            cal_fail <= 1'b0; cal_done <= 1'b0; fail_cause <= '0;
          end
        end
        S_BIAS: if (mc >= cfg_bias_cyc) begin
          state <= S_BSAR; mc <= '0; bit_i <= 3'd5; found_b <= '0; band_q <= 6'd32;
        end
        S_BSAR: if (m_end) begin
          // slower than N f_REF (facc > 0): keep the bit
          if (facc > 0) found_b <= band_q;
          mc <= '0;
          if (bit_i == 3'd0) begin
            state <= S_BNB; nb <= '0; best_none <= 1'b1;
            base_b <= (facc > 0) ? band_q : found_b;
            band_q <= ((facc > 0) ? band_q : found_b) - (((facc > 0) ? band_q : found_b) != 6'd0 ? 6'd1 : 6'd0);
          end else begin
            bit_i  <= bit_i - 3'd1;
            band_q <= ((facc > 0) ? band_q : found_b) | (6'd1 << (bit_i - 3'd1));
          end
        end
        S_BNB: if (m_end || nb_skip) begin
          mc <= '0;
          if (m_end && facc_abs < best_abs) begin best_none <= 1'b0; best_b <= band_q; best_facc <= facc; end
          if (nb == 2'd2) begin
            // the nearest band, then the reach test at the bank's ends
            if (m_end && facc_abs < best_abs) begin
              band_q <= band_q;
              if ((band_q == 6'd63 && facc > 24'(32'(cfg_reach) <<< 4)) ||
                  (band_q == 6'd0 && facc < -24'(32'(cfg_reach) <<< 4))) begin
                state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= filling ? F_FILL : F_REACH;
              end else begin
                state <= S_ASAR; bit_i <= 3'd4; found_a <= '0; acq_q <= 5'd16;
              end
            end else begin
              band_q <= best_b;
              if ((best_b == 6'd63 && best_facc > 24'(32'(cfg_reach) <<< 4)) ||
                  (best_b == 6'd0 && best_facc < -24'(32'(cfg_reach) <<< 4))) begin
                state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= filling ? F_FILL : F_REACH;
              end else begin
                state <= S_ASAR; bit_i <= 3'd4; found_a <= '0; acq_q <= 5'd16;
              end
            end
          end else begin
            nb <= nb + 2'd1;
            band_q <= base_b + 6'(nb);
          end
        end
        S_ASAR: if (m_end) begin
          if (facc > 0) found_a <= acq_q;
          mc <= '0;
          if (bit_i == 3'd0) begin
            state <= S_ANB; nb <= '0; best_none <= 1'b1;
            base_a <= (facc > 0) ? acq_q : found_a;
            acq_q  <= ((facc > 0) ? acq_q : found_a) - (((facc > 0) ? acq_q : found_a) != 5'd0 ? 5'd1 : 5'd0);
          end else begin
            bit_i <= bit_i - 3'd1;
            acq_q <= ((facc > 0) ? acq_q : found_a) | (5'd1 << (bit_i - 3'd1));
          end
        end
        S_ANB: if (fill_wait) begin
          // the word's entry written at this word's k; then the next word
          if (fill_done) begin
            fill_wait <= 1'b0; mc <= '0;
            if (fw == 5'd16) begin
              filling <= 1'b0; n_cur <= cfg_fcw; state <= S_GO; ld_pend <= 1'b1; fine_en_q <= 1'b1;
            end else begin
              fw <= fw + 5'd1; n_cur <= fw + 5'd1; state <= S_BSAR; bit_i <= 3'd5; found_b <= '0;
              band_q <= 6'd32; acq_q <= 5'd16;
            end
          end
        end else if (m_end || nb_skip) begin
          mc <= '0;
          if (m_end && facc_abs < best_abs) begin best_none <= 1'b0; best_a <= acq_q; best_facc <= facc; end
          if (nb == 2'd2 && filling) begin
            // the winner stands in best_a, best_facc from this edge; its gain windows in fine mode
            state <= S_GLO; trk_q <= TRK_LO; fine_en_q <= 1'b1;
            acq_q <= (m_end && facc_abs < best_abs) ? acq_q : best_a;
          end else if (nb == 2'd2) begin
            // first the TDC's period, with the seeds: the gain windows read eps
            state <= S_TCAL; t2 <= 1'b0; tc <= '0; slips <= '0; jsum <= '0; trk_q <= 6'd32;
            fine_en_q <= 1'b1;
            acq_q <= (m_end && facc_abs < best_abs) ? acq_q : best_a;
          end else begin
            nb <= nb + 2'd1;
            acq_q <= base_a + 5'(nb);
          end
        end
        S_GLO: if (m_end) begin
          f_lo <= fgain; mc <= '0; state <= S_GHI; trk_q <= TRK_HI;
        end
        S_GHI: if (m_end) begin
          // then tracking 8 again, the acquisition code one up (down at 31), for the step ratio;
          // a word of the table's search takes k only
          mc <= '0;
          if (filling) begin
            f_hi <= fgain; state <= S_KDIV; trk_q <= TRK_MID;
          end else if (!g2) begin
            f_hi <= fgain; g2 <= 1'b1; trk_q <= TRK_LO; ac_up <= acq_q != 5'd31;
            acq_q <= (acq_q != 5'd31) ? acq_q + 5'd1 : acq_q - 5'd1;
          end else begin
            f_ac <= fgain; state <= S_KDIV; trk_q <= TRK_MID;
            acq_q <= ac_up ? acq_q - 5'd1 : acq_q + 5'd1;
          end
        end
        S_KDIV: begin
          if (mc == 8'd0) begin
            if (gx <= 0) begin
              state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_GAIN_SIGN;
            end else begin
              // k (Q12.8) = 16 W / x with x in Q.12: 16 W 2^20 / x
              dv_start <= 1'b1;
            end
          end else if (dv_done) begin
            if (dv_q[39:8] < 32'(cfg_k_min) || dv_q[39:8] > 32'(cfg_k_max)) begin
              state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_GAIN_RANGE;
            end else if (filling) begin
              k_w <= dv_q[19:0]; state <= S_ANB; fill_wait <= 1'b1; fine_en_q <= 1'b0;
            end else begin
              k_cal <= dv_q[19:0]; state <= S_RDIV; mc <= '0; z_have <= 1'b0; r_have <= 1'b0;
            end
          end
        end
        S_RDIV: begin
          // the ratio by the divider beside the zero-error code by the serial unit
          if (z_done) z_have <= 1'b1;
          if (mc == 8'd0) begin
            if (da <= 0) begin ratio_cal <= cfg_acq_ratio; r_have <= 1'b1; end
            else dv_start <= 1'b1;
          end else if (dv_done) begin
            ratio_cal <= (dv_q[39:16] != 0) ? cfg_acq_ratio : dv_q[15:0]; r_have <= 1'b1;
          end else if (r_have && z_have) begin
            state <= S_CD; mc <= '0; trk_q <= cd_base; sd_acc <= '0; fine_en_q <= 1'b1;
          end
        end
        S_CD: begin
          {trk_q, sd_acc} <= {cd_base + 6'(sd_sum[8]), sd_sum[7:0]};
          if (cd_done) begin
            cd_used <= 1'b1;
            // again with K_cf and the offsets found
            state <= S_TCAL; t2 <= 1'b1; mc <= '0; tc <= '0; slips <= '0; jsum <= '0; trk_q <= 6'd32;
          end else if (cd_run && cd_fail) begin
            // levels held from the last pass: read only after this pass's start
            state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_TDC_DENSITY;
          end else if (cd_run && cd_fail_kcf) begin
            state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_TDC_KCF;
          end
        end
        S_TCAL: begin
          // the jump at a slip less the drift of the cycle before
          tc <= tc + 11'd1;
          if (slip_up) begin
            jsum <= jsum + 24'(dd - dd_prev); slips <= slips + 3'd1;
          end else if (slip_dn) begin
            jsum <= jsum + 24'(dd_prev - dd); slips <= slips + 3'd1;
          end else dd_prev <= dd;
          if (slips == 3'd4) begin
            state <= S_TDIV; mc <= '0;
          end else if (tc == 11'd2047) begin
            state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_TDC_SLIP;
          end
        end
        S_TDIV: begin
          if (mc == 8'd0) begin
            if (jsum <= 0) begin
              state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_TDC_RANGE;
            end else begin
              // delta/T_ref (Q0.28) = 4 / (N * jsum / 64)
              dv_start <= 1'b1;
            end
          end else if (dv_done) begin
            if (dv_q[39:28] != 0 || dv_q[27:0] < (cfg_tref_inv >> 1) || dv_q[27:0] > (cfg_tref_inv << 1)) begin
              state <= S_FAIL; cal_fail <= 1'b1; fail_cause <= F_TDC_RANGE;
            end else begin
              tref_cal <= dv_q[27:0]; mc <= '0;
              if (t2 && fill_ok) begin
                // then the table: a search at every word 8..16
                state <= S_BSAR; filling <= 1'b1; fw <= 5'd8; n_cur <= 5'd8; bit_i <= 3'd5;
                found_b <= '0; band_q <= 6'd32; acq_q <= 5'd16; trk_q <= TRK_MID; fine_en_q <= 1'b0;
              end else if (t2) begin state <= S_GO; trk_q <= TRK_MID; end
              else begin state <= S_GLO; trk_q <= TRK_LO; g2 <= 1'b0; end
            end
          end
        end
        S_GO: if (ld_pend && load_done) begin
          // the entry of n_cur: codes to the DCO now, the integrator at the re-zero
          ld_pend <= 1'b0; mc <= '0; band_q <= tbl_band; acq_q <= tbl_acq;
          i_go  <= (tbl_int < 32'sd0) ? 32'sd0 : (tbl_int > (32'sd32 <<< 16)) ? (32'sd32 <<< 16) : tbl_int;
          trk_q <= (tbl_int < 32'sd0) ? 6'd0 : (tbl_int >= (32'sd32 <<< 16)) ? 6'd32 : 6'((tbl_int + 32'sd32768) >>> 16);
        end else if (go) begin
          state <= S_TRACK;
          if (!cfg_preset) cal_done <= 1'b1;
        end
        S_TRACK: begin
          // gear count, re-entered on a loss of lock
          if (lost && !cfg_gear_off) begin
            gear_q <= 1'b1; gcnt <= '0;
          end else if (gear_q && f_run) begin
            gcnt <= gcnt + 8'd1;
            // after a word change the gear ends on a small phase error (no kick), by 255 cycles
            if (gcnt + 8'd1 >= cfg_gear_cyc && (!chg || ph_small || gcnt == 8'hfe)) gear_q <= 1'b0;
          end
          if ((near_hi || near_lo) && step_ok) begin
            if (adw != 5'd31) adw <= adw + 5'd1;
          end else adw <= '0;
          if (f_adj_en) begin
            adw <= '0;
            acq_q <= step_up ? acq_q + 5'd1 : acq_q - 5'd1;
          end
          if (answer) chg <= 1'b0;
          if (take) begin
            // a new word: its entry, the gear from now, the re-zero in S_GO
            chg <= 1'b1;
            if (w_req != n_cur) begin
              n_cur <= w_req; state <= S_GO; ld_pend <= 1'b1; mc <= '0;
              gear_q <= 1'b1; gcnt <= '0; adw <= '0;
            end
          end
        end
        S_FAIL: begin
          trk_q <= TRK_MID; fine_en_q <= 1'b1;
        end
        default: state <= S_IDLE;
      endcase
      // gear count on the re-zero edge itself
      if (go) begin
        gcnt <= 8'd1;
        if (cfg_gear_cyc <= 8'd1) gear_q <= 1'b0;
        adw <= '0;
      end
    end
  end

  assign en        = (state != S_IDLE) || (cfg_preset && cfg_start);
  assign fine_en   = ((state == S_IDLE) ? cfg_preset : fine_en_q) && !cfg_coarse;
  assign band      = (state == S_IDLE) ? cfg_band : band_q;
  assign acq       = (state == S_IDLE) ? cfg_acq : acq_q;
  assign trk_code  = (state == S_IDLE) ? cfg_trk : (state == S_TRACK) ? fine : trk_q;
  assign pd_run    = (state != S_IDLE) && (state != S_FAIL);
  assign pd_rezero = go;
  assign f_load    = go;
  assign f_run     = go || (state == S_TRACK && !cfg_hold);
  assign gear      = gear_q && !cfg_gear_off;
  assign f_adj_en  = state == S_TRACK && step_ok && (step_up || step_dn);
  assign f_adj     = step_up ? -ratio_q16 : ratio_q16;
  assign det_en    = state == S_TRACK;
  assign k_act     = cfg_preset ? cfg_k : k_cal;
  assign ratio_act = cfg_preset ? cfg_acq_ratio : ratio_cal;
  assign tref_act  = cfg_preset ? cfg_tref_inv : tref_cal;
  assign kcf_act   = (!cfg_preset && cd_used) ? kcf_cal : cfg_kcf;
  assign off_act   = (!cfg_preset && cd_used) ? off_cal : cfg_off;
endmodule
