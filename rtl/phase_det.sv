// phase_det: phase accumulators and phase error, REF domain
// phi_E = R_R - R_V + eps - 1/2, wrapped to [-16, 16) UI
module phase_det (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               run,        // accumulate (after the start cycle)
  input  logic               rezero,     // start cycle: re-zero R_R by whole cycles
  input  logic [4:0]         n,          // frequency command word
  input  logic [4:0]         q,          // held DCO count, modulo 32
  input  logic signed [15:0] d,          // TDC code, Q10.6
  input  logic [27:0]        inv_tdco,   // delta / T_DCO, Q0.28
  output logic signed [16:0] phi,        // phase error, Q5.12
  output logic signed [16:0] eps,        // fractional phase, Q5.12 (for observation)
  output logic [4:0]         r_r         // R_R modulo 32 of this cycle (not re-zeroed)
);
  localparam logic [16:0] HALF = 17'd2048;   // 1/2 UI in Q5.12

  logic [4:0]  rr;          // R_R modulo 32
  logic [4:0]  rr_eff;      // R_R used this cycle
  logic signed [36:0] prod;
  logic [16:0] x;           // eps - 1/2 - q, modulo 32 UI
  logic [16:0] xr;          // x + 1/2

  // Q10.6 * Q0.22 = Q.28, rounded to Q.12; delta/T_DCO < 1/4 (T_DCO above 4 fine steps), and
  // its bits under 2^-22 move eps by under 2^-13 UI over the TDC's 512 fine steps
  assign prod   = 37'(d) * 37'(signed'({1'b0, inv_tdco[25:6]}));
  assign eps    = 17'((prod + 37'sd32768) >>> 16);
  assign x      = 17'(eps) - HALF - {q, 12'b0};
  assign xr     = x + HALF;
  // rezero: R_R = -floor(x + 1/2), so that phi = R_R + x lies in [-1/2, 1/2).
  assign rr_eff = rezero ? 5'(-xr[16:12]) : rr;
  assign phi    = signed'({rr_eff, 12'b0} + x);
  assign r_r    = rr;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)           rr <= '0;
    else if (run || rezero) rr <= rr_eff + n;
  end
endmodule
