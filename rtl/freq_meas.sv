// freq_meas: frequency error from the phase error's change over a window
// facc = W * (N - f_DCO / f_REF) UI, exact within 16 UI a REF cycle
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
