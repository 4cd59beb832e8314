// adpll_cosim: adpll_ctrl for ngspice's d_cosim (Icarus)
// parameters are physical; written to the registers at each reset release
`timescale 1ps/1fs
module adpll_cosim #(
  parameter int  MODE        = 1,         // 0: cold start (calibrations); 1: preset codes and constants
  parameter int  FCW         = 16,        // frequency command word N
  parameter int  BAND        = 32,        // preset band code (logic sense)
  parameter int  ACQ         = 16,        // preset acquisition code
  parameter int  TRK         = 16,        // preset tracking code, 0..32
  parameter real K_CF        = 4.36,      // t_s / delta
  parameter real OFF_C0P0    = 1.0,       // off(c, parity) in fine steps
  parameter real OFF_C0P1    = 1.0,
  parameter real OFF_C1P0    = 1.0,
  parameter real OFF_C1P1    = 1.0,
  parameter real OFF_C2P0    = 1.0,
  parameter real OFF_C2P1    = 1.0,
  parameter real OFF_C3P0    = 1.0,
  parameter real OFF_C3P1    = 1.0,
  parameter real OFF_C4P0    = 1.0,
  parameter real OFF_C4P1    = 1.0,
  parameter real OFF_R0      = 0.0,       // first-rotation offset, fine steps
  parameter real T_REF_DELTA = 727.2727,  // T_ref / delta
  parameter real K_DCO_HZ    = 1.4e6,     // DCO gain, Hz per tracking LSB (preset mode)
  parameter real F_REF_HZ    = 250.0e6,
  parameter real ALPHA       = 0.08984375,  // 2^-4 + 2^-6 + 2^-7 + 2^-8
  parameter real RHO         = 0.002197265625, // 2^-9 + 2^-12
  parameter int  GEAR_MAX    = 24,        // acquisition gear: REF cycles from the re-zero
  parameter real GEAR_THR_UI = 0.0,       // accepted for older preset files; unused (gear by count)
  parameter int  GEAR_OFF    = 0,         // 1: gear held off by the register override
  parameter real LOCK_THR_UI = 0.0625,
  parameter real LOL_THR_UI  = 0.25,
  parameter int  START_CYC   = 2,         // REF cycles from reset to the re-zero (preset mode)
  parameter int  FINE_EN     = 1,         // 0: TDC held in coarse mode (override)
  parameter int  BIAS_CYC    = 8,         // cold start: REF cycles of bias settling
  parameter int  SETTLE_CYC  = 2,         // cold start: REF cycles after each code change
  parameter real ACQ_RATIO   = 17.14,     // acquisition LSB in tracking LSBs (preset; cold-start fallback)
  parameter real K_MIN       = 16.0,      // cold start: accepted range of k = fref/K_DCO
  parameter real K_MAX       = 4000.0,
  parameter real REACH_UI    = 0.5,       // cold start: frequency error (UI a REF cycle) beyond reach at a bank end
  parameter LOG              = "",        // when set: a line a REF cycle: n t/ps phi_E fine gear lock q D
  parameter CAL_LOG          = "",        // when set: the cold start's results, and each first-rotation code
  // per-word table: searched at start-up (FILL 1), else these entries (the start word's: BAND ACQ TRK)
  parameter int  FILL        = 0,
  parameter int  TBL_BAND_8 = 32, TBL_BAND_9 = 32, TBL_BAND_10 = 32, TBL_BAND_11 = 32, TBL_BAND_12 = 32,
  parameter int  TBL_BAND_13 = 32, TBL_BAND_14 = 32, TBL_BAND_15 = 32, TBL_BAND_16 = 32,
  parameter int  TBL_ACQ_8 = 16, TBL_ACQ_9 = 16, TBL_ACQ_10 = 16, TBL_ACQ_11 = 16, TBL_ACQ_12 = 16,
  parameter int  TBL_ACQ_13 = 16, TBL_ACQ_14 = 16, TBL_ACQ_15 = 16, TBL_ACQ_16 = 16,
  parameter int  TBL_TRK_8 = 16, TBL_TRK_9 = 16, TBL_TRK_10 = 16, TBL_TRK_11 = 16, TBL_TRK_12 = 16,
  parameter int  TBL_TRK_13 = 16, TBL_TRK_14 = 16, TBL_TRK_15 = 16, TBL_TRK_16 = 16,
  // power manager's requests: REQ_N of them, request i at log cycle REQ_CYC_i (REQ_REL 1: that
  // many cycles after the previous request's word settled) and once the previous one is answered
  parameter int  REQ_N       = 0,
  parameter int  REQ_REL     = 0,
  parameter int  REQ_CYC_0 = 0, REQ_CYC_1 = 0, REQ_CYC_2 = 0, REQ_CYC_3 = 0,
  parameter int  REQ_CYC_4 = 0, REQ_CYC_5 = 0, REQ_CYC_6 = 0, REQ_CYC_7 = 0,
  parameter int  REQ_WORD_0 = 16, REQ_WORD_1 = 16, REQ_WORD_2 = 16, REQ_WORD_3 = 16,
  parameter int  REQ_WORD_4 = 16, REQ_WORD_5 = 16, REQ_WORD_6 = 16, REQ_WORD_7 = 16
) (
  input  wire [23:0] din,
  // ivlng keeps a port in one 32-bit word: the 47-bit output is two ports
  output wire [14:0] dout_hi,
  output wire [31:0] dout_lo
);
  // REF edges the firmware gives the idle logic for its gains (the serial unit's longest pass)
  localparam int FW_EDGES = 64;
  function automatic longint rnd(real x);   // round to nearest
    return (x >= 0.0) ? longint'($rtoi(x + 0.5)) : -longint'($rtoi(-x + 0.5));
  endfunction

  localparam longint KCF_Q   = rnd(K_CF * 256.0);
  localparam longint TREF_Q  = rnd(268435456.0 / T_REF_DELTA);
  localparam longint K_Q     = rnd(F_REF_HZ / K_DCO_HZ * 256.0);
  localparam longint ALPHA_Q = rnd(ALPHA * 4096.0);
  localparam longint RHO_Q   = rnd(RHO * 4096.0);
  localparam longint LOCK_Q  = rnd(LOCK_THR_UI * 4096.0);
  localparam longint LOL_Q   = rnd(LOL_THR_UI * 4096.0);
  localparam longint RATIO_Q = rnd(ACQ_RATIO * 256.0);
  localparam longint REACH_Q = rnd(REACH_UI * 4096.0);
  localparam longint KMIN_Q  = rnd(K_MIN);
  localparam longint KMAX_Q  = rnd(K_MAX);
  function automatic bit off_fits(real x);
    return rnd(x * 64.0) >= -512 && rnd(x * 64.0) <= 511;
  endfunction
  localparam bit OFF_FIT = off_fits(OFF_C0P0) && off_fits(OFF_C0P1) && off_fits(OFF_C1P0) &&
    off_fits(OFF_C1P1) && off_fits(OFF_C2P0) && off_fits(OFF_C2P1) && off_fits(OFF_C3P0) &&
    off_fits(OFF_C3P1) && off_fits(OFF_C4P0) && off_fits(OFF_C4P1) && off_fits(OFF_R0);
  // word 2c + parity, then the first-rotation offset (index 10)
  localparam logic [109:0] OFF_Q = {10'(rnd(OFF_R0 * 64.0)), 10'(rnd(OFF_C4P1 * 64.0)),
    10'(rnd(OFF_C4P0 * 64.0)), 10'(rnd(OFF_C3P1 * 64.0)), 10'(rnd(OFF_C3P0 * 64.0)),
    10'(rnd(OFF_C2P1 * 64.0)), 10'(rnd(OFF_C2P0 * 64.0)), 10'(rnd(OFF_C1P1 * 64.0)),
    10'(rnd(OFF_C1P0 * 64.0)), 10'(rnd(OFF_C0P1 * 64.0)), 10'(rnd(OFF_C0P0 * 64.0))};

  // range checks: a value that does not fit its register stops the build
  if (MODE != 0 && MODE != 1) begin : g_mode  $error("MODE must be 0 (cold) or 1 (preset)"); end
  if (FCW < 1 || FCW > 31) begin : g_fcw      $error("FCW does not fit 5 bits (1..31)"); end
  if (BAND < 0 || BAND > 63) begin : g_band   $error("BAND does not fit 6 bits"); end
  if (ACQ < 0 || ACQ > 31) begin : g_acq      $error("ACQ does not fit 5 bits"); end
  if (TRK < 0 || TRK > 32) begin : g_trk      $error("TRK is not a tracking code 0..32"); end
  if (KCF_Q < 1 || KCF_Q > 2047) begin : g_kcf $error("K_CF does not fit Q3.8 (0 < K_CF < 8)"); end
  if (TREF_Q < 1 || TREF_Q * FCW > 268435455) begin : g_tref
    $error("T_REF_DELTA: delta/T_DCO = FCW/T_REF_DELTA does not fit Q0.28");
  end
  if (K_Q < 1 || K_Q > 1048575) begin : g_k  $error("k = F_REF_HZ/K_DCO_HZ does not fit Q12.8 (k < 4096)"); end
  if (ALPHA_Q < 1 || ALPHA_Q > 4095) begin : g_alpha $error("ALPHA does not fit Q0.12"); end
  if (RHO_Q < 1 || RHO_Q > 4095) begin : g_rho $error("RHO does not fit Q0.12"); end
  if (LOCK_Q < 1 || LOCK_Q > 65535 || LOL_Q < 1 || LOL_Q > 65535) begin : g_thr
    $error("LOCK_THR_UI or LOL_THR_UI does not fit Q4.12");
  end
  if (GEAR_MAX < 1 || GEAR_MAX > 255 || START_CYC < 0 || START_CYC > 255 ||
      BIAS_CYC < 0 || BIAS_CYC > 255 || SETTLE_CYC < 1 || SETTLE_CYC > 100) begin : g_cyc
    $error("GEAR_MAX, START_CYC, BIAS_CYC or SETTLE_CYC out of range");
  end
  if (RATIO_Q < 1 || RATIO_Q > 65535) begin : g_ratio $error("ACQ_RATIO does not fit Q8.8"); end
  if (REACH_Q < 1 || REACH_Q > 65535) begin : g_reach $error("REACH_UI does not fit Q4.12"); end
  if (KMIN_Q < 1 || KMAX_Q > 65535 || KMIN_Q > KMAX_Q) begin : g_klim $error("K_MIN, K_MAX out of range"); end
  if (!OFF_FIT) begin : g_off $error("an offset OFF_* does not fit Q4.6 (-8 .. 8 fine steps)"); end
  function automatic int tb_b(input int i);
    case (i)
      0: return TBL_BAND_8;  1: return TBL_BAND_9;  2: return TBL_BAND_10; 3: return TBL_BAND_11;
      4: return TBL_BAND_12; 5: return TBL_BAND_13; 6: return TBL_BAND_14; 7: return TBL_BAND_15;
      default: return TBL_BAND_16;
    endcase
  endfunction
  function automatic int tb_a(input int i);
    case (i)
      0: return TBL_ACQ_8;  1: return TBL_ACQ_9;  2: return TBL_ACQ_10; 3: return TBL_ACQ_11;
      4: return TBL_ACQ_12; 5: return TBL_ACQ_13; 6: return TBL_ACQ_14; 7: return TBL_ACQ_15;
      default: return TBL_ACQ_16;
    endcase
  endfunction
  function automatic int tb_t(input int i);
    case (i)
      0: return TBL_TRK_8;  1: return TBL_TRK_9;  2: return TBL_TRK_10; 3: return TBL_TRK_11;
      4: return TBL_TRK_12; 5: return TBL_TRK_13; 6: return TBL_TRK_14; 7: return TBL_TRK_15;
      default: return TBL_TRK_16;
    endcase
  endfunction
  function automatic int rq_c(input int i);
    case (i)
      0: return REQ_CYC_0; 1: return REQ_CYC_1; 2: return REQ_CYC_2; 3: return REQ_CYC_3;
      4: return REQ_CYC_4; 5: return REQ_CYC_5; 6: return REQ_CYC_6; default: return REQ_CYC_7;
    endcase
  endfunction
  function automatic int rq_w(input int i);
    case (i)
      0: return REQ_WORD_0; 1: return REQ_WORD_1; 2: return REQ_WORD_2; 3: return REQ_WORD_3;
      4: return REQ_WORD_4; 5: return REQ_WORD_5; 6: return REQ_WORD_6; default: return REQ_WORD_7;
    endcase
  endfunction
  function automatic bit tbl_fits();
    for (int i = 0; i < 9; i++)
      if (tb_b(i) < 0 || tb_b(i) > 63 || tb_a(i) < 0 || tb_a(i) > 31 || tb_t(i) < 0 || tb_t(i) > 32) return 0;
    return 1;
  endfunction
  function automatic bit req_fits();
    for (int i = 0; i < 8; i++) if (rq_c(i) < 0 || rq_w(i) < 0 || rq_w(i) > 31) return 0;
    return 1;
  endfunction
  if (FILL != 0 && FILL != 1) begin : g_fill $error("FILL must be 0 or 1"); end
  if (!tbl_fits()) begin : g_tbl $error("a TBL_* entry does not fit its register (band 0..63, acq 0..31, trk 0..32)"); end
  if (REQ_N < 0 || REQ_N > 8 || (REQ_REL != 0 && REQ_REL != 1) || !req_fits()) begin : g_req
    $error("REQ_N (0..8), REQ_REL (0, 1), REQ_CYC_i (>= 0) or REQ_WORD_i (0..31) does not fit");
  end

  wire        clk_ref = din[23];
  // the firmware's REF edges while it waits for the gains (simulation only, below)
  logic       fw_clk = 1'b0;
  wire        clk_logic = fw_clk ? 1'b1 : clk_ref;
  // Reset: the input, or the start of the simulation (a port that ngspice has not yet
  // driven reads x or z; === makes that a reset). The power-on pulse falls 1 fs after t = 0, so
  // that every flop sees a falling reset edge whatever the input does at t = 0.
  logic       por_hi, por_n;
  initial begin por_hi = 1'b1; por_n = 1'b0; #0.001 por_hi = 1'b0; #1 por_n = 1'b1; end
  wire        rst_n   = por_hi || ((din[22] === 1'b1) && por_n);
  wire [3:0]  m       = din[21:18];
  wire [5:1]  qm      = din[17:13];
  wire [7:0]  qr      = din[12:5];
  wire [4:0]  qcnt    = din[4:0];

  logic [5:0]  band;
  logic [4:0]  acq;
  logic [31:0] trk;
  logic en, fine_en, lock, lol, settled, cal_fail, pm_ack;
  logic [4:0] pm_word = 5'(FCW), word;
  logic       pm_req = 1'b0;
  logic [1:0] wstat;
  logic signed [16:0] phi_e;
  logic [5:0] fine;
  logic        bus_clk = 1'b0, bus_we = 1'b0;
  logic [5:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  wire  [31:0] bus_rdata;

  adpll_ctrl u_ctrl (
    .clk_ref(clk_logic), .rst_n(rst_n), .bus_clk(bus_clk), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .m(m), .qm(qm), .qr(qr), .q(qcnt),
    .band(band), .acq(acq), .trk(trk), .en(en), .fine_en(fine_en), .lock(lock), .lol(lol),
    .settled(settled), .cal_fail(cal_fail), .pm_word(pm_word), .pm_req(pm_req), .pm_ack(pm_ack),
    .wstat(wstat), .word(word), .phi_e(phi_e), .fine(fine));

  assign {dout_hi, dout_lo} = {en, fine_en, band, acq, trk, lock, lol};

  // firmware: the register writes at each reset release (simulation only)
`ifndef SYNTHESIS
  task automatic wr(input logic [5:0] a, input logic [31:0] v);
    bus_addr = a; bus_wdata = v; bus_we = 1'b1;
    #0.05 bus_clk = 1'b1;
    #0.05 bus_clk = 1'b0; bus_we = 1'b0;
  endtask
  always @(posedge rst_n) if (!por_hi) begin
    wr(6'h01, 32'(FCW));
    wr(6'h02, {10'b0, 6'(TRK), 3'b0, 5'(ACQ), 2'b0, 6'(BAND)});
    wr(6'h03, {4'b0, 12'(RHO_Q), 4'b0, 12'(ALPHA_Q)});
    wr(6'h04, {16'b0, 4'd3, 4'd1, 8'(GEAR_MAX)});
    wr(6'h05, {16'(LOL_Q), 16'(LOCK_Q)});
    wr(6'h06, 32'(KCF_Q));
    wr(6'h07, 32'(TREF_Q));
    wr(6'h08, 32'(K_Q));
    for (int i = 0; i < 5; i++) wr(6'h09 + 6'(i), {6'b0, OFF_Q[20 * i + 10 +: 10], 6'b0, OFF_Q[20 * i +: 10]});
    wr(6'h0e, {22'b0, OFF_Q[109:100]});
    wr(6'h0f, {8'b0, 8'(SETTLE_CYC), 8'(START_CYC), 8'(BIAS_CYC)});
    wr(6'h10, {16'(KMAX_Q), 16'(KMIN_Q)});
    wr(6'h11, 32'(REACH_Q));
    wr(6'h12, 32'(RATIO_Q));
    for (int i = 0; i < 9; i++) wr(6'h13 + 6'(i), {10'b0, 6'(tb_t(i)), 3'b0, 5'(tb_a(i)), 2'b0, 6'(tb_b(i))});
    // The idle logic derives its gains from the registers by its serial unit, as it does on the
    // running REF while firmware waits; the decks hold REF still here, so these edges stand in
    // for that wait (REF low; no other block sees them)
    wr(6'h00, {25'b0, (FILL == 1), 1'b0, (FINE_EN == 0), 1'b0, (GEAR_OFF != 0), (MODE == 1), 1'b0});
    repeat (FW_EDGES) begin #0.01 fw_clk = 1'b1; #0.01 fw_clk = 1'b0; end
    // the re-zero on REF's fall START_CYC + 1 counted from reset, as the registers' count gives
    // it: start is seen two falls after its write
    for (int i = 2; i < START_CYC; i++) @(negedge clk_ref);
    // then start
    wr(6'h00, {25'b0, (FILL == 1), 1'b0, (FINE_EN == 0), 1'b0, (GEAR_OFF != 0), (MODE == 1), 1'b1});
  end
`endif

  // REF cycles from reset release, as the log counts them
`ifndef SYNTHESIS
  integer ncyc = 0;
  // a REF input that starts unknown falls at t = 0: count only after its first rise
  logic ref_rose = 1'b0;
  always @(posedge clk_ref) ref_rose <= 1'b1;
  always @(negedge clk_ref) if (rst_n && ref_rose) #2 ncyc = ncyc + 1;

  // the power manager (simulation only): request i once its cycle has come and the previous
  // request is answered; word and toggle 1 ns after the REF fall, held until the next request
  integer req_i = 0, base = -1;
  always @(negedge clk_ref) if (rst_n && ref_rose && req_i < REQ_N) begin
    #1;
    if (base < 0 && settled && pm_ack == pm_req) base = ncyc;
    if (pm_ack == pm_req && (REQ_REL == 0 ? ncyc >= rq_c(req_i) : (base >= 0 && ncyc >= base + rq_c(req_i)))) begin
      req_i = req_i + 1;
      base  = -1;
      #999;
      pm_word = 5'(rq_w(req_i - 1));
      pm_req  = ~pm_req;
    end
  end
`endif

  // Observation log for the model and transistor loops (simulation only, not part of the logic).
`ifndef SYNTHESIS
  integer fd = 0;
  real    phi_now;
  integer d_now, q_now;
  initial if (LOG != "") fd = $fopen(LOG, "w");
  always @(negedge clk_ref) if (fd != 0 && rst_n && ref_rose) begin
    // the values this edge acts on: the codes captured at the previous fall
    phi_now = $itor(u_ctrl.phi_c) / 4096.0;
    d_now   = u_ctrl.d;
    q_now   = u_ctrl.q_r;
    #1;                                // the codes it sets, and the word change's state
    $fdisplay(fd, "%0d %0.3f %0.6f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", ncyc, $realtime, phi_now,
              fine, u_ctrl.gear, lock, q_now, d_now, word, pm_req, pm_ack, settled, wstat);
    $fflush(fd);
  end

  // calibration log: a line "cal cycle n fail b cause c k x ratio x t_ref_delta x k_cf x off_r0 x
  // off_c0p0 x .. off_c4p1 x" when the cold start ends (cal_done or cal_fail rises), and a line
  // "first_rotation cycle n" for each code with P = 0 in a fine-mode state (TDC period, code
  // density, re-zero, tracking), where the decode would use off_r0
  integer fc = 0, ncal = 0;
  logic   ended = 1'b0;
  initial if (CAL_LOG != "") fc = $fopen(CAL_LOG, "w");
  always @(negedge clk_ref) if (fc != 0 && rst_n) begin
    #2;
    if ((u_ctrl.u_seq.cal_done || u_ctrl.u_seq.cal_fail) && !ended) begin
      $fwrite(fc, "cal cycle %0d fail %0d cause %0d k %0.4f ratio %0.4f t_ref_delta %0.3f k_cf %0.5f off_r0 %0.5f",
              ncal, u_ctrl.u_seq.cal_fail, u_ctrl.u_seq.fail_cause, $itor(u_ctrl.u_seq.k_act) / 256.0,
              $itor(u_ctrl.u_seq.ratio_act) / 256.0, 268435456.0 / $itor(u_ctrl.u_seq.tref_act),
              $itor(u_ctrl.u_seq.kcf_act) / 256.0, $itor(signed'(u_ctrl.u_regs.cfg_off_r0)) / 64.0);
      for (int i = 0; i < 10; i++)
        $fwrite(fc, " off_c%0dp%0d %0.5f", i / 2, i % 2, $itor(signed'(u_ctrl.u_seq.off_act[i])) / 64.0);
      $fwrite(fc, "\n");
      $fflush(fc);
    end
    ended = u_ctrl.u_seq.cal_done || u_ctrl.u_seq.cal_fail;
    if ((u_ctrl.u_seq.state == 4'd10 || u_ctrl.u_seq.state == 4'd11 || u_ctrl.u_seq.state == 4'd13 ||
         u_ctrl.u_seq.state == 4'd15) && u_ctrl.u_seq.cc < 7'd5) begin
      $fdisplay(fc, "first_rotation cycle %0d", ncal);
      $fflush(fc);
    end
    ncal = ncal + 1;
  end
`endif
endmodule
