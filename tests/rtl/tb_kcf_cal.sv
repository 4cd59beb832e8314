// K_cf by code density against TDCs of known t_s / delta
`timescale 1ps/1fs
module tb_kcf_cal;
  logic clk = 1, rst_n = 1, start = 0, run = 0;
  logic [4:0] fcw = 5'd16, q = 0;
  logic [10:0] kcf_seed, kcf;
  logic [9:0][9:0] off_seed, off;
  logic [6:0] cc; logic [2:0] c; logic par; logic [3:0] f;
  logic busy, done, fail, fail_kcf, dv_start, dv_busy, dv_done;
  logic [39:0] dv_n, dv_q; logic [23:0] dv_d;
  int fails = 0, checks = 0;
  real t, ts, dl, toff [10];

  tdc_cal dut(.*);
  div_serial #(.WN(40), .WD(24)) u_div (.clk(clk), .rst_n(rst_n), .start(dv_start), .n(dv_n),
    .d(dv_d), .busy(dv_busy), .done(dv_done), .q(dv_q));

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
    else $display("PASS %s", name);
  endtask
  // one conversion of the interval tt (ps): the model TDC's transfer, eight Vernier stages
  task automatic convert(real tt);
    int C, j, fv;
    real r;
    C = $rtoi($floor(tt / ts)); r = tt - C * ts;
    j = 2 * (C % 5) + (C / 5) % 2;
    fv = $rtoi($floor((r + (toff[j] + 0.5) * dl) / dl));
    if (fv > 8) fv = 8;
    if (fv < 0) fv = 0;
    cc = 7'(C); c = 3'(C % 5); par = (C / 5) % 2; f = 4'(fv);
  endtask
  task automatic edge_(); #1 clk = 0; #1 clk = 1; endtask

  // a sweep of period tp (ps): the interval falls by a and rises by b on alternate cycles
  // (b = 0: a steady fall), one extra count at each wrap down, one less at each wrap back up
  task automatic sweep(string name, real ts_, real dl_, real seed, real tp, real a, real b,
                       bit expect_fail, real lo, real hi);
    int n_done;
    real kc;
    ts = ts_; dl = dl_;
    kcf_seed = 11'($rtoi(seed * 256.0 + 0.5));
    t = 1.9 * tp; convert(t);
    start = 1; edge_(); start = 0; run = 1;
    n_done = -1;
    for (int k = 0; k < 4000 && n_done < 0 && !fail && !fail_kcf; k++) begin
      t = t - ((k % 2 == 0 || b == 0.0) ? a : -b);
      if (t < tp) begin t = t + tp; q = q + fcw + 5'd1; end
      else if (t >= 2.0 * tp) begin t = t - tp; q = q + fcw - 5'd1; end
      else q = q + fcw;
      convert(t);
      edge_();
      if (done) n_done = k;
    end
    run = 0;
    kc = $itor(kcf) / 256.0;
    if (expect_fail)
      check({name, "-range"}, fail_kcf && !done && !busy,
            $sformatf("fail_kcf %b done %b, K_cf %0.3f", fail_kcf, done, kc));
    else begin
      $display("NOTE %s: K_cf %0.4f after %0d cycles", name, kc, n_done);
      check(name, n_done > 0 && !fail_kcf && kc > lo && kc < hi,
            $sformatf("done at %0d, fail_kcf %b, K_cf %0.3f against %0.3f to %0.3f", n_done, fail_kcf, kc, lo, hi));
    end
  endtask

  initial begin
    toff = '{1.3, 0.6, 2.1, 0.9, 1.7, 0.4, 1.1, 2.4, 0.8, 1.5};
    for (int i = 0; i < 10; i++) off_seed[i] = 10'd64;
    #1 rst_n = 0; #1 rst_n = 1;
    // 24 / 5.5 = 4.364 at 4 GHz, the seed 4.36, the input 1/255.3 of the period a cycle: within 2%
    sweep("tt-4ghz", 24.0, 5.5, 4.36, 250.0, 250.0 / 255.3, 0.0, 0, 4.28, 4.45);
    // the same TDC at 2 GHz with a dithered code: steps of 2.9 ps down and 1.4 ps back
    sweep("tt-2ghz-dither", 24.0, 5.5, 4.36, 500.0, 2.9, 1.4, 0, 4.28, 4.45);
    // t_s / delta = 6.0 with the seed 4.36: the estimate follows the TDC, not the seed
    sweep("wide-bins", 30.0, 5.0, 4.36, 250.0, 250.0 / 255.3, 0.0, 0, 5.88, 6.12);
    // 35.2 / 10.4 = 3.385 (ss-like): three or four Vernier codes a bin
    sweep("ss-like", 35.2, 10.4, 4.36, 250.0, 250.0 / 255.3, 0.0, 0, 3.32, 3.45);
    // delta half the design's: 24 / 2.75 = 8.7, beyond twice the seed and Q3.8: cal fails
    sweep("fine-vernier", 24.0, 2.75, 4.36, 250.0, 250.0 / 255.3, 0.0, 1, 0.0, 0.0);
    // the seed 1.9 for a TDC of 4.364: more than twice the seed, cal fails
    sweep("low-seed", 24.0, 5.5, 1.9, 250.0, 250.0 / 255.3, 0.0, 1, 0.0, 0.0);
    $display("%s tb_kcf_cal (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
