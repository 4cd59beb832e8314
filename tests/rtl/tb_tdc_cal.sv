// Offsets by code density: a synthetic sweep (t_s 24 ps, delta 5.5 ps, DCO period 250 ps, N 16,
// the interval falling 1/255.3 of the period a cycle and wrapping with one extra count) through a TDC with
// unequal offsets; K_cf within 2% and the filled bins' offsets within 0.12 fine steps of the TDC's, the bins at the
// wrap (C = 10 and 20, both c 0 with P even) keep their seed, done within 2000 cycles; with no
// slip it fails at its time-out.
`timescale 1ps/1fs
module tb_tdc_cal;
  logic clk = 1, rst_n = 1, start = 0, run = 0;
  logic [4:0] fcw = 5'd16, q = 0;
  logic [10:0] kcf_seed = 11'd1117;                  // 24 / 5.5 in Q3.8
  logic [10:0] kcf;
  logic fail_kcf;
  logic [9:0][9:0] off_seed;
  logic [6:0] cc; logic [2:0] c; logic par; logic [3:0] f;
  logic busy, done, fail, dv_start, dv_busy, dv_done;
  logic [9:0][9:0] off;
  logic [39:0] dv_n, dv_q; logic [23:0] dv_d;
  int fails = 0, checks = 0, n_done;
  real t, toff [10];

  tdc_cal dut(.*);
  div_serial #(.WN(40), .WD(24)) u_div (.clk(clk), .rst_n(rst_n), .start(dv_start), .n(dv_n),
    .d(dv_d), .busy(dv_busy), .done(dv_done), .q(dv_q));

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  // one conversion of the interval t (ps)
  task automatic convert(real tt);
    int C, j, fv;
    real r;
    C = $rtoi($floor(tt / 24.0)); r = tt - C * 24.0;
    j = 2 * (C % 5) + (C / 5) % 2;
    fv = $rtoi($floor((r + (toff[j] + 0.5) * 5.5) / 5.5));
    if (fv > 8) fv = 8;
    cc = 7'(C); c = 3'(C % 5); par = (C / 5) % 2; f = 4'(fv);
  endtask
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask

  initial begin
    toff = '{1.3, 0.6, 2.1, 0.9, 1.7, 0.4, 1.1, 2.4, 0.8, 1.5};
    for (int i = 0; i < 10; i++) off_seed[i] = 10'd64;
    #1 rst_n = 0; #1 rst_n = 1;
    t = 470.0; convert(t);
    start = 1; edge_(); start = 0; run = 1;
    n_done = -1;
    for (int k = 0; k < 2000 && n_done < 0; k++) begin
      t = t - 250.0 / 255.3;
      if (t < 240.0) begin t = t + 250.0; q = q + fcw + 5'd1; end else q = q + fcw;
      convert(t);
      edge_();
      if (done) n_done = k;
    end
    check("done", n_done > 0 && n_done < 2000 && !fail && !fail_kcf,
          $sformatf("done at cycle %0d, fail %b %b", n_done, fail, fail_kcf));
    $display("NOTE K_cf %0.4f", $itor(kcf) / 256.0);
    check("kcf", kcf > 11'd1095 && kcf < 11'd1139, $sformatf("K_cf %0.3f, the TDC's 4.364", $itor(kcf) / 256.0));
    // the wrap lies at 240 and 490 ps: bins C = 10 and C = 20, word 0 (c 0, P even)
    for (int j = 0; j < 10; j++) begin
      real got;
      got = $itor(signed'(off[j])) / 64.0;
      if (j == 0)
        check("seed-kept", off[j] == 10'd64, $sformatf("bin %0d at the wrap moved to %0.3f", j, got));
      else
        check("offset", got > toff[j] - 0.12 && got < toff[j] + 0.12,
              $sformatf("bin %0d: %0.3f, the TDC's %0.3f", j, got, toff[j]));
    end
    // no slip: the time-out fails it
    start = 1; edge_(); start = 0;
    for (int k = 0; k < 25000 && !fail; k++) begin q = q + fcw; edge_(); end
    check("timeout", fail && !busy, $sformatf("fail %b busy %b with no slip", fail, busy));
    $display("%s tb_tdc_cal (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
