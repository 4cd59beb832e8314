// Phase accumulators and error: eps scale (R8) from the code's coarse and fine parts, coarse
// mode, re-zero by whole cycles, R_R += N, the 5-bit count modulo 32 and the +-16 UI wrap; eps
// of 400 random codes, words and K_cf against D delta/T_DCO.
`timescale 1ps/1fs
module tb_phase_det;
  logic clk = 1, rst_n = 1, run = 0, rezero = 0;
  logic [4:0] n = 5'd16, q = 5'd0;
  logic fine_en = 1;
  logic [6:0] cc = 0;
  logic signed [11:0] fr = 0;
  logic [27:0] inv_tdco;
  logic [25:0] kci;
  real kcf = 4.36;
  logic signed [16:0] phi, eps;
  logic [4:0] r_r;
  int fails = 0, checks = 0;

  phase_det dut(.*);

  function automatic real ui(logic signed [16:0] v); return $itor(v) / 4096.0; endfunction
  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask   // one REF falling edge

  real tdco;   // T_DCO / delta
  // the code D (fine steps) as C K_cf and a fine part under K_cf
  task automatic setd(real dfine);
    cc = 7'($rtoi($floor(dfine / kcf)));
    fr = 12'($rtoi((dfine - $itor(cc) * kcf) * 64.0 + 0.5));
  endtask
  function automatic logic [25:0] kci_of(logic [27:0] inv);
    return 26'((64'(inv) * 64'($rtoi(kcf * 256.0))) >> 10);
  endfunction
  initial begin
    // T_ref/delta = 727.27, N = 16: T_DCO/delta = 45.45; inv_tdco = N * delta/T_ref in Q0.28.
    inv_tdco = 28'($rtoi(16.0 / 727.27 * 268435456.0 + 0.5)); kci = kci_of(inv_tdco);
    tdco = 727.27 / 16.0;
    #1 rst_n = 0;   // an edge: the asynchronous reset acts
    #1 rst_n = 1;
    // eps of one DCO period and of half a period.
    setd(tdco); #1;
    check("eps-one", ui(eps) > 0.999 && ui(eps) < 1.001, $sformatf("eps=%f for D = T_DCO", ui(eps)));
    setd(tdco / 2.0); #1;
    check("eps-half", ui(eps) > 0.499 && ui(eps) < 0.501, $sformatf("eps=%f for D = T_DCO/2", ui(eps)));
    // Re-zero: q = 21, eps = 0.8 -> phi = R_R - 21 + 0.8 - 0.5 with R_R the integer that puts
    // it in [-1/2, 1/2): R_R = 21, phi = +0.3.
    q = 5'd21; setd(0.8 * tdco); rezero = 1; #1;
    check("rezero", ui(phi) > 0.299 && ui(phi) < 0.301, $sformatf("phi=%f, expected 0.3", ui(phi)));
    edge_(); rezero = 0; run = 1;
    // Next cycle: the DCO advanced exactly N = 16 counts (21 + 16 = 37 = 5 mod 32), same eps.
    q = 5'd5; #1;
    check("track", ui(phi) > 0.299 && ui(phi) < 0.301, $sformatf("phi=%f after R_R += N, q mod 32", ui(phi)));
    // eps = 0.1 instead: the error falls by 0.7 UI: sign of eps.
    setd(0.1 * tdco); #1;
    check("eps-sign", ui(phi) > -0.401 && ui(phi) < -0.399, $sformatf("phi=%f, expected -0.4", ui(phi)));
    // One DCO count more than expected: phi falls by one UI (DCO ahead = negative).
    q = 5'd6; #1;
    check("count-sign", ui(phi) > -1.401 && ui(phi) < -1.399, $sformatf("phi=%f, expected -1.4", ui(phi)));
    // Wrap: the DCO stops counting; after one more edge R_R - q = 16 + 15 - ... keeps growing:
    edge_(); q = 5'd6; #1;     // R_R = 5 + 16 = 21, q = 6: phi = 15 + 0.1 - 0.5 = 14.6
    check("no-wrap", ui(phi) > 14.599 && ui(phi) < 14.601, $sformatf("phi=%f, expected 14.6", ui(phi)));
    edge_(); #1;               // R_R = 37 = 5, q = 6: 31 - ... -> -1 + 0.1 - 0.5 = -1.4 (wrapped +30.6)
    check("wrap", ui(phi) > -1.401 && ui(phi) < -1.399, $sformatf("phi=%f, expected -1.4 (wrapped)", ui(phi)));
    setd(0.9 * tdco); q = 5'd22; #1;  // R_R - q = -17 -> +15: 15.4
    check("wrap-neg", ui(phi) > 15.399 && ui(phi) < 15.401, $sformatf("phi=%f, expected 15.4 (wrapped from -16.6)", ui(phi)));
    // Re-zero at another N: N = 8 doubles T_DCO/delta, D for one period doubles (R8).
    n = 5'd8; inv_tdco = 28'($rtoi(8.0 / 727.27 * 268435456.0 + 0.5)); kci = kci_of(inv_tdco);
    setd(2.0 * tdco * 0.25); #1;
    check("eps-word", ui(eps) > 0.249 && ui(eps) < 0.251, $sformatf("eps=%f at N = 8", ui(eps)));
    // coarse mode: eps = (C + 1/8) K_cf delta/T_DCO, the fine part ignored
    fine_en = 0; cc = 7'd20; fr = 12'sd500; #1;
    check("eps-coarse", ui(eps) > 20.125 * kcf / 90.9 - 0.001 && ui(eps) < 20.125 * kcf / 90.9 + 0.001,
          $sformatf("eps=%f in coarse mode, C = 20", ui(eps)));
    // eps against D delta/T_DCO from the code definition: 400 random codes, words and K_cf
    begin
      int seed, worst_i; real worst, e, want, kr;
      seed = 11; worst = 0.0;
      fine_en = 1;
      for (int i = 0; i < 400; i++) begin
        n = 5'(8 + $urandom(seed) % 9);
        kcf = 3.4 + 0.001 * ($urandom(seed) % 1000);
        inv_tdco = 28'($rtoi($itor(n) / (500.0 + 0.5 * ($urandom(seed) % 1000)) * 268435456.0 + 0.5));
        kci = kci_of(inv_tdco);
        cc = 7'($urandom(seed) % 100); fr = 12'(($urandom(seed) % 1100) - 550);
        #1;
        kr = $itor($rtoi(kcf * 256.0)) / 256.0;
        want = ($itor(cc) * kr + $itor(fr) / 64.0) * $itor(inv_tdco) / 268435456.0;
        e = ui(eps) - want;
        if (e < 0.0) e = -e;
        if (e > worst) begin worst = e; worst_i = i; end
      end
      check("eps-random", worst < 1.5 / 4096.0, $sformatf("eps off by %g UI at code %0d", worst, worst_i));
    end
    $display("%s tb_phase_det (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
