// freq_meas -- frequency error from the phase error's change, summed over a window.
//
//   facc = sum over the window of (phi(n) - phi(n-1)) = W * (N - f_DCO / f_REF)   UI
// Each change is taken modulo 32 UI into [-16, 16), so the sum is exact while the DCO is
// within 16 UI a REF cycle of N*f_REF (counts up to 31 a cycle). clr starts a window; acc adds
// this cycle's change. Formats: phi Q5.12; facc signed Q11.12 (24 bits).
module freq_meas (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               clr,
  input  logic               acc,
  input  logic signed [16:0] phi,
  output logic signed [23:0] facc
);
  logic signed [16:0] phi_prev, dphi;

  assign dphi = phi - phi_prev;   // 17-bit wrap = the +-16 UI wrap

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi_prev <= '0;
      facc     <= '0;
    end else begin
      phi_prev <= phi;
      if (clr)      facc <= '0;
      else if (acc) facc <= facc + 24'(dphi);
    end
  end
endmodule
