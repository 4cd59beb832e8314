// Acquisition step ratio of a cold start (wrapper MODE 0 around the logic bench's DCO): at
// words 16 and 8 with the tt-like banks (1.5 ps an acquisition LSB, 0.09 ps a tracking unit:
// 16.67) and at word 16 with 2.4 ps acquisition LSBs (26.67); each within 1.5% when the code
// density starts. The coarse-mode 16-cycle measurement read 17.14 for 16.67 (+2.8%).
`timescale 1ps/1fs
module ratio_case #(parameter string NAME = "w16", parameter int FCW = 16,
  parameter real WACQ = 1.5, parameter real WTRK = 0.09, parameter int N_CYC = 1500)
  (output bit done, output int fails, output int checks);
  initial begin fails = 0; checks = 0; done = 0; end
  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s %s: %s", NAME, name, msg); end
    else $display("PASS %s %s", NAME, name);
  endtask

  wire [13:0] hi; wire [31:0] lo;
  wire [31:0] ph_q; wire [23:0] per_q;
  real drift = 0.0;
  loop_behav_cosim #(.MODE(0), .FCW(FCW), .K_CF(24.0 / 5.5), .T_REF_DELTA(727.2727),
    .OFF_C0P0(0.95), .OFF_C0P1(0.95), .OFF_C1P0(0.95), .OFF_C1P1(0.95), .OFF_C2P0(0.95),
    .OFF_C2P1(0.95), .OFF_C3P0(0.95), .OFF_C3P1(0.95), .OFF_C4P0(0.95), .OFF_C4P1(0.95), .LOG(""))
    dut (.din_ph(ph_q), .din_per(per_q), .dout_hi(hi), .dout_lo(lo));
  dco_model #(.WACQ(WACQ), .WTRK(WTRK))
    u_dco (.en(hi[11]), .band(hi[10:5]), .acq(hi[4:0]), .trk(lo), .drift_ppm(drift), .dvdd_mv(0.0), .dtemp_c(0.0), .ph_q(ph_q), .per_q(per_q));

  real r, want;
  int  n = 0;
  always @(negedge hi[12]) n++;
  initial begin
    want = WACQ / WTRK;
    wait (dut.u_logic.u_ctrl.u_seq.state == 4'd15 || dut.u_logic.u_ctrl.u_seq.state == 4'd12 || n >= N_CYC);
    r = $itor(dut.u_logic.u_ctrl.u_seq.ratio_cal) / 256.0;
    check("measured", dut.u_logic.u_ctrl.u_seq.state == 4'd15,
          $sformatf("code density not reached by cycle %0d (state %0d)", n, dut.u_logic.u_ctrl.u_seq.state));
    check("ratio", r > 0.985 * want && r < 1.015 * want,
          $sformatf("ratio %0.3f against the DCO's %0.3f", r, want));
    $display("NOTE %s ratio %0.3f (DCO %0.3f, %+0.2f%%) at cycle %0d", NAME, r, want, 100.0 * (r / want - 1.0), n);
    done = 1;
  end
endmodule

module tb_step_ratio;
  bit d1, d2, d3; int f1, f2, f3, c1, c2, c3;
  ratio_case #(.NAME("w16"))                          u1 (.done(d1), .fails(f1), .checks(c1));
  ratio_case #(.NAME("w8"), .FCW(8))                  u2 (.done(d2), .fails(f2), .checks(c2));
  ratio_case #(.NAME("w16-acq2.4"), .WACQ(2.4))       u3 (.done(d3), .fails(f3), .checks(c3));
  initial begin
    wait (d1 && d2 && d3);
    $display("DONE");
    $finish;
  end
endmodule
