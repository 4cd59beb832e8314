// tdc_decode: held TDC codes to one code D in fine steps
// off is packed as ten 10-bit words, word index 2*c + (P mod 2)
module tdc_decode (
  input  logic              fine_en,
  input  logic [3:0]        m,        // Gray count of p5 toggles, captured at rrd
  input  logic [5:1]        qm,       // taps p5..p1 sampled at rrd
  input  logic [7:0]        qr,       // Vernier arbiters, 1 = slow edge still leads
  input  logic [10:0]       kcf,      // K_cf = t_s / delta, Q3.8
  input  logic [9:0][9:0]   off,      // off(c, parity), Q4.6 signed, index 2c + parity
  input  logic [9:0]        off_r0,   // first-rotation offset, Q4.6 signed, applied when P = 0
  output logic [4:0]        p,        // corrected rotation count
  output logic [2:0]        c,        // stage count in the current pass, 0..4
  output logic [6:0]        cc,       // coarse code C = 5P + c
  output logic [3:0]        f,        // Vernier count, 0..8
  output logic signed [15:0] d,       // code in fine steps, Q10.6
  output logic signed [11:0] fr       // its fine part 64 f - off (fine mode), Q.6
);
  localparam logic [4:1] REST = 4'b0101;   // rest_4..rest_1 = 0 1 0 1 (p1 = 1, p2 = 0, p3 = 1, p4 = 0)

  logic [3:0] pb;        // binary of the Gray count
  logic       par;       // P mod 2
  logic [4:1] s;
  logic signed [17:0] coarse_q6;   // C * K_cf in Q.6
  logic signed [10:0] off_sel;

  assign pb[3] = m[3];
  assign pb[2] = pb[3] ^ m[2];
  assign pb[1] = pb[2] ^ m[1];
  assign pb[0] = pb[1] ^ m[0];
  // P = pb + 1 where pb's parity differs from par, i.e. 2 pb[3:1] + (par ? 1 : 2 pb[0])
  assign par   = ~qm[5];
  assign p     = {4'({1'b0, pb[3:1]} + 4'(pb[0] && !par)), par};
  assign s     = qm[4:1] ^ REST ^ {4{par}};
  assign c     = 3'(s[1]) + 3'(s[2]) + 3'(s[3]) + 3'(s[4]);
  assign cc    = 7'(p * 5) + 7'(c);
  assign f     = 4'(qr[0]) + 4'(qr[1]) + 4'(qr[2]) + 4'(qr[3])
               + 4'(qr[4]) + 4'(qr[5]) + 4'(qr[6]) + 4'(qr[7]);
  // C (7 bits) * K_cf (Q3.8) = Q10.8; two bits dropped with rounding to Q10.6.
  assign coarse_q6 = 18'((({11'b0, cc} * {7'b0, kcf}) + 18'd2) >> 2);
  assign off_sel   = 11'(signed'(off[{c, p[0]}])) + ((p == 5'd0) ? 11'(signed'(off_r0)) : 11'sd0);
  assign fr = fine_en ? 12'({f, 6'b0}) - 12'(off_sel) : 12'sd0;
  assign d = fine_en ? 16'(coarse_q6 + 18'({f, 6'b0}) - 18'(off_sel))
                     : 16'(coarse_q6 + 18'(kcf >> 3));
endmodule
