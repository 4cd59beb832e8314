// per-word table and gains, against products taken here
`timescale 1ps/1fs
module tb_word_table;
  logic clk = 1, rst_n = 1, init = 0, rf_ok = 0, rf_base = 0, gear = 1'b0;
  logic [8:0][5:0] ini_band, ini_trk;
  logic [8:0][4:0] ini_acq;
  logic [4:0] n_cur = 5'd16, fcw = 5'd16;
  logic [19:0] k = 20'd45714;             // 178.57
  logic [27:0] tref = 28'd369099;         // 1/727.27
  logic [10:0] kcf = 11'd1116;            // 4.36
  logic [25:0] kci;
  logic [11:0] alpha = 12'd368, rho = 12'd9;
  logic [3:0] gear_ps = 4'd1, gear_is = 4'd3;
  logic [27:0] inv_tdco;
  logic [17:0] kp;
  logic [19:0] ki;
  logic gains_ok, inv_ok;
  logic fill_req = 0, fill_done, z_req = 0, z_done, load_req = 0, load_done;
  logic signed [23:0] fill_facc = 0, z_facc = 0, fill_x = 0;
  logic [19:0] fill_k = 0;
  logic [5:0] fill_band = 0, rd_band, cur_band = 6'd56;
  logic [4:0] fill_acq = 0, rd_acq, cur_acq = 5'd18;   // word 16's entry
  logic [19:0] z_k = 20'd45714;
  logic signed [31:0] z_code, rd_int, cur_int = 32'sd16 <<< 16;
  logic [15:0] ratio = 16'd4267;          // 16.67
  logic busy;
  int fails = 0, checks = 0;
  real r, kr, e;
  int fw_list[2] = '{16, 8};

  word_table dut(.*);

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic fall(); #1 clk = 0; #1 clk = 1; endtask
  function automatic bit near(real a, real b, real tol); return a > b - tol && a < b + tol; endfunction
  // an entry's integrator as stored: from the registers s / N, filled s N k / 2^16
  function automatic real ent(int w);
    if (dut.e_k[w - 8] == 0) return $itor(signed'(dut.e_s[w - 8])) / 256.0 / w;
    return $itor(signed'(dut.e_s[w - 8])) * w * $itor(dut.e_k[w - 8]) / 65536.0 / 65536.0;
  endfunction
  function automatic int eacq(int w); return dut.e_acq[w - 8]; endfunction
  task automatic wait_gains(); repeat (200) begin if (gains_ok) break; fall(); end endtask
  // the entry of word w through a load, then back at word 16
  task automatic load(int w);
    n_cur = 5'(w); fall(); wait_gains();
    load_req = 1; repeat (100) begin fall(); if (load_done) break; end load_req = 0;
  endtask
  // a refresh: rf_ok for 64 falls, then until the job ends
  task automatic refresh();
    rf_ok = 1; repeat (64) fall(); rf_ok = 0;
    repeat (100) begin if (!busy) break; fall(); end
  endtask

  initial begin
    r = $itor(ratio) / 256.0; kr = $itor(k) / 256.0;
    for (int i = 0; i < 9; i++) begin ini_band[i] = 6'(20 + 4 * i); ini_acq[i] = 5'(10 + i); ini_trk[i] = 6'(12 + i); end
    #1 rst_n = 0; #1 rst_n = 1;
    wait_gains();
    // gains at word 16: N delta/T_ref, k alpha (Q12.8), k rho (Q12.13), geared x2 and x8
    check("inv-16", dut.inv_tdco == 28'(369099 * 16), $sformatf("inv %0d", dut.inv_tdco));
    check("kci-16", kci == 26'((64'(369099 * 16) * 1116) >> 10), $sformatf("kci %0d", kci));
    check("kp-16", dut.kp0 == 20'((45714 * 368) >> 12) && dut.ki0 == 25'((45714 * 9) >> 7),
          $sformatf("kp0 %0d ki0 %0d", dut.kp0, dut.ki0));
    fall();
    check("geared-off", kp == 18'(dut.kp0) && ki == 20'(dut.ki0), $sformatf("kp %0d ki %0d", kp, ki));
    gear = 1; repeat (2) fall();
    check("gearing", !gains_ok, "gains_ok before the integral gear's third shift");
    fall();
    check("geared", gains_ok && kp == 18'(dut.kp0 << 1) && ki == 20'(dut.ki0 << 3), $sformatf("kp %0d ki %0d", kp, ki));
    gear = 0; fall();
    check("gear-off", gains_ok && kp == 18'(dut.kp0) && ki == 20'(dut.ki0), $sformatf("kp %0d ki %0d", kp, ki));
    // word 8: k four times, by (FCW/N)^2
    n_cur = 5'd8; fall();
    check("stale", !gains_ok, "gains_ok on the edge the word moved");
    wait_gains();
    check("k-8", dut.kw == 20'(4 * 45714) && dut.inv_tdco == 28'(369099 * 8), $sformatf("k(8) %0d inv %0d", dut.kw, dut.inv_tdco));
    n_cur = 5'd11; fall(); wait_gains();
    e = kr * 256.0 / 121.0;
    check("k-11", near($itor(dut.kw) / 256.0, e, 0.004), $sformatf("k(11) %f, expected %f", $itor(dut.kw) / 256.0, e));
    // entries from the registers (idle), read back through loads
    init = 1; repeat (9) fall(); init = 0;
    begin
      bit ok; ok = 1;
      for (int w = 8; w <= 16; w++) begin
        load(w);
        // I = s 2^20/N rounded: within 1e-4 tracking LSB
        if (rd_band != 20 + 4 * (w - 8) || rd_acq != 10 + w - 8 || !near($itor(rd_int) / 65536.0, 12.0 + w - 8, 1e-4)) ok = 0;
      end
      check("init", ok, "an entry differs from the registers");
    end
    // fill at word 11 with its own k (250, x = 2^30 / k): I = 16 + k facc / 16, facc = -0.75 UI
    n_cur = 5'd11; fall(); wait_gains();
    fill_facc = -24'sd3072; fill_band = 6'd45; fill_acq = 5'd21; fill_k = 20'd64000; fill_x = 24'sd16777;
    fill_req = 1;
    repeat (100) begin fall(); if (fill_done) break; end fill_req = 0;
    e = 16.0 + 250.0 * -0.75 / 16.0;
    check("fill", near(ent(11), e, 2e-3) && eacq(11) == 21 && dut.e_band[3] == 45 && dut.e_k[3] == 64000,
          $sformatf("entry 11: %0d %0d %f k %0d, expected %f", dut.e_band[3], eacq(11), ent(11), dut.e_k[3], e));
    check("fill-gains", gains_ok == 0, "gains_ok on the edge after word 11's k moved");
    wait_gains();
    check("k-11-own", dut.kw == 20'd64000, $sformatf("k(11) %0d after the fill", dut.kw));
    // entries from the registers again for the rule's checks below
    init = 1; repeat (9) fall(); init = 0;
    for (int w = 8; w <= 16; w++) load(w);
    // zero-error code: 8 + k facc / 64, facc = +0.5 UI
    z_facc = 24'sd2048; z_req = 1;
    repeat (100) begin fall(); if (z_done) break; end z_req = 0;
    check("z-code", near($itor(z_code) / 256.0, 8.0 + kr * 0.5 / 64.0, 0.01), $sformatf("z %f", $itor(z_code) / 256.0));
    // the first refresh after a load records word 16 only
    n_cur = 5'd16; fall(); wait_gains();
    rf_base = 1; fall(); rf_base = 0;
    cur_int = 32'sd20 <<< 16;
    refresh();
    check("base", eacq(16) == 18 && ent(16) == 20.0 && ent(8) == 12.0 && ent(12) == 16.0,
          $sformatf("16: %0d %0.3f, 8: %0.3f, 12: %0.3f", eacq(16), ent(16), ent(8), ent(12)));
    // 2 tracking LSBs down at word 16: word 8 twice that, word 12 4/3 of it
    cur_int = 32'sd18 <<< 16;
    refresh();
    check("drift-8", near(ent(8), 12.0 - 4.0, 1e-3), $sformatf("word 8 at %0.5f", ent(8)));
    check("drift-12", near(ent(12), 16.0 - 8.0 / 3.0, 1e-3), $sformatf("word 12 at %0.5f", ent(12)));
    check("drift-16", ent(16) == 18.0 && eacq(16) == 18, $sformatf("word 16 at %0.5f", ent(16)));
    check("drift-acq", eacq(8) == 10 && eacq(12) == 14, $sformatf("acquisition codes %0d %0d", eacq(8), eacq(12)));
    // 1.5 up: the other sign
    cur_int = 32'sd19 <<< 16 | 32'sd32768;
    refresh();
    check("drift-up", near(ent(8), 11.0, 1e-3), $sformatf("word 8 at %0.5f", ent(8)));
    // an acquisition step and the integrator the other way: no drift
    cur_acq = 5'd19; cur_int = (32'sd19 <<< 16 | 32'sd32768) - (32'(ratio) <<< 8);
    refresh();
    check("acq-step", near(ent(8), 11.0, 1e-3) && eacq(16) == 19 && near(ent(16), 19.5 - r, 1e-3),
          $sformatf("word 8 at %0.5f, word 16 at %0.5f", ent(8), ent(16)));
    // word 8 past 24 by a drift: its load steps one up, by the ratio
    cur_int = cur_int + (32'sd7 <<< 16);
    refresh();
    check("drifted", near(ent(8), 25.0, 1e-3) && eacq(8) == 10, $sformatf("word 8: acq %0d at %0.4f", eacq(8), ent(8)));
    load(8);
    check("step-up", rd_acq == 11 && near($itor(rd_int) / 65536.0, 25.0 - r, 1e-3),
          $sformatf("word 8 loads acq %0d at %0.4f", rd_acq, $itor(rd_int) / 65536.0));
    // 40 LSBs down at 16: word 8 (stored at acquisition 10, 25.0) 80 down, its load steps four down into 8..24
    n_cur = 5'd16; fall(); wait_gains();
    cur_int = cur_int - (32'sd40 <<< 16);
    rf_ok = 1; repeat (64) fall(); rf_ok = 0;
    fall();
    check("busy", busy, "not busy in the refresh");
    repeat (30) fall();
    check("not-busy", !busy, "busy after the refresh");
    load(8);
    check("steps-down", rd_acq == 6 && near($itor(rd_int) / 65536.0, 25.0 - 80.0 + 4.0 * r, 1e-3),
          $sformatf("word 8 loads acq %0d at %0.4f", rd_acq, $itor(rd_int) / 65536.0));
    // 63 cycles, a break, 63 more: no refresh
    n_cur = 5'd16; fall(); wait_gains();
    e = ent(16);
    cur_int = 32'sd10 <<< 16;
    rf_ok = 1; repeat (63) fall(); rf_ok = 0; fall(); rf_ok = 1; repeat (63) fall(); rf_ok = 0; fall();
    check("timer", ent(16) == e && !busy, $sformatf("refreshed: word 16 at %0.3f", ent(16)));
    // a filled table: k(16) = 178.57 and k(8) = 357.14, twice rather than four times; words 16
    // and 8 filled at facc 0 (I = 16)
    fill_facc = 0;
    foreach (fw_list[i]) begin
      n_cur = 5'(fw_list[i]); fall(); wait_gains();
      fill_k = (fw_list[i] == 8) ? 20'd91428 : 20'd45714;
      fill_x = (fw_list[i] == 8) ? 24'sd11744 : 24'sd23488;
      fill_band = 6'(fw_list[i] * 2); fill_acq = 5'd15; fill_req = 1;
      repeat (100) begin fall(); if (fill_done) break; end fill_req = 0;
    end
    n_cur = 5'd8; fall(); wait_gains();
    check("k-8-own", dut.kw == 20'd91428 && dut.kp0 == 20'((91428 * 368) >> 12), $sformatf("k(8) %0d kp0 %0d", dut.kw, dut.kp0));
    load(8);
    check("load-own", rd_acq == 15 && rd_band == 16 && near($itor(rd_int) / 65536.0, 16.0, 2e-3),
          $sformatf("word 8 loads band %0d acq %0d at %0.4f", rd_band, rd_acq, $itor(rd_int) / 65536.0));
    // locked at 16 (acquisition 15, integrator 16), then 2 tracking LSBs down: the same
    // fraction of frequency at word 8 is N k(8) / (16 k(16)) = 1 times as many LSBs
    n_cur = 5'd16; cur_acq = 5'd15; fall(); wait_gains();
    rf_base = 1; fall(); rf_base = 0;
    cur_int = 32'sd16 <<< 16; refresh();
    cur_int = 32'sd14 <<< 16; refresh();
    check("drift-own", near(ent(8), 14.0, 2e-2) && near(ent(16), 14.0, 2e-3),
          $sformatf("word 8 at %0.4f, word 16 at %0.4f", ent(8), ent(16)));
    load(8);
    check("load-drift", near($itor(rd_int) / 65536.0, 14.0, 2e-2), $sformatf("word 8 loads %0.4f", $itor(rd_int) / 65536.0));
    $display("%s tb_word_table (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
