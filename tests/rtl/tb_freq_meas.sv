// Frequency windows: the sum of the phase error's change over a window for a DCO slow by
// 0.3 UI a cycle and fast by 7.25 UI a cycle (the change wraps through +-16 UI), cleared by clr,
// held while acc is low.
`timescale 1ps/1fs
module tb_freq_meas;
  logic clk = 1, rst_n = 1, clr = 0, acc = 0;
  logic signed [16:0] phi = 0;
  logic signed [23:0] facc;
  int fails = 0, checks = 0;
  real p;
  freq_meas dut(.*);
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask
  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  function automatic logic signed [16:0] wrap(real ui);   // Q5.12, modulo 32 UI
    return 17'($rtoi($floor(ui * 4096.0 + 0.5)));
  endfunction
  initial begin
    #1 rst_n = 0; #1 rst_n = 1;
    p = 3.1; phi = wrap(p); clr = 1; edge_(); clr = 0; acc = 1;
    for (int i = 0; i < 16; i++) begin p += 0.3; phi = wrap(p); edge_(); end
    // the sum telescopes: phi(7.9 UI) - phi(3.1 UI) = 32358 - 12698 in Q.12
    check("slow", facc == 24'sd19660, $sformatf("facc %0d, expected 19660 (16 x 0.3 UI)", facc));
    acc = 0; p += 0.3; phi = wrap(p); edge_(); edge_();
    check("hold", facc == 24'sd19660, $sformatf("facc %0d moved while acc was low", facc));
    clr = 1; edge_(); clr = 0; acc = 1;
    for (int i = 0; i < 64; i++) begin p -= 7.25; phi = wrap(p); edge_(); end
    check("fast-wrap", facc == -24'(64 * 29696), $sformatf("facc %0d, expected %0d (64 x -7.25 UI)", facc, -64 * 29696));
    $display("%s tb_freq_meas (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
