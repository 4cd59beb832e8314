// The d_cosim wrapper's word requests (REQ_* parameters) around the bench's DCO and the model's
// TDC: preset start at word 16 with the table's entries, request 8 at log cycle 150, then 16 on
// the 60th cycle after 8 settled (REQ_REL), then 20 (refused). The log (13 columns) must show
// each request on the cycle after its REF fall, settled falling on the next cycle, ack equal to
// req with settled high within 250 cycles at the word asked for, and the refusal answered at
// once with status 2 and the word kept.
`timescale 1ps/1fs
module tb_cosim_req;
  localparam string LOG = "tb_cosim_req.log";
  logic ref_ck = 1'b0, rst_n = 1'b0;
  wire [3:0] m; wire [5:1] qm; wire [7:0] qr; wire [4:0] q; wire rrd;
  wire [14:0] hi; wire [31:0] lo;
  wire [31:0] ph_q; wire [23:0] per_q;
  real drift = 0.0;
  int fails = 0, checks = 0;

  initial begin #200 rst_n = 1'b1; end
  initial begin #1000; forever begin ref_ck = 1'b1; #2000 ref_ck = 1'b0; #2000; end end

  adpll_cosim #(.MODE(1), .FCW(16), .BAND(54), .ACQ(26), .TRK(16), .K_DCO_HZ(1.44e6),
    .K_CF(24.0 / 5.5), .T_REF_DELTA(727.2727), .OFF_C0P0(0.95), .OFF_C0P1(0.95), .OFF_C1P0(0.95),
    .OFF_C1P1(0.95), .OFF_C2P0(0.95), .OFF_C2P1(0.95), .OFF_C3P0(0.95), .OFF_C3P1(0.95),
    .OFF_C4P0(0.95), .OFF_C4P1(0.95), .ACQ_RATIO(16.67), .LOG(LOG),
    .TBL_BAND_8(26), .TBL_ACQ_8(27), .TBL_BAND_16(54), .TBL_ACQ_16(26),
    .REQ_N(3), .REQ_REL(0), .REQ_CYC_0(150), .REQ_WORD_0(8), .REQ_CYC_1(0), .REQ_WORD_1(16),
    .REQ_CYC_2(0), .REQ_WORD_2(20))
    dut (.din({ref_ck, rst_n, m, qm, qr, q}), .dout_hi(hi), .dout_lo(lo));
  tdc_behav u_tdc (.ref_ck(ref_ck), .en(hi[14]), .fine_en(hi[13]), .din_ph(ph_q), .din_per(per_q),
    .m(m), .qm(qm), .qr(qr), .q(q), .rrd(rrd));
  dco_model u_dco (.en(hi[14]), .band(hi[12:7]), .acq(hi[6:2]), .trk({hi[1:0], lo[31:2]}),
    .drift_ppm(drift), .dvdd_mv(0.0), .dtemp_c(0.0), .ph_q(ph_q), .per_q(per_q));

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask

  // the log's columns
  int  n[$], wd[$], rq[$], ak[$], st[$], ws[$], lk[$];
  int  fd, k, c0, c3, c4, c5, c6, c7, c8, c9, c10, c11, c12, bad;
  real c1, c2;
  string line;
  int  t_req[$], t_ans[$];
  initial begin
    wait (dut.ncyc >= 700);
    #10;
    fd = $fopen(LOG, "r");
    bad = 0;
    check("log-open", fd != 0, "no log");
    while (fd != 0 && $fgets(line, fd)) begin
      k = $sscanf(line, "%d %f %f %d %d %d %d %d %d %d %d %d %d", c0, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, c11, c12);
      if (k != 13) bad++;
      else begin
        n.push_back(c0); lk.push_back(c5); wd.push_back(c8); rq.push_back(c9); ak.push_back(c10);
        st.push_back(c11); ws.push_back(c12);
      end
    end
    check("log-columns", bad == 0 && n.size() >= 600, $sformatf("%0d lines not of 13 columns, %0d read", bad, n.size()));
    for (int i = 1; i < n.size(); i++) if (rq[i] != rq[i - 1]) t_req.push_back(i);
    for (int i = 1; i < n.size(); i++) if (ak[i] != ak[i - 1]) t_ans.push_back(i);
    check("requests", t_req.size() == 3 && t_ans.size() == 3, $sformatf("%0d requests, %0d answers", t_req.size(), t_ans.size()));
    if (t_req.size() == 3 && t_ans.size() == 3) begin
      check("first-at", n[t_req[0]] == 151, $sformatf("request 0 shows at cycle %0d, not 151", n[t_req[0]]));
      for (int r = 0; r < 2; r++) begin
        int w;
        w = r == 0 ? 8 : 16;
        check($sformatf("settled-falls-%0d", r), st[t_req[r]] == 1 && st[t_req[r] + 1] == 0,
              $sformatf("settled %0d %0d on the first two cycles of the request", st[t_req[r]], st[t_req[r] + 1]));
        check($sformatf("answer-%0d", r), t_ans[r] - t_req[r] <= 250 && wd[t_ans[r]] == w && st[t_ans[r]] == 1 &&
              lk[t_ans[r]] == 1 && ws[t_ans[r]] == 0 && ak[t_ans[r]] == rq[t_ans[r]],
              $sformatf("after %0d cycles: word %0d settled %0d lock %0d status %0d", t_ans[r] - t_req[r],
                        wd[t_ans[r]], st[t_ans[r]], lk[t_ans[r]], ws[t_ans[r]]));
        for (int i = t_req[r]; i < t_ans[r]; i++)
          if (ws[i] == 0 && i > t_req[r] + 2) begin
            check($sformatf("in-progress-%0d", r), 0, $sformatf("status 0 at cycle %0d", n[i])); break;
          end
      end
      // REQ_CYC_1 = 0: at once after the answer (the manager waits only for ack)
      check("second-at", t_req[1] - t_ans[0] <= 1, $sformatf("request 1 %0d cycles after answer 0", t_req[1] - t_ans[0]));
      check("refused", t_ans[2] - t_req[2] <= 2 && ws[t_ans[2]] == 2 && wd[t_ans[2]] == 16 && st[t_ans[2]] == 1 &&
            st[t_req[2] + 1] == 1 && st[t_req[2] + 2] == 1,
            $sformatf("answer after %0d cycles, status %0d, word %0d", t_ans[2] - t_req[2], ws[t_ans[2]], wd[t_ans[2]]));
    end
    $display("%s tb_cosim_req (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
