// Register block: reset values (the defaults), write and read of every field with two patterns,
// unused addresses read 0, reset mid-run restores the defaults, status bits reach the bus after
// the two-flop synchroniser and not before.
`timescale 1ps/1fs
module tb_regs;
  logic bus_clk = 0, rst_n = 1, bus_we = 0;
  logic [5:0] bus_addr = 0;
  logic [31:0] bus_wdata = 0, bus_rdata;
  logic cfg_start, cfg_preset, cfg_gear_off, cfg_hold, cfg_coarse, cfg_acq_off, cfg_fill;
  logic [8:0][5:0] cfg_tbl_band, cfg_tbl_trk; logic [8:0][4:0] cfg_tbl_acq;
  logic st_settled = 0, st_req = 0, st_ack = 0; logic [4:0] st_word = 5'd11; logic [1:0] st_wstat = 2'd0;
  logic [4:0] cfg_fcw, cfg_acq; logic [5:0] cfg_band, cfg_trk;
  logic [11:0] cfg_alpha, cfg_rho; logic [7:0] cfg_gear_cyc, cfg_bias_cyc, cfg_start_cyc, cfg_settle_cyc;
  logic [3:0] cfg_gear_ps, cfg_gear_is;
  logic [15:0] cfg_lock_thr, cfg_lol_thr, cfg_k_min, cfg_k_max, cfg_reach, cfg_acq_ratio;
  logic [10:0] cfg_kcf; logic [27:0] cfg_tref_inv; logic [19:0] cfg_k;
  logic [9:0][9:0] cfg_off; logic [9:0] cfg_off_r0;
  logic [3:0] st_state = 4'd11, st_fail_cause = 4'd3;
  logic st_lock = 0, st_lol = 0, st_cal_fail = 0, st_cal_done = 0, st_gear = 0, st_gains = 0;
  logic [5:0] st_band = 6'd45, st_fine = 6'd17; logic [4:0] st_acq = 5'd9;
  logic [19:0] st_k = 20'd93649; logic [15:0] st_acq_ratio = 16'd4400; logic [27:0] st_tref = 28'd374345; logic [10:0] st_kcf = 11'd1206;
  logic signed [16:0] st_phi = -17'sd300;
  int fails = 0, checks = 0;

  adpll_regs dut(.*);

  localparam int NREG = 28;
  // address, reset value, writable mask; 0x13..0x1b the table entries of words 8..16
  logic [5:0]  addr [NREG] = '{6'h00, 6'h01, 6'h02, 6'h03, 6'h04, 6'h05, 6'h06, 6'h07, 6'h08,
                               6'h09, 6'h0a, 6'h0b, 6'h0c, 6'h0d, 6'h0e, 6'h0f, 6'h10, 6'h11, 6'h12,
                               6'h13, 6'h14, 6'h15, 6'h16, 6'h17, 6'h18, 6'h19, 6'h1a, 6'h1b};
  logic [31:0] rval [NREG] = '{32'h0, 32'd16, 32'h00101020, 32'h00090170, 32'h3118, 32'h04000100,
                               32'd1116, 32'd369099, 32'd45714, 32'h00400040, 32'h00400040,
                               32'h00400040, 32'h00400040, 32'h00400040, 32'h0, 32'h00020208,
                               32'h0fa00010, 32'd2048, 32'd4389, 32'h00101020, 32'h00101020, 32'h00101020,
                               32'h00101020, 32'h00101020, 32'h00101020, 32'h00101020, 32'h00101020,
                               32'h00101020};
  logic [31:0] mask [NREG] = '{32'h7f, 32'h1f, 32'h003f1f3f, 32'h0fff0fff, 32'hffff, 32'hffffffff,
                               32'h7ff, 32'h0fffffff, 32'hfffff, 32'h03ff03ff, 32'h03ff03ff,
                               32'h03ff03ff, 32'h03ff03ff, 32'h03ff03ff, 32'h3ff, 32'hffffff,
                               32'hffffffff, 32'hffff, 32'hffff, 32'h003f1f3f, 32'h003f1f3f, 32'h003f1f3f,
                               32'h003f1f3f, 32'h003f1f3f, 32'h003f1f3f, 32'h003f1f3f, 32'h003f1f3f,
                               32'h003f1f3f};

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic wr(logic [5:0] a, logic [31:0] v);
    bus_addr = a; bus_wdata = v; bus_we = 1; #5 bus_clk = 1; #5 bus_clk = 0; bus_we = 0;
  endtask
  logic [31:0] rv;
  task automatic rd(logic [5:0] a); bus_addr = a; #1 rv = bus_rdata; endtask
  task automatic tick(); #5 bus_clk = 1; #5 bus_clk = 0; endtask
  task automatic defaults(string tag);
    for (int i = 0; i < NREG; i++) begin
      rd(addr[i]);
      check({"reset-", tag}, rv == rval[i], $sformatf("address %h reads %h, default %h", addr[i], rv, rval[i]));
    end
  endtask

  initial begin
    #1 rst_n = 0; #1 rst_n = 1;
    defaults("power-up");
    check("reset-outputs", cfg_fcw == 16 && cfg_band == 32 && cfg_k == 45714 && cfg_off[7] == 64 &&
          !cfg_start && !cfg_preset && !cfg_gear_off, "configuration outputs differ from the defaults");
    foreach (addr[i]) wr(addr[i], 32'hffff_ffff);
    foreach (addr[i]) begin
      rd(addr[i]);
      check("write-ones", rv == mask[i], $sformatf("address %h reads %h, expected %h", addr[i], rv, mask[i]));
    end
    foreach (addr[i]) wr(addr[i], 32'ha5c3_5a3c ^ {4{2'b0, addr[i]}});
    foreach (addr[i]) begin
      rd(addr[i]);
      check("write-pattern", rv == ((32'ha5c3_5a3c ^ {4{2'b0, addr[i]}}) & mask[i]),
            $sformatf("address %h reads %h", addr[i], rv));
    end
    // fields land where the map says
    wr(6'h02, {10'b0, 6'd33, 3'b0, 5'd7, 2'b0, 6'd51});
    wr(6'h0b, {6'b0, 10'h2aa, 6'b0, 10'h155});
    wr(6'h00, 32'b1100101);
    wr(6'h15, {10'b0, 6'd29, 3'b0, 5'd3, 2'b0, 6'd60});
    check("fields", cfg_band == 51 && cfg_acq == 7 && cfg_trk == 33 && cfg_off[4] == 10'h155 &&
          cfg_off[5] == 10'h2aa && cfg_start && !cfg_preset && cfg_gear_off && !cfg_hold && cfg_acq_off &&
          cfg_fill && cfg_tbl_band[2] == 60 && cfg_tbl_acq[2] == 3 && cfg_tbl_trk[2] == 29,
          "a field is misplaced");
    rd(6'h1c); check("unused-1c", rv == 0, "address 1c reads non-zero");
    rd(6'h3f); check("unused-3f", rv == 0, "address 3f reads non-zero");
    // status: the bits pass two bus-clock flops
    st_lock = 1; st_cal_done = 1; st_gear = 1; st_settled = 1; st_wstat = 2'd2; st_ack = 1; st_gains = 1;
    tick();
    rd(6'h20); check("status-sync", (rv & 32'h7f) == 0, "status bits crossed in one flop");
    rd(6'h27); check("wstat-sync", rv == 32'd11, $sformatf("word status crossed in one flop: %h", rv));
    tick();
    rd(6'h20);
    check("status", rv == {3'b0, 5'd9, 2'b0, 6'd45, 4'd3, 4'd11, 1'b0, 7'b1111001}, $sformatf("status reads %h", rv));
    rd(6'h27); check("wstat", rv == {18'b0, 2'b10, 2'b0, 2'b10, 3'b0, 5'd11}, $sformatf("word status reads %h", rv));
    rd(6'h21); check("code", rv == 17, $sformatf("tracking code reads %0d", rv));
    rd(6'h22); check("cal-k", rv == 93649, $sformatf("k reads %0d", rv));
    rd(6'h23); check("cal-ratio", rv == 4400, $sformatf("ratio reads %0d", rv));
    rd(6'h24); check("phi", rv == {15'b0, 17'h1fed4}, $sformatf("phi reads %h", rv));
    rd(6'h25); check("cal-tref", rv == 374345, $sformatf("delta/T_ref reads %0d", rv));
    rd(6'h26); check("cal-kcf", rv == 1206, $sformatf("K_cf reads %0d", rv));
    // reset mid-run
    #3 rst_n = 0; #3 rst_n = 1;
    defaults("mid-run");
    $display("%s tb_regs (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
