// phase_fold: one gain times the phase error, one multiply from the code
// a in -17..14 wraps within 2 UI of phi_E's wrap: it only moves where a slip counts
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
