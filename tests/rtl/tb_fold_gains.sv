// fold_gains against the products written out at full width: every output, every cycle, for
// random inputs that change every cycle or hold for a few (gear, shifts, word, K_cf, k, gains),
// full-scale values included (kp + ki past 2^32, products past 2^64); the same registers
// with a wrong carry correction fail it.
`timescale 1ps/1fs
module tb_fold_gains;
  logic        clk = 1, rst_n = 1, gear = 0;
  logic [27:0] tref = 0;
  logic [4:0]  fcw = 0;
  logic [10:0] kcf = 0;
  logic [19:0] k = 0;
  logic [11:0] alpha = 0, rho = 0;
  logic [3:0]  gear_ps = 0, gear_is = 0;
  logic [27:0] inv_tdco;
  logic [31:0] kp, ki, kp_a, ki_a, ks_a;
  logic [47:0] kp_c, ki_c, ks_c, kp_c5, ki_c5, ks_c5;
  logic [37:0] kp_f, ki_f, ks_f;
  int fails = 0, checks = 0, seed = 11;

  fold_gains dut (.*);

  // the reference: each product at full width, as the registers were first written
  logic [27:0] e_inv_tdco;
  logic [30:0] e_inv_kcf;
  logic [31:0] e_kp, e_ki, e_kp_g, e_ki_g, e_ks_g, e_kp_a, e_ki_a, e_ks_a;
  logic [47:0] e_kp_c, e_ki_c, e_ks_c, e_kp_c5, e_ki_c5, e_ks_c5;
  logic [37:0] e_kp_f, e_ki_f, e_ks_f;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e_inv_tdco <= '0; e_inv_kcf <= '0; e_kp <= '0; e_ki <= '0; e_kp_g <= '0; e_ki_g <= '0;
      e_ks_g <= '0; e_kp_a <= '0; e_ki_a <= '0; e_ks_a <= '0; e_kp_c <= '0; e_ki_c <= '0;
      e_ks_c <= '0; e_kp_c5 <= '0; e_ki_c5 <= '0; e_ks_c5 <= '0; e_kp_f <= '0; e_ki_f <= '0;
      e_ks_f <= '0;
    end else begin
      e_inv_tdco <= 28'(64'(tref) * 64'(fcw));
      e_inv_kcf  <= 31'((64'(e_inv_tdco) * 64'(kcf) + 64'd128) >> 8);
      e_kp       <= 32'((64'(k) * 64'(alpha)) >> 4);
      e_ki       <= 32'((64'(k) * 64'(rho)) >> 4);
      e_kp_g     <= gear ? 32'(64'(e_kp) << gear_ps) : e_kp;
      e_ki_g     <= gear ? 32'(64'(e_ki) << gear_is) : e_ki;
      e_ks_g     <= 32'((gear ? 32'(64'(e_kp) << gear_ps) : e_kp) + (gear ? 32'(64'(e_ki) << gear_is) : e_ki));
      e_kp_a     <= e_kp_g;
      e_ki_a     <= e_ki_g;
      e_ks_a     <= e_ks_g;
      e_kp_c     <= 48'((80'(e_kp_g) * 80'(e_inv_kcf) + 80'd32768) >> 16);
      e_ki_c     <= 48'((80'(e_ki_g) * 80'(e_inv_kcf) + 80'd32768) >> 16);
      e_ks_c     <= 48'((80'(e_ks_g) * 80'(e_inv_kcf) + 80'd32768) >> 16);
      e_kp_c5    <= 48'((80'(e_kp_g) * 80'(e_inv_kcf) * 80'd5 + 80'd32768) >> 16);
      e_ki_c5    <= 48'((80'(e_ki_g) * 80'(e_inv_kcf) * 80'd5 + 80'd32768) >> 16);
      e_ks_c5    <= 48'((80'(e_ks_g) * 80'(e_inv_kcf) * 80'd5 + 80'd32768) >> 16);
      e_kp_f     <= 38'((80'(e_kp_g) * 80'(e_inv_tdco) + 80'd2097152) >> 22);
      e_ki_f     <= 38'((80'(e_ki_g) * 80'(e_inv_tdco) + 80'd2097152) >> 22);
      e_ks_f     <= 38'((80'(e_ks_g) * 80'(e_inv_tdco) + 80'd2097152) >> 22);
    end
  end

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; if (fails < 20) $display("FAIL %s: %s", name, msg); end
  endtask

  // a full-scale value one time in four
  function automatic logic [31:0] pick(int bits);
    logic [31:0] v;
    v = $urandom(seed);
    if ($urandom(seed) % 4 == 0) v = '1;
    return v & ((32'd1 << bits) - 1);
  endfunction

  initial begin
    #1 rst_n = 0;   // an edge: the asynchronous reset acts
    #1 rst_n = 1;
    for (int n = 0; n < 3000; n++) begin
      if (n % 3 == 0) begin
        tref = 28'(pick(28)); fcw = 5'(pick(5)); kcf = 11'(pick(11)); k = 20'(pick(20));
        alpha = 12'(pick(12)); rho = 12'(pick(12));
        gear_ps = 4'($urandom(seed)); gear_is = 4'($urandom(seed));
      end
      gear = $urandom(seed) % 2;
      #1 clk = 0; #1 clk = 1;
      check("fold_gains", {inv_tdco, kp, ki, kp_a, ki_a, ks_a, kp_c, ki_c, ks_c, kp_c5, ki_c5, ks_c5, kp_f, ki_f, ks_f}
                       == {e_inv_tdco, e_kp, e_ki, e_kp_a, e_ki_a, e_ks_a, e_kp_c, e_ki_c, e_ks_c, e_kp_c5, e_ki_c5, e_ks_c5, e_kp_f, e_ki_f, e_ks_f},
            $sformatf("cycle %0d: ks_c %h/%h ks_f %h/%h kp_c5 %h/%h inv_tdco %h/%h", n, ks_c, e_ks_c, ks_f, e_ks_f, kp_c5, e_kp_c5, inv_tdco, e_inv_tdco));
    end
    $display("%s tb_fold_gains (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
