// phase_det: phase accumulators and phase error, REF domain
// phi_E = R_R - R_V + eps - 1/2, wrapped to [-16, 16) UI
module phase_det (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               run,        // accumulate (after the start cycle)
  input  logic               rezero,     // start cycle: re-zero R_R by whole cycles
  input  logic [4:0]         n,          // frequency command word
  input  logic [4:0]         q,          // held DCO count, modulo 32
  input  logic               fine_en,    // the code's TDC mode
  input  logic [6:0]         cc,         // coarse code C
  input  logic signed [11:0] fr,         // fine part 64 f - off, Q.6
  input  logic [27:0]        inv_tdco,   // delta / T_DCO, Q0.28
  input  logic [25:0]        kci,        // K_cf delta / T_DCO, Q0.26
  output logic signed [16:0] phi,        // phase error, Q5.12
  output logic signed [16:0] eps,        // fractional phase, Q5.12 (for observation)
  output logic [4:0]         r_r         // R_R modulo 32 of this cycle (not re-zeroed)
);
  logic [4:0]  rr;          // R_R modulo 32
  logic [4:0]  rr_eff;      // R_R used this cycle
  logic signed [35:0] e28;  // eps, Q.28
  logic signed [16:0] em;   // eps - 1/2, Q5.12

  // eps = D delta/T_DCO with D = C K_cf + fine part, both products from the code's parts, so that
  // no product of the code waits for another; coarse mode: D = (C + 1/8) K_cf. Q0.22 of
  // delta/T_DCO (T_DCO above 4 fine steps) moves eps by under 2^-13 UI over 512 fine steps.
  assign e28 = 36'(cc) * 36'(kci) * 36'sd4
             + (fine_en ? 36'(fr) * 36'(signed'({1'b0, inv_tdco[25:6]})) : 36'(kci) >>> 1);
  assign eps    = 17'((e28 + 36'sd32768) >>> 16);
  assign em     = 17'((e28 + 36'sd32768 - 36'sd134217728) >>> 16);
  // rezero: R_R = q - floor(eps), so that phi lies in [-1/2, 1/2)
  assign rr_eff = rezero ? q - 5'(eps[16:12]) : rr;
  assign phi    = signed'({5'(rr_eff - q), 12'b0}) + em;
  assign r_r    = rr;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)           rr <= '0;
    else if (run || rezero) rr <= rr_eff + n;
  end
endmodule
