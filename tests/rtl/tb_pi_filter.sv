// PI filter in positional form (R1): a step in phi gives a step (k*alpha*phi + k*rho*phi) and
// then a ramp of k*rho*phi a cycle; sign; acquisition gear x4 / x16; integrator held at a rail.
`timescale 1ps/1fs
module tb_pi_filter;
  logic clk = 1, rst_n = 1, load = 0, run = 0, gear = 0;
  logic signed [16:0] phi = 0;
  logic [25:0] kp, ki;
  logic [5:0] i_preset = 6'd16, fine;
  logic at_rail;
  int fails = 0, checks = 0;
  real kpr, kir, i0;

  pi_filter #(.FINE_MAX(32)) dut(.*);

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask
  function automatic real integ(); return $itor(dut.integ) / 65536.0; endfunction
  function automatic real sum(); return $itor(dut.sum) / 65536.0; endfunction

  initial begin
    // k = fref/K_DCO = 250 MHz / 1.4 MHz = 178.57; alpha = 400/4096, rho = 10/4096.
    kp = 26'($rtoi(178.57 * 400.0 / 4096.0 * 65536.0));
    ki = 26'($rtoi(178.57 * 10.0 / 4096.0 * 65536.0));
    kpr = $itor(kp) / 65536.0; kir = $itor(ki) / 65536.0;
    #1 rst_n = 0;   // an edge: the asynchronous reset acts
    #1 rst_n = 1; run = 1;
    check("preset", fine == 16 && integ() == 16.0, $sformatf("fine=%0d I=%f after reset", fine, integ()));
    // Step of +1/16 UI: first cycle I += ki*phi and fine = I + kp*phi.
    phi = 17'sd256;
    #1;
    check("step", sum() > 16.0 + (kpr + kir) / 16.0 - 1e-3 && sum() < 16.0 + (kpr + kir) / 16.0 + 1e-3,
          $sformatf("step gives %f, expected %f", sum(), 16.0 + (kpr + kir) / 16.0));
    for (int n = 1; n <= 20; n++) begin
      edge_(); #1;
      // After n edges, I = 16 + n*ki*phi, and this cycle's code is 16 + (n+1)*ki*phi + kp*phi.
      check("ramp", integ() > 16.0 + n * kir / 16.0 - 1e-3 && integ() < 16.0 + n * kir / 16.0 + 1e-3,
            $sformatf("cycle %0d: I=%f, expected %f", n, integ(), 16.0 + n * kir / 16.0));
    end
    check("code", fine == 6'($rtoi(16.0 + 20.0 * kir / 16.0 + kpr / 16.0 + 0.5)),
          $sformatf("fine=%0d", fine));
    // Phase back to zero: the proportional part leaves, the integral stays (type II).
    phi = 0; #1;
    i0 = integ();
    check("prop-leaves", sum() > i0 - 1e-6 && sum() < i0 + 1e-6, $sformatf("sum=%f I=%f", sum(), i0));
    // Negative step: the code falls (sign).
    phi = -17'sd256; #1;
    check("sign", sum() < i0 - kpr / 16.0 + 1e-3 && sum() > i0 - (kpr + kir) / 16.0 - 1e-3,
          $sformatf("sum=%f for a negative step from %f", sum(), i0));
    // Gear: proportional x4, integral x16.
    gear = 1; phi = 17'sd256; #1;
    check("gear", sum() > i0 + (4 * kpr + 16 * kir) / 16.0 - 1e-3 && sum() < i0 + (4 * kpr + 16 * kir) / 16.0 + 1e-3,
          $sformatf("geared step %f, expected %f", sum() - i0, (4 * kpr + 16 * kir) / 16.0));
    // Rail: a large positive error drives the code to 32 and the integrator stops there.
    gear = 0; phi = 17'sd8192;   // 2 UI
    repeat (40) edge_();
    #1;
    check("rail-code", fine == 32 && at_rail, $sformatf("fine=%0d at_rail=%0d", fine, at_rail));
    i0 = integ();
    repeat (10) edge_();
    #1;
    check("rail-hold", integ() == i0 && integ() <= 32.0, $sformatf("I moved from %f to %f at the rail", i0, integ()));
    // Back off the rail: the integrator moves down at once (no wind-up to unwind).
    phi = -17'sd2048; edge_(); #1;
    check("rail-release", integ() < i0, $sformatf("I=%f did not fall from %f", integ(), i0));
    // Lower rail.
    phi = -17'sd8192; repeat (80) edge_(); #1;
    check("rail-low", fine == 0 && integ() >= 0.0, $sformatf("fine=%0d I=%f", fine, integ()));
    $display("%s tb_pi_filter (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
