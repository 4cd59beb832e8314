// PI filter in positional form (R1): a step in phi gives a step (k*alpha*phi + k*rho*phi) and
// then a ramp of k*rho*phi a cycle; sign; gains x4 / x16 (as the acquisition gear sets them);
// integrator held at a rail; load; acquisition adjust. The gains come as word_table leaves them
// (kp Q10.8, ki Q7.13, the gear a shift of both).
`timescale 1ps/1fs
module tb_pi_filter;
  logic clk = 1, rst_n = 1, load = 0, run = 0, gear = 0;
  logic signed [16:0] phi = 0;
  logic [17:0] kp, kp0;
  logic [19:0] ki, ki0;
  logic signed [31:0] i_load = 32'sd16 <<< 16, adj = 0, integ;
  logic adj_en = 0;
  logic [5:0] fine;
  logic at_rail;
  int fails = 0, checks = 0;
  real kpr, kir, i0;

  pi_filter #(.FINE_MAX(32)) dut(.*);

  // gear: x4 and x16
  assign kp = gear ? kp0 << 2 : kp0;
  assign ki = gear ? ki0 << 4 : ki0;

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask
  function automatic real i_now(); return $itor(dut.integ) / 65536.0; endfunction
  function automatic real sum(); return $itor(dut.yr - 32'sd32768) / 65536.0; endfunction

  initial begin
    // k = fref/K_DCO = 250 MHz / 1.4 MHz = 178.57; alpha = 400/4096, rho = 10/4096.
    kp0 = 18'($rtoi(178.57 * 400.0 / 4096.0 * 256.0));
    ki0 = 20'($rtoi(178.57 * 10.0 / 4096.0 * 8192.0));
    kpr = $itor(kp0) / 256.0; kir = $itor(ki0) / 8192.0;
    #1 rst_n = 0;   // an edge: the asynchronous reset acts
    #1 rst_n = 1; run = 1;
    check("preset", fine == 16 && i_now() == 16.0, $sformatf("fine=%0d I=%f after reset", fine, i_now()));
    // Step of +1/16 UI: first cycle I += ki*phi and fine = I + kp*phi.
    phi = 17'sd256;
    #1;
    check("step", sum() > 16.0 + (kpr + kir) / 16.0 - 1e-3 && sum() < 16.0 + (kpr + kir) / 16.0 + 1e-3,
          $sformatf("step gives %f, expected %f", sum(), 16.0 + (kpr + kir) / 16.0));
    for (int n = 1; n <= 20; n++) begin
      edge_(); #1;
      // After n edges, I = 16 + n*ki*phi, and this cycle's code is 16 + (n+1)*ki*phi + kp*phi.
      check("ramp", i_now() > 16.0 + n * kir / 16.0 - 1e-3 && i_now() < 16.0 + n * kir / 16.0 + 1e-3,
            $sformatf("cycle %0d: I=%f, expected %f", n, i_now(), 16.0 + n * kir / 16.0));
    end
    check("code", fine == 6'($rtoi(16.0 + 20.0 * kir / 16.0 + kpr / 16.0 + 0.5)),
          $sformatf("fine=%0d", fine));
    // Phase back to zero: the proportional part leaves, the integral stays (type II).
    phi = 0; #1;
    i0 = i_now();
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
    i0 = i_now();
    repeat (10) edge_();
    #1;
    check("rail-hold", i_now() == i0 && i_now() <= 32.0, $sformatf("I moved from %f to %f at the rail", i0, i_now()));
    // Back off the rail: the integrator moves down at once (no wind-up to unwind).
    phi = -17'sd2048; edge_(); #1;
    check("rail-release", i_now() < i0, $sformatf("I=%f did not fall from %f", i_now(), i0));
    // Lower rail.
    phi = -17'sd8192; repeat (80) edge_(); #1;
    check("rail-low", fine == 0 && i_now() >= 0.0, $sformatf("fine=%0d I=%f", fine, i_now()));
    // Load: I and the code take i_load, no step on that edge.
    phi = 17'sd256; load = 1; i_load = 32'sd10 <<< 16; edge_(); load = 0; #1;
    check("load", i_now() == 10.0 && fine == 10,
          $sformatf("I=%f fine=%0d after a load of 10 with a step of %f pending", i_now(), fine, kir / 16.0));
    // Adjust: an acquisition step moves I by -17.5 on the same edge.
    phi = 0; i0 = i_now(); adj = -32'sd1146880; adj_en = 1; edge_(); adj_en = 0; #1;
    check("adjust", i_now() == 0.0 && i0 < 17.5, $sformatf("I=%f from %f less 17.5 (bounded at 0)", i_now(), i0));
    load = 1; i_load = 32'sd30 <<< 16; edge_(); load = 0;
    adj = -32'sd1146880; adj_en = 1; edge_(); adj_en = 0; #1;
    check("adjust-30", i_now() == 12.5 && fine == 13, $sformatf("I=%f fine=%0d after 30 less 17.5", i_now(), fine));
    $display("%s tb_pi_filter (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
