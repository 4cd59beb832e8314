module word_table (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  // the gains' inputs
  input  logic [4:0]         n_cur,      // word in use
  input  logic [4:0]         fcw,        // the word k belongs to
  input  logic [19:0]        k,          // f_REF/K_DCO at fcw, Q12.8 (entries from the registers)
  input  logic [27:0]        tref,       // delta/T_ref, Q0.28
  input  logic [10:0]        kcf,        // K_cf, Q3.8
  input  logic [11:0]        alpha,      // Q0.12
  input  logic [11:0]        rho,
  input  logic               gear,
  input  logic [3:0]         gear_ps,
  input  logic [3:0]         gear_is,
  output logic [27:0]        inv_tdco,   // N delta/T_ref, Q0.28
  output logic [25:0]        kci,        // K_cf N delta/T_ref, Q0.26
  output logic [17:0]        kp,         // k(N) alpha, geared, Q10.8; k(N) the entry's own
  output logic [19:0]        ki,         // k(N) rho, geared, Q7.13
  output logic               gains_ok,   // the gains belong to the inputs as they stand
  output logic               inv_ok,     // N delta/T_ref and K_cf with it do (a pass's first two)
  // every entry from the registers (idle)
  input  logic               init,
  input  logic [8:0][5:0]    ini_band,
  input  logic [8:0][4:0]    ini_acq,
  input  logic [8:0][5:0]    ini_trk,
  // the start-up search's entry of n_cur: its own k, I = 16 + k facc / 16, g = 16 x / N
  input  logic               fill_req,
  input  logic signed [23:0] fill_facc,  // Q11.12 UI over 16 cycles
  input  logic [19:0]        fill_k,     // the word's gain windows: 2^30 / x, Q12.8
  input  logic signed [23:0] fill_x,     // their x: 16 tracking LSBs over 64 cycles, Q.12 UI
  input  logic [5:0]         fill_band,
  input  logic [4:0]         fill_acq,
  output logic               fill_done,
  // the code density's zero-error code: 8 + k facc / 64, Q.8
  input  logic               z_req,
  input  logic signed [23:0] z_facc,
  input  logic [19:0]        z_k,
  output logic               z_done,
  output logic signed [31:0] z_code,     // held until the next job
  // the entry of n_cur, its acquisition code stepped until the integrator lies in 8..24
  input  logic               load_req,
  output logic               load_done,     // rd_* valid with it
  output logic [5:0]         rd_band,
  output logic [4:0]         rd_acq,
  output logic signed [31:0] rd_int,     // Q.16
  // refresh: the loop tracking at n_cur after its lock
  input  logic               rf_ok,
  input  logic               rf_base,    // an entry was loaded: the next refresh only records
  input  logic [5:0]         cur_band,
  input  logic [4:0]         cur_acq,
  input  logic signed [31:0] cur_int,    // Q.16
  input  logic [15:0]        ratio,      // acquisition LSB in tracking LSBs, Q8.8
  output logic               busy        // a refresh in progress: a take waits
);
  localparam logic [5:0] RF_CYC = 6'd63;       // 64 cycles of rf_ok between refreshes
  localparam logic signed [31:0] LO = 32'sd8 <<< 16, HI = 32'sd24 <<< 16;
  // jobs and their steps
  localparam logic [4:0] J_IDLE = 5'd0, G_INV = 5'd1, G_KCF = 5'd2, G_SQ = 5'd3, G_RS = 5'd4,
    G_KP = 5'd5, G_KI = 5'd6, F_I = 5'd7, F_S = 5'd8, Z_P = 5'd9, L_P = 5'd10, L_STEP = 5'd11,
    R_A = 5'd12, R_N = 5'd13, R_S = 5'd14, R_G = 5'd15, R_PASS = 5'd16, F_G = 5'd17, L_K = 5'd18;

  // 2^20/N^2 and 2^20/N for N = 8..16
  function automatic logic [14:0] rsq(input logic [4:0] n);
    case (n)
      5'd8: return 15'd16384;  5'd9: return 15'd12946;  5'd10: return 15'd10486;
      5'd11: return 15'd8666;  5'd12: return 15'd7282;  5'd13: return 15'd6205;
      5'd14: return 15'd5350;  5'd15: return 15'd4660;  default: return 15'd4096;
    endcase
  endfunction
  function automatic logic [17:0] recip(input logic [3:0] i);
    case (i)
      4'd0: return 18'd131072; 4'd1: return 18'd116508; 4'd2: return 18'd104858; 4'd3: return 18'd95325;
      4'd4: return 18'd87381;  4'd5: return 18'd80660;  4'd6: return 18'd74898;  4'd7: return 18'd69905;
      default: return 18'd65536;
    endcase
  endfunction
  // saturation by the bits above the word: all equal, or the rail of the sign
  function automatic logic signed [27:0] sat28(input logic signed [55:0] v);
    if (&v[55:27] || !(|v[55:27])) return v[27:0];
    return v[55] ? 28'sh8000000 : 28'sh7ffffff;
  endfunction

  // the shared unit
  logic               m_start, m_busy, m_done;
  logic signed [31:0] m_a;
  logic signed [23:0] m_b;
  logic [2:0]         m_np;
  logic signed [55:0] m_p, m_pr;
  // each step's product is taken on the edge its last pair is added, and the next starts there
  mul_serial u_mul (.clk(clk), .rst_n(rst_n), .start(m_start), .a(m_a), .b(m_b), .np(m_np),
    .busy(m_busy), .last(m_done), .p_next(m_p), .p(m_pr));

  logic [4:0]  job;
  // gains: the inputs they were derived from (a pass starts again when one moves), the gains
  logic [4:0]  g_n, g_fcw;
  logic [19:0] g_k, g_ke, kw;          // k(N), Q12.8; g_ke the entry's
  logic [27:0] g_tref;
  logic [10:0] g_kcf;
  logic [11:0] g_alpha, g_rho;
  logic        g_valid, g_ok_r, match, same_word, inv_valid, fresh;
  logic [19:0] kp0;                    // k(N) alpha, Q12.8
  logic [24:0] ki0;                    // k(N) rho, Q12.13
  logic [3:0]  kc, ic;                 // the gear's shifts taken
  // table
  logic [8:0][5:0]  e_band;
  logic [8:0][4:0]  e_acq;
  // each entry's integrator as a frequency, s = I g / 2^18 with g = 2^26 / (N k) = 16 x / N, so
  // that a drift at one word moves every entry's s alike; I = s N k / 2^16. From the registers:
  // k = 0 (k(N) by the (FCW/N)^2 rule) and g = 1024 N, s = I N / 2^8, I = s 2^20/N / 2^12.
  logic [8:0][19:0] e_k;               // Q12.8
  logic [8:0][19:0] e_g;
  logic [8:0][27:0] e_s;
  logic [3:0]  w, j, ji;              // the word in use, the pass's entry, the idle copy's entry
  logic [5:0]  tmr;
  logic        base;
  logic signed [27:0] u;               // in hand: an integrator (Q12.16; 31 acquisition steps beyond
                                       // a rail before a load's steps), or the zero-error code (Q.8)
  logic signed [28:0] t;               // in hand: k fcw^2 (Q12.8), or a refresh's ratio dA N and drift (Q.8)
  logic signed [5:0]  da;              // acquisition steps the loop took since the entry
  logic [4:0]  acq_t;
  logic signed [31:0] r16, u32;        // ratio, Q.16; u
  logic signed [55:0] m_kw;            // k(N) before its rounding

  // one write port and one read port: the idle copy (an entry a cycle), a fill, a refresh, a pass
  logic        we_s, we_b, we_a, we_k;
  logic [3:0]  wi, ri;
  logic [27:0] ws;
  logic [19:0] wk, wg;
  logic [5:0]  wb;
  logic [4:0]  wa;
  logic signed [27:0] rs, s_fill, s_pass;
  logic [19:0] rg, rk;
  logic [4:0]  nj;
  assign ri = (job == R_PASS) ? j : w;
  assign s_fill = sat28(m_p >>> 18);
  assign s_pass = sat28(56'(rs) + 56'(t));
  assign rs = signed'(e_s[ri]);
  assign rg = e_g[w];
  assign rk = e_k[w];
  assign nj = 5'd8 + 5'(ji);
  always_comb begin
    we_s = 1'b0; we_b = 1'b0; we_a = 1'b0; we_k = 1'b0; wi = w; ws = '0; wb = fill_band; wa = fill_acq;
    wk = fill_k; wg = 20'(t);
    if (init) begin
      we_s = 1'b1; we_b = 1'b1; we_a = 1'b1; we_k = 1'b1; wi = ji; wb = ini_band[ji]; wa = ini_acq[ji];
      ws = 28'(10'(ini_trk[ji]) * 10'(nj)) <<< 8; wk = '0; wg = 20'(nj) <<< 10;
    end else case (job)
      F_S:    if (m_done) begin we_s = 1'b1; we_b = 1'b1; we_a = 1'b1; we_k = 1'b1; ws = s_fill; end
      R_G:    begin we_s = 1'b1; we_a = 1'b1; wa = acq_t; ws = 28'(u); end
      R_PASS: if (j != w) begin we_s = 1'b1; wi = j; ws = s_pass; end
      default: ;
    endcase
  end

  assign r16  = 32'(ratio) <<< 8;
  assign u32  = 32'(u);
  assign m_kw = m_p + 56'sd524288;
  assign match = g_n == n_cur && g_fcw == fcw && g_k == k && g_ke == rk && g_tref == tref && g_kcf == kcf &&
                 g_alpha == alpha && g_rho == rho;
  // the geared gains take a shift a cycle after a pass or a gear change
  assign gains_ok  = g_ok_r && match && kc == (gear ? gear_ps : 4'd0) && ic == (gear ? gear_is : 4'd0);
  assign fresh     = g_valid && !g_ok_r;      // the first cycle of a pass's gains
  assign inv_ok    = inv_valid && g_n == n_cur && g_tref == tref && g_kcf == kcf;
  assign same_word = g_n == g_fcw || g_n < 5'd8 || g_n > 5'd16;
  assign w         = 4'(n_cur - 5'd8);
  assign busy      = job >= R_A;
  assign rd_band   = e_band[w];
  assign rd_acq    = acq_t;
  assign rd_int    = 32'(u);
  assign z_code    = 32'(u);

  // operands of each step
  always_comb begin
    m_a = '0; m_b = '0; m_np = 3'd1;
    case (job)
      G_INV:  begin m_a = 32'(g_tref); m_b = 24'(g_n); m_np = 3'd2; end
      G_KCF:  begin m_a = 32'(inv_tdco); m_b = 24'(g_kcf); m_np = 3'd3; end
      G_SQ:   begin m_a = 32'(g_k); m_b = 24'(10'(g_fcw) * 10'(g_fcw)); m_np = 3'd3; end
      G_RS:   begin m_a = 32'(t); m_b = 24'(rsq(g_n)); m_np = 3'd4; end
      G_KP:   begin m_a = 32'(kw); m_b = 24'(g_alpha); m_np = 3'd4; end
      G_KI:   begin m_a = 32'(kw); m_b = 24'(g_rho); m_np = 3'd4; end
      F_G:    begin m_a = 32'(fill_x); m_b = 24'(recip(w)); m_np = 3'd5; end
      F_I:    begin m_a = 32'(fill_k); m_b = fill_facc; m_np = 3'd6; end
      F_S:    begin m_a = 32'(u); m_b = 24'(wg); m_np = 3'd6; end
      Z_P:    begin m_a = 32'(z_k); m_b = z_facc; m_np = 3'd6; end
      L_P:    if (rk != 0) begin m_a = 32'(rs); m_b = 24'(rk); m_np = 3'd6; end
              else begin m_a = 32'(rs); m_b = 24'(recip(w)); m_np = 3'd5; end
      L_K:    begin m_a = 32'(u); m_b = 24'(n_cur); m_np = 3'd2; end
      R_A:    begin m_a = 32'(ratio); m_b = 24'(da); m_np = 3'd2; end
      R_N:    begin m_a = 32'(t); m_b = 24'(rg); m_np = 3'd6; end
      R_S:    begin m_a = cur_int; m_b = 24'(rg); m_np = 3'd6; end
      default: ;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      job <= J_IDLE; m_start <= 1'b0;
      g_n <= '0; g_fcw <= '0; g_k <= '0; g_ke <= '0; g_tref <= '0; g_alpha <= '0; g_rho <= '0; g_kcf <= '0; kci <= '0;
      g_valid <= 1'b0; g_ok_r <= 1'b0; inv_valid <= 1'b0; kw <= '0; kp0 <= '0; ki0 <= '0;
      inv_tdco <= '0; kp <= '0; ki <= '0; kc <= '0; ic <= '0;
      tmr <= '0; base <= 1'b1; j <= '0; ji <= '0; u <= '0; t <= '0; da <= '0; acq_t <= '0;
      fill_done <= 1'b0; z_done <= 1'b0; load_done <= 1'b0;
    end else begin
      m_start <= 1'b0; fill_done <= 1'b0; z_done <= 1'b0; load_done <= 1'b0;
      g_ok_r <= g_valid && match;
      if (!match) g_valid <= 1'b0;
      if (g_n != n_cur || g_tref != tref || g_kcf != kcf) inv_valid <= 1'b0;
      // gear: a saturating doubling a cycle up to the shift; the held gains at once without it
      if (!gear || fresh) begin kp <= (|kp0[19:18]) ? 18'h3ffff : kp0[17:0]; kc <= '0; end
      else if (kc != gear_ps) begin kp <= kp[17] ? 18'h3ffff : {kp[16:0], 1'b0}; kc <= kc + 4'd1; end
      if (!gear || fresh) begin ki <= (|ki0[24:20]) ? 20'hfffff : ki0[19:0]; ic <= '0; end
      else if (ic != gear_is) begin ki <= ki[19] ? 20'hfffff : {ki[18:0], 1'b0}; ic <= ic + 4'd1; end
      if (init) begin
        ji <= (ji == 4'd8) ? 4'd0 : ji + 4'd1;
        base <= 1'b1;
      end
      // refresh timer
      if (!rf_ok || rf_base || init) tmr <= '0;
      else if (tmr != RF_CYC) tmr <= tmr + 6'd1;
      if (rf_base) base <= 1'b1;
      // inputs that move during the gains' pass: derived again from the top
      if (job >= G_INV && job <= G_KI && !match) begin
        job <= G_INV; m_start <= 1'b1;
        g_n <= n_cur; g_fcw <= fcw; g_k <= k; g_ke <= rk; g_tref <= tref; g_alpha <= alpha; g_rho <= rho; g_kcf <= kcf;
      end else case (job)
        J_IDLE: begin
          // one job at a time: a word's entry (the DCO takes it while the gains follow), the
          // gains, then the sequencer's other requests, then the refresh
          if (load_req && !load_done && !init) begin
            job <= L_P; m_start <= 1'b1;
          end else if (!match || !g_valid) begin
            job <= G_INV; m_start <= 1'b1;
            g_n <= n_cur; g_fcw <= fcw; g_k <= k; g_ke <= rk; g_tref <= tref; g_alpha <= alpha; g_rho <= rho; g_kcf <= kcf;
          end else if (fill_req && !fill_done && !init) begin
            job <= F_G; m_start <= 1'b1;
          end else if (z_req && !z_done) begin
            job <= Z_P; m_start <= 1'b1;
          end else if (rf_ok && !rf_base && !init && tmr == RF_CYC) begin
            job <= R_A; m_start <= 1'b1; tmr <= '0; acq_t <= cur_acq;
            da <= 6'(cur_acq) - 6'(e_acq[w]);
          end
        end
        G_INV: if (m_done) begin
          inv_tdco <= (|m_p[55:28]) ? 28'hfffffff : m_p[27:0];
          job <= G_KCF; m_start <= 1'b1;
        end
        G_KCF: if (m_done) begin
          // Q0.28 x Q3.8 = Q3.36
          kci <= (|m_p[55:36]) ? 26'h3ffffff : m_p[35:10];
          inv_valid <= 1'b1;
          if (g_ke != 0) begin kw <= g_ke; job <= G_KP; end
          else if (same_word) begin kw <= g_k; job <= G_KP; end
          else job <= G_SQ;
          m_start <= 1'b1;
        end
        G_SQ: if (m_done) begin t <= 29'(m_p); job <= G_RS; m_start <= 1'b1; end
        G_RS: if (m_done) begin
          kw <= (|m_kw[55:40]) ? 20'hfffff : m_kw[39:20];
          job <= G_KP; m_start <= 1'b1;
        end
        G_KP: if (m_done) begin kp0 <= m_p[31:12]; job <= G_KI; m_start <= 1'b1; end
        G_KI: if (m_done) begin ki0 <= m_p[31:7]; job <= J_IDLE; g_valid <= 1'b1; end
        F_G: if (m_done) begin
          t <= 29'(m_p >>> 16); job <= F_I; m_start <= 1'b1;
        end
        F_I: if (m_done) begin
          u <= sat28((m_p >>> 8) + 56'sd1048576); job <= F_S; m_start <= 1'b1;
        end
        F_S: if (m_done) begin
          fill_done <= 1'b1; job <= J_IDLE;
        end
        Z_P: if (m_done) begin
          u <= sat28((m_p >>> 18) + 56'sd2048); z_done <= 1'b1; job <= J_IDLE;
        end
        L_P: if (m_done) begin
          acq_t <= e_acq[w];
          if (rk != 0) begin u <= sat28(m_p >>> 16); job <= L_K; m_start <= 1'b1; end
          else begin u <= sat28(m_p >>> 12); job <= L_STEP; end
        end
        L_K: if (m_done) begin
          u <= sat28(m_p); job <= L_STEP;
        end
        L_STEP: begin
          // one acquisition step a cycle, with the loop's hysteresis, until inside or at a rail
          if (u32 >= HI && acq_t != 5'd31 && u32 - r16 >= LO) begin
            u <= 28'(u32 - r16); acq_t <= acq_t + 5'd1;
          end else if (u32 <= LO && acq_t != 5'd0 && u32 + r16 <= HI) begin
            u <= 28'(u32 + r16); acq_t <= acq_t - 5'd1;
          end else begin
            load_done <= 1'b1; job <= J_IDLE;
          end
        end
        // the drift since the last refresh: the integrator's change and the ratio for each
        // acquisition step the loop took, times the word; the entry takes the loop's codes
        R_A: if (m_done) begin t <= 29'(m_p); job <= R_N; m_start <= 1'b1; end
        R_N: if (m_done) begin t <= 29'(sat28(m_p >>> 10)); job <= R_S; m_start <= 1'b1; end
        R_S: if (m_done) begin u <= sat28(m_p >>> 18); job <= R_G; end
        R_G: begin
          t <= 29'(u) + t - 29'(rs);
          base <= 1'b0;
          if (base) job <= J_IDLE;
          else begin job <= R_PASS; j <= '0; end
        end
        R_PASS: begin
          if (j == 4'd8) job <= J_IDLE;
          j <= j + 4'd1;
        end
        default: job <= J_IDLE;
      endcase
      // idle: every table job dropped (the gains go on)
      if (init && job >= F_I && job != Z_P) job <= J_IDLE;
    end
  end
  // the table: band, acquisition code, k, g and s of each word, through the one write port
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e_band <= {9{6'd32}}; e_acq <= {9{5'd16}}; e_s <= '0; e_k <= '0; e_g <= '0;
    end else begin
      if (we_s) e_s[wi] <= ws;
      if (we_k) begin e_k[wi] <= wk; e_g[wi] <= wg; end
      if (we_b) e_band[wi] <= wb;
      if (we_a) e_acq[wi] <= wa;
    end
  end
endmodule
