// phase_fold -- one gain times the phase error, straight from the decoded TDC code, with one
// multiply between a code and the sum (design review L13):
//   phi_E  = (R_R - q) - 1/2 + D * delta/T_DCO,   D = C*K_cf + f - off(c, parity) - off_r0
//   kx*phi = kx*(a - 1/2) + kc*(5P + c) + kf*(f - off)
// kx is k*alpha or k*rho (geared); kc = kx*K_cf*delta/T_DCO and kf = kx*delta/T_DCO are
// registered by the caller (they change only with the registers and the gear), kc5 = 5*kc as
// well. All terms form one sum (one carry-save tree). In coarse mode D = C*K_cf + K_cf/2, so
// the fine terms give way to kc/2. b is added in the same sum (the filter's integrator and
// rounding).
// a is R_R - q taken in -17..14: the sum wraps with the integer part, within 2 UI of phi_E's
// own +-16 UI wrap (eps lies in 0..3 UI), which only moves where a 32 UI slip is counted.
// Formats: ka Q16.16 tracking LSB per UI; kc, kc5 Q.28 LSB per coarse step; kf Q.28 LSB per
// 1/64 fine step; off, off_r0 Q4.6 fine steps; s Q.28 tracking LSB.
module phase_fold (
  input  logic               fine_en,
  input  logic [4:0]         a,        // R_R - q modulo 32
  input  logic [4:0]         p,        // rotation count P
  input  logic [2:0]         c,        // stage in the pass
  input  logic [3:0]         f,        // Vernier count
  input  logic [9:0][9:0]    off,
  input  logic [9:0]         off_r0,
  input  logic [31:0]        ka,
  input  logic [47:0]        kc,
  input  logic [47:0]        kc5,
  input  logic [37:0]        kf,
  input  logic signed [55:0] b,
  output logic signed [55:0] s
);
  logic [4:0]         u;        // a + 17 modulo 32
  logic signed [6:0]  h;        // 2a - 1 = 2u - 35
  logic signed [9:0]  o_sel, o_r0;
  logic [3:0]         f_g;
  logic signed [55:0] ka11, kcs, kc5s, kfs, kf64, kch;

  assign u     = a + 5'd17;
  assign h     = 7'sd2 * signed'({2'b0, u}) - 7'sd35;
  // P mod 2 is NOT qm5 by the code definition; tdc_decode's p gives it
  assign o_sel = fine_en ? signed'(off[{c, p[0]}]) : 10'sd0;
  assign o_r0  = (fine_en && p == 5'd0) ? signed'(off_r0) : 10'sd0;
  assign f_g   = fine_en ? f : 4'd0;
  // ka*h is Q.17 (h counts half UI): ka << 11 makes it Q.28
  assign ka11  = signed'({13'b0, ka, 11'b0});
  assign kcs   = signed'({8'b0, kc});
  assign kc5s  = signed'({8'b0, kc5});
  assign kfs   = signed'({18'b0, kf});
  assign kf64  = signed'({12'b0, kf, 6'b0});
  assign kch   = fine_en ? 56'sd0 : signed'({9'b0, kc[47:1]});
  assign s = 56'(h) * ka11 + 56'(signed'({1'b0, p})) * kc5s + 56'(signed'({1'b0, c})) * kcs
           + 56'(signed'({1'b0, f_g})) * kf64 - 56'(o_sel) * kfs - 56'(o_r0) * kfs + kch + b;
endmodule
