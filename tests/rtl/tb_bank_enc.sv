// Tracking encoder: `fine` ones from bit 0 up (a thermometer), every code 0..32; the analog
// lines (the complement, after the kit inverters) carry 32 - fine capacitors.
`timescale 1ps/1fs
module tb_bank_enc;
  logic [5:0] fine; logic [31:0] trk;
  int fails = 0, checks = 0;
  bank_enc #(.UNITS(32)) dut(.*);
  initial begin
    for (int v = 0; v <= 32; v++) begin
      logic [31:0] expect_t;
      fine = 6'(v); #1;
      expect_t = (v == 32) ? 32'hffff_ffff : ((32'd1 << v) - 32'd1);
      checks++;
      if (trk !== expect_t || $countones(~trk) != 32 - v) begin
        fails++; $display("FAIL thermometer: fine=%0d trk=%b", v, trk);
      end
    end
    // A larger code never sets fewer lines (monotonic, faster DCO).
    for (int v = 1; v <= 32; v++) begin
      logic [31:0] a;
      fine = 6'(v - 1); #1; a = trk; fine = 6'(v); #1;
      checks++;
      if ((a & ~trk) != 0 || $countones(trk) != $countones(a) + 1) begin
        fails++; $display("FAIL monotonic: %0d -> %0d", v - 1, v);
      end
    end
    $display("%s tb_bank_enc (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
