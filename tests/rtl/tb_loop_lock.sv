// Closed loop in Icarus alone, preset mode: loop_behav_cosim (REF, behavioural retimer, TDC and
// counter reading the DCO's phase, and the logic) around the logic bench's DCO (period model),
// 1000 ppm slow at the preset codes, started 0.25 UI late and 0.25 UI early (two instances).
// Checks |phi_E| < 1/16 UI from cycle 24 on, lock by cycle 60, no loss of lock, and the tracking
// code that the frequency needs (the DCO's zero-error code is 18.8: 18..20). A third instance
// starts cold (MODE 0: the wrapper's seeds, band and acquisition search, normalisation) and must
// hold |phi_E| < 1/16 UI over its last 64 of 2800 cycles with lock and no loss of lock.
`timescale 1ps/1fs
module loop_case #(parameter real ERR = 0.25, parameter string NAME = "late", parameter int MODE = 1,
  parameter int N_CYC = 60) (output bit done, output int fails, output int checks);
  initial begin fails = 0; checks = 0; done = 0; end
  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask

  // T at band 56, acq 16, trk 16 = 250 ps less 1000 ppm slow: T0 trimmed so.
  localparam real TP = 1e12 / 3.996e9;
  localparam real T0 = TP - (9.0 * 7 + 1.5 * 15 + 0.09 * 16);
  // lock point: the DCO's rising edge T/2 + T_START - T_RT = T/2 + 5 ps after REF; the phase is
  // set at 5 ns so that the edge after REF's rising edge 2 (9 ns) is ERR periods later than that.
  localparam real DT0 = TP / 2.0 + 5.0 + ERR * TP;
  localparam real PH0 = -((4000.0 + DT0) / TP) - $floor(-((4000.0 + DT0) / TP));

  wire [13:0] hi; wire [31:0] lo;
  wire [31:0] ph_q; wire [23:0] per_q;
  real drift = 0.0;

  loop_behav_cosim #(.MODE(MODE), .ALPHA(0.08984375), .RHO(0.002197265625), .BAND(56), .ACQ(16), .TRK(16), .K_DCO_HZ(1.437e6), .K_CF(24.0 / 5.5),
    .T_REF_DELTA(727.2727), .OFF_C0P0(0.95), .OFF_C0P1(0.95), .OFF_C1P0(0.95), .OFF_C1P1(0.95),
    .OFF_C2P0(0.95), .OFF_C2P1(0.95), .OFF_C3P0(0.95), .OFF_C3P1(0.95), .OFF_C4P0(0.95),
    .OFF_C4P1(0.95), .LOG(""))
    dut (.din_ph(ph_q), .din_per(per_q), .dout_hi(hi), .dout_lo(lo));
  dco_model #(.T0(T0), .PH0(PH0), .T_PH0(5000.0))
    u_dco (.en(hi[11]), .band(hi[10:5]), .acq(hi[4:0]), .trk(lo), .drift_ppm(drift), .dvdd_mv(0.0), .dtemp_c(0.0), .ph_q(ph_q), .per_q(per_q));

  real phis[$];
  // the phase error each edge acts on (the code captured at the fall before)
  always @(negedge hi[12]) if (dut.u_logic.rst_n) phis.push_back($itor(dut.u_logic.u_ctrl.phi_c) / 4096.0);

  bit ok; int bad;
  initial begin
    #(1000.0 + (N_CYC + 1) * 4000.0);
    ok = 1; bad = -1;
    for (int i = (MODE == 1) ? 24 : phis.size() - 64; i < phis.size(); i++)
      if (phis[i] > 0.0625 || phis[i] < -0.0625) begin ok = 0; bad = i; end
    if (MODE == 1) check("start", phis[2] > 0.2 || phis[2] < -0.2, $sformatf("phi at the start %f", phis[2]));
    check("settled", ok, $sformatf("|phi_E| = %f at cycle %0d", bad >= 0 ? phis[bad] : 0.0, bad));
    check("lock", dut.u_logic.u_ctrl.lock === 1'b1, $sformatf("lock not raised by cycle %0d", N_CYC));
    if (MODE == 1)
      check("code", dut.u_logic.u_ctrl.fine >= 18 && dut.u_logic.u_ctrl.fine <= 20,
            $sformatf("tracking code %0d", dut.u_logic.u_ctrl.fine));
    else
      check("calibrated", dut.u_logic.u_ctrl.u_seq.cal_done && !dut.u_logic.u_ctrl.cal_fail,
            "calibration not done");
    check("lol", dut.u_logic.u_ctrl.lol === 1'b0, "loss of lock raised");
    $display("%s loop_lock_%s (%0d checks; phi at cycles 2..6: %f %f %f %f %f)", fails ? "FAIL" : "PASS",
             NAME, checks, phis[2], phis[3], phis[4], phis[5], phis[6]);
    done = 1;
  end
endmodule

module tb_loop_lock;
  bit d1, d2, d3; int f1, f2, f3, c1, c2, c3;
  loop_case #(.ERR(0.25),  .NAME("late"))  u_late (.done(d1), .fails(f1), .checks(c1));
  loop_case #(.ERR(-0.25), .NAME("early")) u_early(.done(d2), .fails(f2), .checks(c2));
  loop_case #(.ERR(0.0), .NAME("cold"), .MODE(0), .N_CYC(2800)) u_cold(.done(d3), .fails(f3), .checks(c3));
  initial begin
    wait (d1 && d2 && d3);
    $display("DONE");
    $finish;
  end
endmodule
