// TDC decode: every coarse code 0..79 in fine and coarse mode, each coarse boundary with the
// rotation counter one count behind (parity fix), and bubbles in both thermometers.
`timescale 1ps/1fs
module tb_tdc_decode;
  logic fine_en; logic [3:0] m; logic [5:1] qm; logic [7:0] qr;
  logic [10:0] kcf = 11'd1116;                 // K_cf = 4.36 (Q3.8)
  logic [9:0][9:0] off;
  logic [9:0] off_r0 = 10'd32;                 // 0.5 fine steps
  logic [4:0] p; logic [2:0] c; logic [6:0] cc; logic [3:0] f; logic signed [15:0] d; logic signed [11:0] fr;
  int fails = 0, checks = 0;

  tdc_decode dut(.*);

  function automatic logic [3:0] gray(int v); return 4'(v) ^ (4'(v) >> 1); endfunction

  // Fields of a conversion with C tap toggles and Vernier count fv; lag = counter one behind.
  task automatic set_code(int C, int fv, bit lag);
    int P = C / 5, cs = C % 5;
    for (int k = 1; k <= 5; k++) qm[k] = (k % 2) ^ ((P + ((k <= cs) ? 1 : 0)) % 2);
    m  = gray(lag ? P - 1 : P);
    qr = 8'((1 << fv) - 1);
  endtask

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask

  function automatic int off_q(int cs, int par); return 40 + 3 * (2 * cs + par); endfunction

  initial begin
    for (int i = 0; i < 10; i++) off[i] = 10'(off_q(i / 2, i % 2));   // unequal offsets
    // Every coarse code, fine mode, Vernier count 3.
    fine_en = 1;
    for (int C = 0; C < 80; C++) begin
      int exp_d;
      set_code(C, 3, 0); #1;
      exp_d = ((C * 1116 + 2) >>> 2) + 3 * 64 - off_q(C % 5, (C / 5) % 2) - ((C / 5 == 0) ? 32 : 0);
      check("decode-fine", p == C / 5 && c == C % 5 && cc == C && f == 3 && d == exp_d,
            $sformatf("C=%0d: p=%0d c=%0d cc=%0d f=%0d d=%0d, expected d=%0d", C, p, c, cc, f, d, exp_d));
    end
    // Coarse mode: D = C*K_cf + K_cf/2, Vernier ignored.
    fine_en = 0;
    for (int C = 0; C < 80; C++) begin
      set_code(C, 5, 0); #1;
      check("decode-coarse", d == ((C * 1116 + 2) >>> 2) + (1116 >> 3),
            $sformatf("C=%0d: d=%0d", C, d));
    end
    fine_en = 1;
    // Each coarse boundary (c = 4 -> next rotation's c = 0), counter captured one behind:
    // the parity of qm5 restores P.
    for (int P = 1; P < 16; P++) begin
      set_code(5 * P, 0, 1); #1;
      check("parity-fix", p == P && c == 0 && cc == 5 * P,
            $sformatf("P=%0d lagging counter: p=%0d c=%0d cc=%0d", P, p, c, cc));
      set_code(5 * P - 1, 8, 0); #1;
      check("boundary-below", p == P - 1 && c == 4 && cc == 5 * P - 1,
            $sformatf("C=%0d: p=%0d c=%0d", 5 * P - 1, p, c));
    end
    // Without the parity fix a lagging counter would read 5 fewer: check the sign of the fix.
    set_code(20, 2, 1); #1;
    check("parity-sign", cc == 20, $sformatf("lagging at C=20 gave %0d", cc));
    // Bubbles: Vernier 0b00101101 has four ones; coarse s = 1 0 1 0 (a bubble) counts 2.
    set_code(13, 0, 0); qr = 8'b0010_1101; #1;
    check("bubble-vernier", f == 4 && cc == 13, $sformatf("f=%0d cc=%0d", f, cc));
    set_code(10, 0, 0);                       // P = 2 (even), c = 0: taps at rest
    qm[1] = ~qm[1]; qm[3] = ~qm[3];           // s1 = 1, s2 = 0, s3 = 1: a bubble
    #1;
    check("bubble-coarse", c == 2 && cc == 12, $sformatf("c=%0d cc=%0d", c, cc));
    // Known answer in time: 100 ps at t_s = 24 ps, delta = 5.5 ps, m = 8 ps:
    // C = 4, r = 4 ps, f = floor(12/5.5) = 2; D = 4*4.36 + 2 - off(4,0) - off_r0
    // = 17.4375 + 2 - 1.0 - 0.5 = 17.9375 fine steps (1148 in Q10.6).
    set_code(4, 2, 0); #1;
    check("known-100ps", d == 16'sd1148,
          $sformatf("d=%0d (%f fine steps)", d, $itor(d) / 64.0));
    $display("%s tb_tdc_decode (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
