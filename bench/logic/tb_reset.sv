// tb_reset: the logic's reset test, released on no particular edge
// a bit x or z at any sample counts once
`timescale 1ps/1fs
module tb_reset;
  logic ref_ck = 1'b0, rst_n = 1'bx, bus_clk = 1'b0, bus_we = 1'b0;
  logic [5:0] bus_addr = 6'h20;
  logic [31:0] bus_wdata = '0, bus_rdata;
  logic [3:0] m; logic [5:1] qm; logic [7:0] qr; logic [4:0] q; logic rrd;
  logic [5:0] band; logic [4:0] acq; logic [31:0] trk;
  logic en, fine_en, lock, lol, settled, cal_fail, pm_ack, pm_req = 1'b0;
  logic [4:0] pm_word = 5'd16, word; logic [1:0] wstat;
  logic signed [16:0] phi_e; logic [5:0] fine;
  wire [31:0] ph_q; wire [23:0] per_q;
  real drift = 0.0;

  always #2000 ref_ck = ~ref_ck;
  always #5000 bus_clk = ~bus_clk;

  adpll_ctrl u_ctrl (
    .clk_ref(ref_ck), .rst_n(rst_n), .bus_clk(bus_clk), .bus_we(bus_we), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata), .m(m), .qm(qm), .qr(qr), .q(q),
    .band(band), .acq(acq), .trk(trk), .en(en), .fine_en(fine_en), .lock(lock), .lol(lol),
    .settled(settled), .cal_fail(cal_fail), .pm_word(pm_word), .pm_req(pm_req), .pm_ack(pm_ack),
    .wstat(wstat), .word(word), .phi_e(phi_e), .fine(fine));
  tdc_behav u_tdc (.ref_ck(ref_ck), .en(en), .fine_en(fine_en), .din_ph(ph_q), .din_per(per_q),
    .m(m), .qm(qm), .qr(qr), .q(q), .rrd(rrd));
  dco_model u_dco (.en(en), .band(band), .acq(acq), .trk(trk), .drift_ppm(drift), .dvdd_mv(0.0), .dtemp_c(0.0), .ph_q(ph_q), .per_q(per_q));

  // every output, with its name
  localparam int NB = 6 + 5 + 32 + 6 + 32 + 17 + 6 + 8;
  wire [NB-1:0] outs = {band, acq, trk, en, fine_en, lock, lol, settled, cal_fail, bus_rdata, phi_e, fine,
                        pm_ack, wstat, word};
  function automatic string bit_name(int i);
    if (i == 7) return "pm_ack";
    if (i >= 5 && i < 7) return $sformatf("wstat[%0d]", i - 5);
    if (i < 5) return $sformatf("word[%0d]", i);
    i = i - 8;
    if (i >= NB - 6)  return $sformatf("band[%0d]", i - (NB - 6));
    if (i >= NB - 11) return $sformatf("acq[%0d]", i - (NB - 11));
    if (i >= NB - 43) return $sformatf("trk[%0d]", i - (NB - 43));
    if (i >= NB - 49) begin
      case (i - (NB - 49))
        5: return "en"; 4: return "fine_en"; 3: return "lock"; 2: return "lol"; 1: return "settled";
        default: return "cal_fail";
      endcase
    end
    if (i >= 23) return $sformatf("bus_rdata[%0d]", i - 23);
    if (i >= 6)  return $sformatf("phi_e[%0d]", i - 6);
    return $sformatf("fine[%0d]", i);
  endfunction

  bit [NB-1:0] bad = '0;
  bit armed = 0;
  int samples = 0;
  task automatic sample();
    if (!armed) return;
    samples++;
    for (int i = 0; i < NB; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1;
  endtask
  always @(posedge ref_ck or negedge ref_ck or posedge bus_clk) begin #10 sample(); end

  task automatic pulse(int len_ps);
    rst_n = 1'b0;
    #10 armed = 1; sample();
    #(len_ps - 10) rst_n = 1'b1;
    sample();
  endtask
  task automatic wr(logic [5:0] a, logic [31:0] v);
    @(negedge bus_clk); bus_addr = a; bus_wdata = v; bus_we = 1'b1;
    @(posedge bus_clk); #1 bus_we = 1'b0; bus_addr = 6'h20;
  endtask

  int n;
  initial begin
    #1 pulse(2999);                             // power-up: unknown state, reset from 1 ps
    wr(6'h00, 32'h1);                           // cold start
    wait (u_ctrl.state == 4'd2); #1500 pulse(1700);        // in the band search
    wr(6'h00, 32'h1);
    wait (u_ctrl.state == 4'd6); #37100 pulse(2500);       // in the gain measurement
    wr(6'h00, 32'h1);
    wait (u_ctrl.state == 4'd11); #200000 pulse(900);      // in tracking
    wr(6'h00, 32'h3);                           // preset start
    repeat (20) @(negedge ref_ck);
    #1000 pm_word = 5'd8; pm_req = ~pm_req;     // a word change
    wait (u_ctrl.state == 4'd10); #2300 pulse(1100);       // in its re-zero
    wr(6'h00, 32'h3);
    repeat (100) @(negedge ref_ck);
    n = 0;
    for (int i = 0; i < NB; i++) if (bad[i]) begin n++; $display("unknown: %s", bit_name(i)); end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", n);
    $display("DONE");
    $finish;
  end
endmodule
