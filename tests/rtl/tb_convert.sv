// Preset conversions (design review L9): the transistor loop's presets at tt, ss and ff (DCO and
// TDC bench figures, typed in) and the extremes of word 8..16 (ss at word 8: k = 1470; ff:
// T_ref/delta = 1230; offsets at -2.5 and +7.9 fine steps) reach the registers and the derived
// gains exactly: k alpha (Q12.8) and k rho (Q12.13) as the serial unit leaves them, and geared
// (the idle logic holds the gear on: alpha x2 in Q10.8, rho x8 in Q7.13).
// The old Q8.8 k would have stored ss's 365.8 as 109.8 and word 8's 1470.6 as 190.6.
`timescale 1ps/1fs
module conv_case #(
  parameter string NAME = "tt", parameter int FCW = 16, parameter real K_DCO_HZ = 1.4e6,
  parameter real K_CF = 4.36, parameter real T_REF_DELTA = 727.27,
  parameter real OFF_A = 1.0, parameter real OFF_B = 1.0, parameter real OFF_R0 = 0.0,
  parameter longint E_K = 0, E_KP = 0, E_KI = 0, E_KCF = 0, E_TREF = 0, E_INV = 0,
  parameter int E_OFF_A = 0, E_OFF_B = 0, E_OFF_R0 = 0
) (input logic ref_ck, input logic check_now, output int fails, output int checks);
  // E_KP, E_KI: k alpha and k rho in Q16.16
  wire [14:0] hi; wire [31:0] lo;
  adpll_cosim #(.MODE(1), .FCW(FCW), .K_DCO_HZ(K_DCO_HZ), .K_CF(K_CF), .T_REF_DELTA(T_REF_DELTA),
    .OFF_C0P0(OFF_A), .OFF_C0P1(OFF_A), .OFF_C1P0(OFF_A), .OFF_C1P1(OFF_A), .OFF_C2P0(OFF_A),
    .OFF_C2P1(OFF_A), .OFF_C3P0(OFF_A), .OFF_C3P1(OFF_A), .OFF_C4P0(OFF_A), .OFF_C4P1(OFF_B),
    .OFF_R0(OFF_R0)) dut (.din({ref_ck, 1'b1, 22'b0}), .dout_hi(hi), .dout_lo(lo));
  initial begin fails = 0; checks = 0; end
  task automatic chk(string what, longint got, longint want);
    checks++;
    if (got != want) begin fails++; $display("FAIL convert-%s %s: %0d, expected %0d", NAME, what, got, want); end
  endtask
  always @(posedge check_now) begin
    chk("k", dut.u_ctrl.cfg_k, E_K);
    chk("kp", dut.u_ctrl.u_tbl.kp0, E_KP >> 8);
    chk("ki", dut.u_ctrl.u_tbl.ki0, E_KI >> 3);
    chk("kp_geared", dut.u_ctrl.kp, (E_KP >> 8) << 1);
    chk("ki_geared", dut.u_ctrl.ki, (E_KI >> 3) << 3);
    chk("gains_ok", dut.u_ctrl.gains_ok, 1);
    chk("kcf", dut.u_ctrl.cfg_kcf, E_KCF);
    chk("tref_inv", dut.u_ctrl.cfg_tref_inv, E_TREF);
    chk("inv_tdco", dut.u_ctrl.inv_tdco, E_INV);
    chk("off_c0p0", dut.u_ctrl.cfg_off[0], E_OFF_A);
    chk("off_c4p1", dut.u_ctrl.cfg_off[9], E_OFF_B);
    chk("off_r0", dut.u_ctrl.cfg_off_r0, E_OFF_R0);
  end
endmodule

module tb_convert;
  logic ref_ck = 0, check_now = 0;
  int f[5], c[5];
  always #2000 ref_ck = ~ref_ck;
  conv_case #(.NAME("tt"), .FCW(16), .K_DCO_HZ(1.437e6), .K_CF(3.85), .T_REF_DELTA(717.08),
    .OFF_A(3.0016), .OFF_B(3.5048), .OFF_R0(0.1889), .E_K(44537), .E_KP(1024351), .E_KI(25052),
    .E_KCF(986), .E_TREF(374345), .E_INV(5989520), .E_OFF_A(192), .E_OFF_B(224), .E_OFF_R0(12))
    u_tt (ref_ck, check_now, f[0], c[0]);
  conv_case #(.NAME("ss"), .FCW(16), .K_DCO_HZ(0.6834e6), .K_CF(4.71), .T_REF_DELTA(615.0),
    .OFF_A(0.0), .OFF_B(0.0), .OFF_R0(0.0), .E_K(93649), .E_KP(2153927), .E_KI(52677),
    .E_KCF(1206), .E_TREF(436480), .E_INV(6983680), .E_OFF_A(0), .E_OFF_B(0), .E_OFF_R0(0))
    u_ss (ref_ck, check_now, f[1], c[1]);
  conv_case #(.NAME("ff"), .FCW(16), .K_DCO_HZ(1.584e6), .K_CF(4.71), .T_REF_DELTA(1227.0),
    .OFF_A(0.0), .OFF_B(0.0), .OFF_R0(0.0), .E_K(40404), .E_KP(929292), .E_KI(22727),
    .E_KCF(1206), .E_TREF(218774), .E_INV(3500384), .E_OFF_A(0), .E_OFF_B(0), .E_OFF_R0(0))
    u_ff (ref_ck, check_now, f[2], c[2]);
  conv_case #(.NAME("ss-word8"), .FCW(8), .K_DCO_HZ(0.17e6), .K_CF(4.3), .T_REF_DELTA(444.0),
    .OFF_A(-2.5), .OFF_B(-2.5), .OFF_R0(-2.5), .E_K(376471), .E_KP(8658833), .E_KI(211764),
    .E_KCF(1101), .E_TREF(604584), .E_INV(4836672), .E_OFF_A(864), .E_OFF_B(864), .E_OFF_R0(864))
    u_ss8 (ref_ck, check_now, f[3], c[3]);
  conv_case #(.NAME("ff-word16"), .FCW(16), .K_DCO_HZ(1.6e6), .K_CF(4.36), .T_REF_DELTA(1230.0),
    .OFF_A(7.9), .OFF_B(7.9), .OFF_R0(7.9), .E_K(40000), .E_KP(920000), .E_KI(22500),
    .E_KCF(1116), .E_TREF(218240), .E_INV(3491840), .E_OFF_A(506), .E_OFF_B(506), .E_OFF_R0(506))
    u_ff16 (ref_ck, check_now, f[4], c[4]);
  initial begin
    repeat (3) @(negedge ref_ck);
    #10 check_now = 1;
    #10;
    $display("%s tb_convert (%0d checks)", (f[0] + f[1] + f[2] + f[3] + f[4]) ? "FAIL" : "PASS",
             c[0] + c[1] + c[2] + c[3] + c[4]);
    $display("DONE");
    $finish;
  end
endmodule
