// Folded gain (phase_fold) against the unfolded arithmetic: for random held codes, words,
// offsets and R_R - q, kx*phi_E from the fold equals kx*((a - 1/2) + D*delta/T_DCO) with D from
// the code definition (fine and coarse mode, first rotation's offset), within 1e-6 of the gain
// plus rounding; a = R_R - q taken in -17..14. Also: b adds, and a wrong offset index shows.
`timescale 1ps/1fs
module tb_phase_fold;
  logic        fine_en;
  logic [4:0]  a, p;
  logic [2:0]  c;
  logic [3:0]  f;
  logic [9:0][9:0] off;
  logic [9:0]  off_r0;
  logic [31:0] ka;
  logic [47:0] kc, kc5;
  logic [37:0] kf;
  logic signed [55:0] b, s;
  int fails = 0, checks = 0;

  phase_fold dut (.*);

  function automatic real q28(input logic signed [55:0] v);
    real r;
    r = v;
    return r / 268435456.0;
  endfunction

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask

  initial begin
    real kar, kcf, inv, dd, phi, ref_s, got, tol, offv;
    int  ai, seed = 7;
    for (int n = 0; n < 400; n++) begin
      // constants: k*alpha 5..400 LSB/UI, K_cf 3..6, N delta/T_ref 0.004..0.04
      ka  = 32'($urandom(seed) % (400 << 16) + (5 << 16));
      kcf = 3.0 + $itor($urandom(seed) % 3000) / 1000.0;
      inv = 0.004 + $itor($urandom(seed) % 36000) / 1.0e6;
      kar = $itor(ka) / 65536.0;
      kf  = 38'(longint'(kar * inv / 64.0 * 268435456.0));
      kc  = 48'(longint'(kar * inv * kcf * 268435456.0));
      kc5 = 48'(longint'(5.0 * kar * inv * kcf * 268435456.0));
      for (int j = 0; j < 10; j++) off[j] = 10'($urandom(seed) % 1000) - 10'd500;
      off_r0  = 10'($urandom(seed) % 600) - 10'd300;
      fine_en = (n % 5) != 0;
      a = 5'($urandom(seed)); p = 5'($urandom(seed) % 12); c = 3'($urandom(seed) % 5);
      f = 4'($urandom(seed) % 9);
      b = (n % 7 == 0) ? 56'sd123456789 : 56'sd0;
      #1;
      ai  = (a >= 15) ? a - 32 : a;          // -17..14
      if (ai > 14) ai = ai - 32;
      offv = $itor(signed'(off[2 * c + p[0]])) / 64.0 + ((p == 0) ? $itor(signed'(off_r0)) / 64.0 : 0.0);
      dd  = fine_en ? (5 * p + c) * kcf + f - offv : (5 * p + c) * kcf + kcf / 2.0;
      phi = ai - 0.5 + dd * inv;
      ref_s = kar * phi + q28(b);
      got = q28(s);
      tol = 1e-6 * kar * 40.0 + 1e-5;
      check("fold", got - ref_s < tol && ref_s - got < tol,
            $sformatf("case %0d: %f, expected %f (a %0d P %0d c %0d f %0d fine %b)", n, got, ref_s, ai, p, c, f, fine_en));
    end
    // a swapped parity index must show: off(c, 1) in place of off(c, 0)
    fine_en = 1; p = 5'd2; c = 3'd1; off[2] = 10'sd64; off[3] = -10'sd64; f = 4'd3; a = 5'd0; b = 0; #1;
    got = q28(s);
    ref_s = kar * (-0.5 + ((5 * 2 + 1) * kcf + 3 - 1.0) * inv);
    check("parity", got - ref_s < 1e-4 && ref_s - got < 1e-4, $sformatf("%f, expected %f", got, ref_s));
    $display("%s tb_phase_fold (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
