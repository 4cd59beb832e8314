// adpll_ctrl -- the loop logic that acts during a run, clocked by REF (250 MHz).
//
// Every REF falling edge it reads the held TDC code (m, qm, qr) and DCO count q, decodes the
// TDC, forms the phase error, runs the PI filter and registers the bank codes: one REF cycle
// of latency. Presets come in as parameters (fixed point, formats below); in silicon they are
// the register block's reset values and calibration results.
//
// Sequence after reset: codes at their presets, en and fine_en at their preset levels;
// REF cycles 0 .. START_CYC-1 wait (held codes settle); at cycle START_CYC the phase is
// re-zeroed by whole cycles and the filter starts in the acquisition gear (alpha x4, rho x16),
// which ends after GEAR_MAX cycles, or earlier once |phi_E| < GEAR_THR for two cycles in a row
// (GEAR_THR = 0, the preset: by count only; docs/logic.md says why).
// lock: |phi_E| < LOCK_THR for 32 cycles in a row; lol: |phi_E| > LOL_THR for 8 cycles in a
// row (held until reset). settled follows lock; cal_fail is 0 (no calibration in this logic yet).
//
// Fixed-point formats
//   P_KCF      K_cf = t_s/delta              unsigned Q3.8
//   P_OFF      off(c, parity), 10 words      signed Q4.6 fine steps, word 2c + parity
//   P_OFF_R0   first-rotation offset         signed Q4.6
//   P_TREF_INV delta / T_ref                 unsigned Q0.28
//   P_K        k = fref / K_DCO              unsigned Q8.8 tracking LSB per UI
//   P_ALPHA, P_RHO                           unsigned Q0.12 (400 = 2^-4+2^-5+2^-8, 10 = 2^-9+2^-11)
//   thresholds                               unsigned Q5.12 UI
//   internal: D Q10.6; eps, phi_E Q5.12 (wrap +-16 UI); kp, ki Q10.16; I Q8.16
module adpll_ctrl #(
  parameter logic [5:0]       P_BAND     = 6'd32,
  parameter logic [4:0]       P_ACQ      = 5'd16,
  parameter logic [5:0]       P_TRK      = 6'd16,
  parameter logic [10:0]      P_KCF      = 11'd1116,
  parameter logic [99:0]      P_OFF      = {10{10'd64}},
  parameter logic [9:0]       P_OFF_R0   = 10'd0,
  parameter logic [27:0]      P_TREF_INV = 28'd369099,
  parameter logic [15:0]      P_K        = 16'd45714,
  parameter logic [11:0]      P_ALPHA    = 12'd400,
  parameter logic [11:0]      P_RHO      = 12'd10,
  parameter logic [7:0]       P_GEAR_MAX = 8'd24,
  parameter logic [15:0]      P_GEAR_THR = 16'd0,
  parameter logic [15:0]      P_LOCK_THR = 16'd256,
  parameter logic [15:0]      P_LOL_THR  = 16'd1024,
  parameter logic [7:0]       P_START_CYC = 8'd2,
  parameter logic             P_FINE_EN  = 1'b1,
  parameter logic             P_EN_RESET = 1'b1
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [4:0]  fcw,
  input  logic [3:0]  m,          // TDC rotation count, Gray
  input  logic [5:1]  qm,         // TDC coarse arbiters
  input  logic [7:0]  qr,         // TDC Vernier arbiters
  input  logic [4:0]  q,          // held DCO count
  output logic [5:0]  band,
  output logic [4:0]  acq,
  output logic [31:0] trk,
  output logic        en,
  output logic        fine_en,
  output logic        lock,
  output logic        lol,
  output logic        settled,
  output logic        cal_fail,
  output logic signed [16:0] phi_e,   // observation: phase error, Q5.12
  output logic [5:0]  fine            // observation: tracking code
);
  // ---- registers (reset to presets) ----------------------------------------------------
  logic [27:0] inv_tdco;      // delta / T_DCO = N * delta / T_ref, Q0.28
  logic [25:0] kp, ki;        // k*alpha, k*rho, Q10.16
  logic [7:0]  cyc, gcnt;
  logic        gear, small_d;
  logic [5:0]  lock_cnt;
  logic [3:0]  lol_cnt;
  logic signed [15:0] d;
  logic signed [16:0] eps;
  logic [4:0] p_unused;
  logic [2:0] c_unused;
  logic [6:0] cc_unused;
  logic [3:0] f_unused;
  logic [16:0] abs_phi;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      band     <= P_BAND;
      acq      <= P_ACQ;
      en       <= P_EN_RESET;
      fine_en  <= P_FINE_EN;
      inv_tdco <= '0;
      kp       <= '0;
      ki       <= '0;
    end else begin
      en       <= 1'b1;
      fine_en  <= P_FINE_EN;
      // Q0.28 * 5 bits; Q8.8 * Q0.12 = Q8.20 -> Q10.16.
      inv_tdco <= 28'(P_TREF_INV * fcw);
      kp       <= 26'((32'(P_K) * 32'(P_ALPHA)) >> 4);
      ki       <= 26'((32'(P_K) * 32'(P_RHO)) >> 4);
    end
  end

  // ---- sequencer ---------------------------------------------------------------------------
  logic rezero, run;
  assign rezero = (cyc == P_START_CYC);
  assign run    = (cyc >  P_START_CYC);

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cyc  <= '0;
      gear <= 1'b1;
      gcnt <= '0;
      small_d <= 1'b0;
    end else begin
      if (cyc != 8'hff) cyc <= cyc + 8'd1;
      if (rezero || run) begin
        small_d <= (abs_phi < 17'(P_GEAR_THR));
        if (gear) gcnt <= gcnt + 8'd1;
        if (gear && (gcnt + 8'd1 >= P_GEAR_MAX || (small_d && abs_phi < 17'(P_GEAR_THR))))
          gear <= 1'b0;
      end
    end
  end

  // ---- datapath ------------------------------------------------------------------------------

  tdc_decode u_dec (
    .fine_en(fine_en), .m(m), .qm(qm), .qr(qr), .kcf(P_KCF), .off(P_OFF), .off_r0(P_OFF_R0),
    .p(p_unused), .c(c_unused), .cc(cc_unused), .f(f_unused), .d(d));

  phase_det u_pd (
    .clk(clk_ref), .rst_n(rst_n), .run(run), .rezero(rezero), .n(fcw), .q(q), .d(d),
    .inv_tdco(inv_tdco), .phi(phi_e), .eps(eps));

  assign abs_phi = phi_e[16] ? 17'(-phi_e) : 17'(phi_e);

  pi_filter #(.FINE_MAX(32)) u_pi (
    .clk(clk_ref), .rst_n(rst_n), .load(1'b0), .run(rezero || run), .gear(gear), .phi(phi_e),
    .kp(kp), .ki(ki), .i_preset(P_TRK), .fine(fine), .at_rail());

  bank_enc #(.UNITS(32)) u_enc (.fine(fine), .trk(trk));

  // ---- lock and loss of lock ---------------------------------------------------------------
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lock_cnt <= '0;
      lol_cnt  <= '0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else if (run) begin
      if (abs_phi < 17'(P_LOCK_THR)) begin
        if (lock_cnt != 6'd32) lock_cnt <= lock_cnt + 6'd1;
      end else lock_cnt <= '0;
      lock <= (abs_phi < 17'(P_LOCK_THR)) && (lock_cnt >= 6'd31);
      if (abs_phi > 17'(P_LOL_THR)) begin
        if (lol_cnt != 4'd8) lol_cnt <= lol_cnt + 4'd1;
      end else lol_cnt <= '0;
      if (lol_cnt >= 4'd7 && abs_phi > 17'(P_LOL_THR)) lol <= 1'b1;
    end
  end

  assign settled  = lock;
  assign cal_fail = 1'b0;
endmodule
