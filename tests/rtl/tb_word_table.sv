// Per-word table: entries from the registers, one entry written; the first refresh after a load
// records the current word only; the drift at word 16 moves word N's integrator by 16/N times
// (8: twice, 12: 4/3), exactly to the Q.16 rounding, in both signs; acquisition steps with no
// net drift move nothing; an entry past 24 steps its acquisition code up by the ratio, one past
// 8 down, repeatedly until inside; busy only in the pass with a drift, a load cuts the others
// short; the refresh waits 64 cycles of rf_ok in a row.
`timescale 1ps/1fs
module tb_word_table;
  logic clk = 1, rst_n = 1, init = 0, wr = 0, rf_ok = 0, rf_base = 0;
  logic [8:0][5:0] ini_band, ini_trk;
  logic [8:0][4:0] ini_acq;
  logic [3:0] wr_w = 0, rd_w = 0;
  logic [5:0] wr_band = 0, rd_band, cur_band = 6'd56;
  logic [4:0] wr_acq = 0, rd_acq, cur_acq = 5'd14, n_cur = 5'd16;
  logic signed [27:0] wr_int = 0, rd_int;
  logic signed [31:0] cur_int = 32'sd16 <<< 16;
  logic [15:0] ratio = 16'd4267;      // 16.67
  logic busy;
  int fails = 0, checks = 0;
  real r;

  word_table dut(.*);

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic fall(); #1 clk = 0; #1 clk = 1; endtask
  function automatic real lsb(input logic signed [27:0] v); return $itor(v) / 65536.0; endfunction
  function automatic real ent(int w);
    return $itor(signed'(dut.e_int[w - 8])) / 65536.0;
  endfunction
  function automatic int eacq(int w); return dut.e_acq[w - 8]; endfunction
  // a refresh: rf_ok for 64 falls, then the pass
  task automatic refresh();
    rf_ok = 1; repeat (64) fall(); rf_ok = 0;
    repeat (400) begin if (!dut.run) break; fall(); end
  endtask

  initial begin
    r = $itor(ratio) / 256.0;
    for (int i = 0; i < 9; i++) begin ini_band[i] = 6'(20 + 4 * i); ini_acq[i] = 5'(10 + i); ini_trk[i] = 6'(12 + i); end
    #1 rst_n = 0; #1 rst_n = 1;
    init = 1; fall(); init = 0;
    begin
      bit ok;
      ok = 1;
      for (int i = 0; i < 9; i++) begin
        rd_w = 4'(i); #0.1;
        if (rd_band != 20 + 4 * i || rd_acq != 10 + i || rd_int != (28'(12 + i) <<< 16)) ok = 0;
      end
      check("init", ok, "an entry differs from the registers");
    end
    wr = 1; wr_w = 4'd3; wr_band = 6'd45; wr_acq = 5'd21; wr_int = 28'sd1000000; fall(); wr = 0;
    rd_w = 4'd3; #0.1;
    check("write", rd_band == 45 && rd_acq == 21 && rd_int == 1000000, $sformatf("entry 11 reads %0d %0d %0d", rd_band, rd_acq, rd_int));
    // the first refresh after a load records word 16 only
    rf_base = 1; fall(); rf_base = 0;
    cur_int = 32'sd20 <<< 16;
    refresh();
    check("base", eacq(16) == 14 && ent(16) == 20.0 && dut.e_band[8] == 56 && ent(8) == 12.0 && ent(12) == 16.0,
          $sformatf("16: %0d %0.3f, 8: %0.3f, 12: %0.3f", eacq(16), ent(16), ent(8), ent(12)));
    // 2 tracking LSBs down at word 16: word 8 twice that, word 12 4/3 of it
    cur_int = 32'sd18 <<< 16;
    refresh();
    check("drift-8", ent(8) > 12.0 - 4.0 - 1e-4 && ent(8) < 12.0 - 4.0 + 1e-4, $sformatf("word 8 at %0.5f", ent(8)));
    check("drift-12", ent(12) > 16.0 - 8.0 / 3.0 - 1e-4 && ent(12) < 16.0 - 8.0 / 3.0 + 1e-4, $sformatf("word 12 at %0.5f", ent(12)));
    check("drift-16", ent(16) == 18.0 && eacq(16) == 14, $sformatf("word 16 at %0.5f", ent(16)));
    check("drift-acq", eacq(8) == 10 && eacq(12) == 14, $sformatf("acquisition codes %0d %0d", eacq(8), eacq(12)));
    // 1.5 up: the other sign
    cur_int = 32'sd19 <<< 16 | 32'sd32768;
    refresh();
    check("drift-up", ent(8) > 11.0 - 1e-4 && ent(8) < 11.0 + 1e-4, $sformatf("word 8 at %0.5f", ent(8)));
    // an acquisition step and the integrator the other way: no drift
    cur_acq = 5'd15; cur_int = (32'sd19 <<< 16 | 32'sd32768) - (32'(ratio) <<< 8);
    refresh();
    check("acq-step", ent(8) > 11.0 - 1e-4 && ent(8) < 11.0 + 1e-4 && eacq(16) == 15, $sformatf("word 8 at %0.5f", ent(8)));
    // word 8's entry past 24: one step up, by the ratio
    cur_int = cur_int + (32'sd7 <<< 16);
    refresh();
    check("step-up", eacq(8) == 11 && ent(8) > 25.0 - r - 1e-3 && ent(8) < 25.0 - r + 1e-3,
          $sformatf("word 8: acq %0d at %0.4f", eacq(8), ent(8)));
    // 40 LSBs down at 16: word 8 80 down, five steps down over the passes that follow
    cur_int = cur_int - (32'sd40 <<< 16);
    rf_ok = 1; repeat (64) fall(); rf_ok = 0;
    fall();
    check("busy", busy, "not busy in the drift's pass");
    repeat (12) fall();
    check("not-busy", !busy && dut.run, $sformatf("busy %b run %b in the passes after", busy, dut.run));
    repeat (400) begin if (!dut.run) break; fall(); end
    check("steps-down", eacq(8) == 6 && ent(8) > 25.0 - r - 80.0 + 5.0 * r - 1e-3 && ent(8) < 25.0 - r - 80.0 + 5.0 * r + 1e-3 &&
          ent(8) >= 8.0 && ent(8) <= 24.0, $sformatf("word 8: acq %0d at %0.4f", eacq(8), ent(8)));
    // a load cuts the passes without drift short
    cur_int = cur_int + (32'sd40 <<< 16);
    rf_ok = 1; repeat (64) fall(); rf_ok = 0;
    repeat (12) fall();
    rf_base = 1; fall(); rf_base = 0;
    check("cut-short", !dut.run, "passes went on after a load");
    // 63 cycles, a break, 63 more: no refresh
    cur_int = 32'sd10 <<< 16;
    rf_ok = 1; repeat (63) fall(); rf_ok = 0; fall(); rf_ok = 1; repeat (63) fall(); rf_ok = 0; fall();
    check("timer", ent(16) != 10.0 && !dut.run, $sformatf("refreshed: word 16 at %0.3f", ent(16)));
    $display("%s tb_word_table (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
