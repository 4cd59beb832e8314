// Loop gain with exact codes (design review L12): the wrapper in preset mode with the gear held
// off, a held TDC code giving phi_E = +0.2893 UI from the re-zero for 12 cycles, then -0.2124 UI;
// the tracking code of every cycle against codes worked out by hand from the presets
// (k = 250 MHz / 1.4 MHz, alpha = 368/4096, rho = 9/4096, T_ref/delta = 727.27, K_cf = 4.36,
// offsets 1.0): kp = k*alpha = 16.04, ki = k*rho = 0.392 tracking LSB per UI. The re-zero edge
// loads 16; a code reaches the filter one REF cycle after it is set (captured at REF's fall),
// so the step's first code comes on the next edge: 16 + 0.1135 n + 4.641 -> 21, 22 from n = 8;
// then 17.362 - 0.0833 m - 3.408 -> 14, 13 from m = 5. With kp doubled the first code would
// read 25, with ki doubled the fourth 22.
`timescale 1ps/1fs
module tb_filter_codes;
  logic ref_ck = 0;
  logic [3:0] m; logic [5:1] qm; logic [7:0] qr; logic [4:0] q;
  wire [14:0] hi; wire [31:0] lo;
  int fails = 0, checks = 0, code;
  int expect_codes [26] = '{16, 21, 21, 21, 21, 21, 21, 21, 22, 22, 22, 22, 22,
                            14, 14, 14, 14, 14, 13, 13, 13, 13, 13, 13, 13, 13};

  adpll_cosim #(.MODE(1), .GEAR_OFF(1), .FCW(16), .TRK(16)) dut (
    .din({ref_ck, 1'b1, m, qm, qr, q}), .dout_hi(hi), .dout_lo(lo));

  task automatic set_code(int C, int fv);
    int P = C / 5, cs = C % 5;
    for (int k = 1; k <= 5; k++) qm[k] = 1'((k % 2) ^ ((P + ((k <= cs) ? 1 : 0)) % 2));
    m  = 4'(P) ^ (4'(P) >> 1);
    qr = 8'((1 << fv) - 1);
  endtask

  always #2000 ref_ck = ~ref_ck;

  initial begin
    set_code(8, 2); q = 0;
    for (int k = 0; k < 28; k++) begin
      @(posedge ref_ck);
      q = 5'(16 * k);
      if (k < 14) set_code(8, 2); else set_code(3, 1);
      @(negedge ref_ck); #10;
      if (k >= 2) begin
        code = dut.u_ctrl.fine;
        checks++;
        if (code != expect_codes[k - 2] || $countones(lo[32:1]) != code || dut.u_ctrl.gear !== 1'b0) begin
          fails++;
          $display("FAIL filter-code cycle %0d: code %0d (lines %0d, gear %b), expected %0d", k, code,
                   $countones(lo[32:1]), dut.u_ctrl.gear, expect_codes[k - 2]);
        end
      end
    end
    $display("%s tb_filter_codes (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
