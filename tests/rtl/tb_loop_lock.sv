// Closed loop in Icarus alone: loop_behav_cosim (behavioural retimer, TDC, counter and the
// logic) around a real-valued DCO with the Verilog-A model's equation, 3.996 GHz at the preset
// codes, started 0.25 UI late and 0.25 UI early (two instances). Checks that |phi_E| < 1/16 UI
// from cycle 12 on, that lock rises by cycle 46, and the tracking code that the frequency needs
// (18.86: 18..20).
`timescale 1ps/1fs
module loop_case #(parameter real ERR = 0.25, parameter string NAME = "late") (output bit done, output int fails, output int checks);
  initial begin fails = 0; checks = 0; done = 0; end
  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask

  logic ref_ck = 0, rst_n = 1;
  logic ck = 0;
  wire [12:0] hi; wire [31:0] lo;
  wire [44:0] dout = {hi, lo};
  wire [5:0] band = dout[43:38];
  wire [4:0] acq  = dout[37:33];
  wire [31:0] trk = dout[32:1];

  loop_behav_cosim #(.LOG("")) dut(.din({ref_ck, ck, rst_n}), .dout_hi(hi), .dout_lo(lo));

  // DCO: f = F_MID (1.03)^(band-32) (1.006)^(acq-16) (1 + 350e-6 (trk-16)); the half period is
  // taken at each edge from the codes then.
  real ph0 = 0.0;
  real f, T, dt0;
  bit  ok;
  int  bad;
  bit  go = 0;
  initial begin
    ck = 0;
    wait (go);
    #(ph0);
    forever begin
      f = 3.996e9 * (1.03 ** ($itor(band) - 32.0)) * (1.006 ** ($itor(acq) - 16.0))
          * (1.0 + 350e-6 * ($itor($countones(trk)) - 16.0));
      #(0.5e12 / f) ck = ~ck;
    end
  end
  always #2000 ref_ck = ~ref_ck;   // 250 MHz, first rising edge at 2 ns

  real phis[$];
  always @(negedge ref_ck) if (rst_n) begin
    phis.push_back($itor(dut.u_logic.u_ctrl.phi_e) / 4096.0);
  end

  initial begin
    // The DCO's first edge
    // is placed so that the REF edge of the re-zero cycle (cycle 2, at 10 ns) sees the phase
    // error asked for: lock point dt = T/2 + 5 ps (T_START - T_RT), T = 250.25 ps.
    T = 1e12 / 3.996e9;
    dt0 = T / 2.0 + 5.0 + ERR * T;
    // ck starts low and toggles half a period after the start delay: rising edges at
    // ph0 + T/2 + kT, one of them at 10 ns + dt0.
    ph0 = 10000.0 + dt0 - T / 2.0;
    ph0 = ph0 - $floor(ph0 / T) * T;
    go = 1;
    #1 rst_n = 0; #1 rst_n = 1;
    repeat (46) @(negedge ref_ck);
    #10;
    begin
      ok = 1; bad = -1;
      for (int i = 12; i < phis.size(); i++) if (phis[i] > 0.0625 || phis[i] < -0.0625) begin ok = 0; bad = i; end
      check("start", phis[2] > 0.2 || phis[2] < -0.2, $sformatf("phi at the start %f", phis[2]));
      check("settled", ok, $sformatf("|phi_E| = %f at cycle %0d", bad >= 0 ? phis[bad] : 0.0, bad));
      check("lock", dut.u_logic.u_ctrl.lock === 1'b1, "lock not raised by cycle 46");
      check("code", dut.u_logic.u_ctrl.fine >= 18 && dut.u_logic.u_ctrl.fine <= 20,
            $sformatf("tracking code %0d", dut.u_logic.u_ctrl.fine));
      check("lol", dut.u_logic.u_ctrl.lol === 1'b0, "loss of lock raised");
    end
    $display("%s loop_lock_%s (%0d checks; phi at cycles 2..6: %f %f %f %f %f)", fails ? "FAIL" : "PASS",
             NAME, checks, phis[2], phis[3], phis[4], phis[5], phis[6]);
    done = 1;
  end
endmodule

module tb_loop_lock;
  bit d1, d2; int f1, f2, c1, c2;
  loop_case #(.ERR(0.25),  .NAME("late"))  u_late (.done(d1), .fails(f1), .checks(c1));
  loop_case #(.ERR(-0.25), .NAME("early")) u_early(.done(d2), .fails(f2), .checks(c2));
  initial begin
    wait (d1 && d2);
    $display("DONE");
    $finish;
  end
endmodule
