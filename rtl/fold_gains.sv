// fold_gains: the folded gains' constants, one multiply between registers each
// ks = kp_g + ki_g modulo 2^32, so ks's products are kp's plus ki's less the carry
module fold_gains (
  input  logic        clk,        // REF, falling edge
  input  logic        rst_n,
  input  logic [27:0] tref,       // delta / T_ref, Q0.28
  input  logic [4:0]  fcw,
  input  logic [10:0] kcf,        // K_cf, Q3.8
  input  logic [19:0] k,          // Q12.8
  input  logic [11:0] alpha,      // Q0.12
  input  logic [11:0] rho,
  input  logic        gear,
  input  logic [3:0]  gear_ps,
  input  logic [3:0]  gear_is,
  output logic [27:0] inv_tdco,   // delta / T_DCO = N delta / T_ref, Q0.28
  output logic [31:0] kp,         // k alpha, k rho, Q16.16
  output logic [31:0] ki,
  output logic [31:0] kp_a,       // geared
  output logic [31:0] ki_a,
  output logic [31:0] ks_a,       // kp + ki, geared
  output logic [47:0] kp_c,       // times K_cf delta/T_DCO, Q.28 per coarse step
  output logic [47:0] ki_c,
  output logic [47:0] ks_c,
  output logic [47:0] kp_c5,      // five times that (a rotation)
  output logic [47:0] ki_c5,
  output logic [47:0] ks_c5,
  output logic [37:0] kp_f,       // times delta/T_DCO, Q.28 per 1/64 fine step
  output logic [37:0] ki_f,
  output logic [37:0] ks_f
);
  logic [30:0] inv_kcf;           // K_cf delta/T_DCO, Q3.28
  logic [31:0] kp_g, ki_g, ks_g;
  logic        ks_ov;             // carry of kp_g + ki_g
  logic [31:0] kp_gn, ki_gn;
  logic [32:0] ks_gn;

  // products in carry-save form, then one adder each
  logic [4:0][27:0]  r_tdco;
  logic [11:0][38:0] r_kcf;
  logic [11:0][31:0] r_kp, r_ki;
  logic [30:0][63:0] r_pc, r_ic;  // kp_g K_cf delta/T_DCO, ki_g ..., Q.44
  logic [27:0][59:0] r_pf, r_if;  // kp_g delta/T_DCO, ki_g ..., Q.50
  logic [27:0] s_tdco, c_tdco;
  logic [38:0] s_kcf, c_kcf;
  logic [31:0] s_kp, c_kp, s_ki, c_ki;
  logic [63:0] s_pc, c_pc, s_ic, c_ic, s_sc, c_sc, s_pc5, c_pc5, s_ic5, c_ic5, s_sc5, c_sc5;
  logic [59:0] s_pf, c_pf, s_if, c_if, s_sf, c_sf;
  logic [63:0] s_pcr, c_pcr, s_icr, c_icr, s_scr, c_scr;
  logic [59:0] s_pfr, c_pfr, s_ifr, c_ifr;
  logic [63:0] p_c, i_c, s_c, p_c5, i_c5, s_c5;
  logic [59:0] p_f, i_f, s_f;

  always_comb begin
    for (int i = 0; i < 5; i++) r_tdco[i] = fcw[i] ? 28'(tref << i) : 28'd0;
    for (int i = 0; i < 11; i++) r_kcf[i] = kcf[i] ? 39'(inv_tdco) << i : 39'd0;
    r_kcf[11] = 39'd128;
    for (int i = 0; i < 12; i++) begin
      r_kp[i] = alpha[i] ? 32'(k) << i : 32'd0;
      r_ki[i] = rho[i] ? 32'(k) << i : 32'd0;
    end
    for (int i = 0; i < 31; i++) begin
      r_pc[i] = inv_kcf[i] ? 64'(kp_g) << i : 64'd0;
      r_ic[i] = inv_kcf[i] ? 64'(ki_g) << i : 64'd0;
    end
    for (int i = 0; i < 28; i++) begin
      r_pf[i] = inv_tdco[i] ? 60'(kp_g) << i : 60'd0;
      r_if[i] = inv_tdco[i] ? 60'(ki_g) << i : 60'd0;
    end
  end

  csa_tree #(.N(5), .W(28))  u_tdco (.rows(r_tdco), .s(s_tdco), .c(c_tdco));
  csa_tree #(.N(12), .W(39)) u_kcf  (.rows(r_kcf), .s(s_kcf), .c(c_kcf));
  csa_tree #(.N(12), .W(32)) u_kp   (.rows(r_kp), .s(s_kp), .c(c_kp));
  csa_tree #(.N(12), .W(32)) u_ki   (.rows(r_ki), .s(s_ki), .c(c_ki));
  csa_tree #(.N(31), .W(64)) u_pc   (.rows(r_pc), .s(s_pc), .c(c_pc));
  csa_tree #(.N(31), .W(64)) u_ic   (.rows(r_ic), .s(s_ic), .c(c_ic));
  csa_tree #(.N(28), .W(60)) u_pf   (.rows(r_pf), .s(s_pf), .c(c_pf));
  csa_tree #(.N(28), .W(60)) u_if   (.rows(r_if), .s(s_if), .c(c_if));
  // ks's products: kp's + ki's - carry 2^32 x, the -x as ~x + 1
  csa_tree #(.N(6), .W(64)) u_sc (
    .rows({{63'd0, ks_ov}, ks_ov ? ~(64'(inv_kcf) << 32) : 64'd0, c_ic, s_ic, c_pc, s_pc}),
    .s(s_sc), .c(c_sc));
  csa_tree #(.N(6), .W(60)) u_sf (
    .rows({60'(ks_ov) | 60'd2097152, ks_ov ? ~(60'(inv_tdco) << 32) : 60'd0, c_if, s_if, c_pf, s_pf}),
    .s(s_sf), .c(c_sf));
  // five times: x + 4x, with the rounding
  csa_tree #(.N(5), .W(64)) u_pc5 (.rows({64'd32768, c_pc << 2, s_pc << 2, c_pc, s_pc}), .s(s_pc5), .c(c_pc5));
  csa_tree #(.N(5), .W(64)) u_ic5 (.rows({64'd32768, c_ic << 2, s_ic << 2, c_ic, s_ic}), .s(s_ic5), .c(c_ic5));
  csa_tree #(.N(5), .W(64)) u_sc5 (.rows({64'd32768, c_sc << 2, s_sc << 2, c_sc, s_sc}), .s(s_sc5), .c(c_sc5));
  // the others' rounding: half an output LSB
  csa_tree #(.N(3), .W(64)) u_pcr (.rows({64'd32768, c_pc, s_pc}), .s(s_pcr), .c(c_pcr));
  csa_tree #(.N(3), .W(64)) u_icr (.rows({64'd32768, c_ic, s_ic}), .s(s_icr), .c(c_icr));
  csa_tree #(.N(3), .W(64)) u_scr (.rows({64'd32768, c_sc, s_sc}), .s(s_scr), .c(c_scr));
  csa_tree #(.N(3), .W(60)) u_pfr (.rows({60'd2097152, c_pf, s_pf}), .s(s_pfr), .c(c_pfr));
  csa_tree #(.N(3), .W(60)) u_ifr (.rows({60'd2097152, c_if, s_if}), .s(s_ifr), .c(c_ifr));

  assign p_c  = s_pcr + c_pcr;
  assign i_c  = s_icr + c_icr;
  assign s_c  = s_scr + c_scr;
  assign p_c5 = s_pc5 + c_pc5;
  assign i_c5 = s_ic5 + c_ic5;
  assign s_c5 = s_sc5 + c_sc5;
  assign p_f  = s_pfr + c_pfr;
  assign i_f  = s_ifr + c_ifr;
  assign s_f  = s_sf + c_sf;

  assign kp_gn = gear ? 32'(kp << gear_ps) : kp;
  assign ki_gn = gear ? 32'(ki << gear_is) : ki;
  assign ks_gn = 33'(kp_gn) + 33'(ki_gn);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inv_tdco <= '0; inv_kcf <= '0;
      kp <= '0; ki <= '0; kp_g <= '0; ki_g <= '0; ks_g <= '0; ks_ov <= 1'b0;
      kp_a <= '0; ki_a <= '0; ks_a <= '0;
      kp_c <= '0; ki_c <= '0; ks_c <= '0; kp_c5 <= '0; ki_c5 <= '0; ks_c5 <= '0;
      kp_f <= '0; ki_f <= '0; ks_f <= '0;
    end else begin
      inv_tdco <= s_tdco + c_tdco;
      // Q0.28 * Q3.8 = Q3.36 -> Q3.28
      inv_kcf  <= 31'((s_kcf + c_kcf) >> 8);
      // Q12.8 * Q0.12 = Q12.20 -> Q16.16
      kp       <= (s_kp + c_kp) >> 4;
      ki       <= (s_ki + c_ki) >> 4;
      kp_g     <= kp_gn;
      ki_g     <= ki_gn;
      ks_g     <= ks_gn[31:0];
      ks_ov    <= ks_gn[32];
      kp_a     <= kp_g;
      ki_a     <= ki_g;
      ks_a     <= ks_g;
      // Q16.16 * Q3.28 = Q.44 per coarse step -> Q.28
      kp_c     <= p_c[63:16];
      ki_c     <= i_c[63:16];
      ks_c     <= s_c[63:16];
      kp_c5    <= p_c5[63:16];
      ki_c5    <= i_c5[63:16];
      ks_c5    <= s_c5[63:16];
      // Q16.16 * Q0.28 = Q.44 per fine step = Q.50 per 1/64 step -> Q.28
      kp_f     <= p_f[59:22];
      ki_f     <= i_f[59:22];
      ks_f     <= s_f[59:22];
    end
  end
endmodule
