// Serial divider: quotients of fixed and pseudo-random operands against the exact integer
// division, done one cycle after 40 steps, and a restart while busy.
`timescale 1ps/1fs
module tb_div_serial;
  logic clk = 1, rst_n = 1, start = 0;
  logic [39:0] n, q; logic [23:0] d;
  logic busy, done;
  int fails = 0, checks = 0, cycles;
  logic [31:0] lfsr = 32'h1234_5678;
  div_serial #(.WN(40), .WD(24)) dut(.*);
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask
  task automatic divide(logic [39:0] nn, logic [23:0] dd);
    n = nn; d = dd; start = 1; edge_(); start = 0; cycles = 0;
    while (!done && cycles < 100) begin edge_(); cycles++; end
    checks++;
    if (!done || q != nn / dd || cycles != 40) begin
      fails++; $display("FAIL divide %0d / %0d: q %0d after %0d cycles, expected %0d", nn, dd, q, cycles, nn / dd);
    end
  endtask
  initial begin
    #1 rst_n = 0; #1 rst_n = 1;
    divide(40'd1 << 30, 24'd6055);          // k of 177.3 in Q12.8 (x = 1.478 UI in Q.12)
    divide(40'd1 << 36, 24'd4177920);       // delta/T_ref from four jumps at N = 16
    divide(40'd1000, 24'd1);
    divide(40'd5, 24'd7);
    divide(40'hff_ffff_ffff, 24'hff_ffff);
    for (int i = 0; i < 40; i++) begin
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      divide({8'd0, lfsr}, 24'(lfsr[23:0] >> (i % 20)) | 24'd1);
    end
    // a start while busy restarts with the new operands
    n = 40'd999; d = 24'd3; start = 1; edge_(); start = 0; repeat (10) edge_();
    divide(40'd123456, 24'd321);
    $display("%s tb_div_serial (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
