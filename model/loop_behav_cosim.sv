// loop_behav_cosim: the loop model's digital part for d_cosim
// REF with its phase steps, behavioural TDC and counter, the loop logic
`timescale 1ps/1fs
module loop_behav_cosim #(
  parameter int  MODE = 1, FCW = 16, BAND = 32, ACQ = 16, TRK = 16,
  parameter real K_CF = 4.36,
  parameter real OFF_C0P0 = 1.0, OFF_C0P1 = 1.0, OFF_C1P0 = 1.0, OFF_C1P1 = 1.0,
  parameter real OFF_C2P0 = 1.0, OFF_C2P1 = 1.0, OFF_C3P0 = 1.0, OFF_C3P1 = 1.0,
  parameter real OFF_C4P0 = 1.0, OFF_C4P1 = 1.0, OFF_R0 = 0.0,
  parameter real T_REF_DELTA = 727.2727, K_DCO_HZ = 1.4e6, F_REF_HZ = 250.0e6,
  parameter real ALPHA = 0.08984375, RHO = 0.002197265625,
  parameter int  GEAR_MAX = 24, GEAR_OFF = 0,
  parameter real GEAR_THR_UI = 0.0, LOCK_THR_UI = 0.0625, LOL_THR_UI = 0.25,
  parameter int  START_CYC = 2, FINE_EN = 1, BIAS_CYC = 8, SETTLE_CYC = 2,
  parameter real ACQ_RATIO = 17.14, K_MIN = 16.0, K_MAX = 4000.0, REACH_UI = 0.5,
  parameter LOG = "", CAL_LOG = "",
  parameter real T_S = 24.0, DELTA = 5.5, M_FAST = 8.0,
  parameter real TDC_OFF_C0P0 = 0.95, TDC_OFF_C0P1 = 0.95, TDC_OFF_C1P0 = 0.95,
  parameter real TDC_OFF_C1P1 = 0.95, TDC_OFF_C2P0 = 0.95, TDC_OFF_C2P1 = 0.95,
  parameter real TDC_OFF_C3P0 = 0.95, TDC_OFF_C3P1 = 0.95, TDC_OFF_C4P0 = 0.95,
  parameter real TDC_OFF_C4P1 = 0.95, TDC_OFF_R0 = 0.0,
  parameter real T_START = 20.0, T_RT = 15.0, T_SU = 0.0, T_LAG = 6.0,
  parameter real T_REF0 = 1000.0, RST_PS = 200.0,
  parameter real STEP_UI = 0.0,
  parameter int  STEP_CYC = 0, STEP_EVERY = 0, STEP_N = 0, STEP_AFTER_LOCK = 0,
  parameter STEP_LOG = "",
  parameter MODEL_LOG = "",
  // per-word table and the power manager's word requests, passed to the wrapper
  parameter int  FILL = 0,
  parameter int  TBL_BAND_8 = 32, TBL_BAND_9 = 32, TBL_BAND_10 = 32, TBL_BAND_11 = 32, TBL_BAND_12 = 32,
  parameter int  TBL_BAND_13 = 32, TBL_BAND_14 = 32, TBL_BAND_15 = 32, TBL_BAND_16 = 32,
  parameter int  TBL_ACQ_8 = 16, TBL_ACQ_9 = 16, TBL_ACQ_10 = 16, TBL_ACQ_11 = 16, TBL_ACQ_12 = 16,
  parameter int  TBL_ACQ_13 = 16, TBL_ACQ_14 = 16, TBL_ACQ_15 = 16, TBL_ACQ_16 = 16,
  parameter int  TBL_TRK_8 = 16, TBL_TRK_9 = 16, TBL_TRK_10 = 16, TBL_TRK_11 = 16, TBL_TRK_12 = 16,
  parameter int  TBL_TRK_13 = 16, TBL_TRK_14 = 16, TBL_TRK_15 = 16, TBL_TRK_16 = 16,
  parameter int  REQ_N = 0, REQ_REL = 0,
  parameter int  REQ_CYC_0 = 0, REQ_CYC_1 = 0, REQ_CYC_2 = 0, REQ_CYC_3 = 0,
  parameter int  REQ_CYC_4 = 0, REQ_CYC_5 = 0, REQ_CYC_6 = 0, REQ_CYC_7 = 0,
  parameter int  REQ_WORD_0 = 16, REQ_WORD_1 = 16, REQ_WORD_2 = 16, REQ_WORD_3 = 16,
  parameter int  REQ_WORD_4 = 16, REQ_WORD_5 = 16, REQ_WORD_6 = 16, REQ_WORD_7 = 16,
  // with requests, the run ends once the last is answered and settled this many REF cycles
  parameter int  REQ_HOLD = 100
) (
  // deck bracket lists give a port's MSB first
  input  wire [31:0] din_ph,
  input  wire [23:0] din_per,
  // a d_cosim port of Icarus carries at most 32 bits
  output wire [13:0] dout_hi,
  output wire [31:0] dout_lo
);
  localparam real T_REF = 1.0e12 / F_REF_HZ;
  localparam real T_DCO = T_REF / FCW;

  wire [46:0] lo;   // the logic's outputs: en fine_en band acq trk lock lol

  // REF and reset
  reg ref_ck = 1'b0, rst_n;
  integer n = 0, ns, k0 = -1, i_st, fs = 0, sgn = 1, nreq = 0, held = 0;
  real t_next;
  reg done = 1'b0, steps_fin = 1'b0;
  function automatic integer steps_by(input integer e);   // phase steps at or before edge e
    integer i, k;
    k = 0;
    if (k0 >= 0) for (i = 0; i < STEP_N; i = i + 1) if (e >= k0 + i * STEP_EVERY) k = k + 1;
    return k;
  endfunction
  initial begin
    if (STEP_LOG != "") fs = $fopen(STEP_LOG, "w");
    if (STEP_N > 0 && STEP_CYC > 0) k0 = STEP_CYC;
  end
  initial begin rst_n = 1'b1; #2 rst_n = 1'b0; #(RST_PS - 2.0) rst_n = 1'b1; end   // high, then a falling edge: the reset acts
  initial begin
    #(T_REF0);
    forever begin
      ref_ck = 1'b1;
      #(T_REF / 2.0) ref_ck = 1'b0;
      n = n + 1;
      // steps placed after lock: from the first REF fall with the lock flag up, and with word
      // requests after the last is answered and settled
      if (k0 < 0 && STEP_N > 0 && STEP_AFTER_LOCK > 0 && lo[1] === 1'b1 && (REQ_N == 0 || held > 0)) begin
        k0 = n + STEP_AFTER_LOCK;
        // one way only: no step drives the code onto a rail
        sgn = (u_logic.fine >= 6'd16) ? 1 : -1;
      end
      if (k0 >= 0 && n == k0 && fs != 0)
        for (i_st = 0; i_st < STEP_N; i_st = i_st + 1)
          $fdisplay(fs, "step %0d %0d %0d", i_st, k0 + i_st * STEP_EVERY,
                    (STEP_CYC > 0) ? ((i_st % 2 == 0) ? 1 : -1) : sgn);
      if (k0 >= 0 && STEP_CYC == 0 && n == k0 + STEP_N * STEP_EVERY) begin
        steps_fin = 1'b1;
        if (fs != 0) begin $fdisplay(fs, "done %0d", n); $fflush(fs); end
      end
      // requests answered: the manager's last one seen by the logic, which is settled
      held = (nreq == REQ_N && u_logic.pm_ack == u_logic.pm_req && u_logic.settled === 1'b1) ? held + 1 : 0;
      if (REQ_N == 0) done = steps_fin;
      else done = (STEP_N == 0 || steps_fin) && held >= REQ_HOLD;
      ns = steps_by(n);
      t_next = T_REF0 + n * T_REF
             + ((STEP_CYC > 0) ? ((ns % 2 == 1) ? STEP_UI * T_DCO : 0.0) : sgn * ns * STEP_UI * T_DCO);
      #(t_next - $realtime);
    end
  end

  // the shim puts the inputs on the top's port nets, which a port connection may not pass on
  logic [31:0] ph_in = '0;
  logic [23:0] per_in = '0;
  always @(din_ph or din_per) begin ph_in = din_ph; per_in = din_per; end

  wire [3:0] m; wire [5:1] qm; wire [7:0] qr; wire [4:0] qc; wire rrd;

  tdc_behav #(.T_S(T_S), .DELTA(DELTA), .M_FAST(M_FAST),
              .OFF_C0P0(TDC_OFF_C0P0), .OFF_C0P1(TDC_OFF_C0P1), .OFF_C1P0(TDC_OFF_C1P0),
              .OFF_C1P1(TDC_OFF_C1P1), .OFF_C2P0(TDC_OFF_C2P0), .OFF_C2P1(TDC_OFF_C2P1),
              .OFF_C3P0(TDC_OFF_C3P0), .OFF_C3P1(TDC_OFF_C3P1), .OFF_C4P0(TDC_OFF_C4P0),
              .OFF_C4P1(TDC_OFF_C4P1), .OFF_R0(TDC_OFF_R0),
              .T_START(T_START), .T_RT(T_RT), .T_SU(T_SU), .T_LAG(T_LAG))
    u_tdc (.ref_ck(ref_ck), .en(lo[46]), .fine_en(lo[45]), .din_ph(ph_in), .din_per(per_in),
           .m(m), .qm(qm), .qr(qr), .q(qc), .rrd(rrd));

  adpll_cosim #(
    .MODE(MODE), .FCW(FCW), .BAND(BAND), .ACQ(ACQ), .TRK(TRK), .K_CF(K_CF),
    .OFF_C0P0(OFF_C0P0), .OFF_C0P1(OFF_C0P1), .OFF_C1P0(OFF_C1P0), .OFF_C1P1(OFF_C1P1),
    .OFF_C2P0(OFF_C2P0), .OFF_C2P1(OFF_C2P1), .OFF_C3P0(OFF_C3P0), .OFF_C3P1(OFF_C3P1),
    .OFF_C4P0(OFF_C4P0), .OFF_C4P1(OFF_C4P1), .OFF_R0(OFF_R0),
    .T_REF_DELTA(T_REF_DELTA), .K_DCO_HZ(K_DCO_HZ), .F_REF_HZ(F_REF_HZ),
    .ALPHA(ALPHA), .RHO(RHO), .GEAR_MAX(GEAR_MAX), .GEAR_OFF(GEAR_OFF),
    .GEAR_THR_UI(GEAR_THR_UI), .LOCK_THR_UI(LOCK_THR_UI), .LOL_THR_UI(LOL_THR_UI),
    .START_CYC(START_CYC), .FINE_EN(FINE_EN), .BIAS_CYC(BIAS_CYC), .SETTLE_CYC(SETTLE_CYC),
    .ACQ_RATIO(ACQ_RATIO), .K_MIN(K_MIN), .K_MAX(K_MAX), .REACH_UI(REACH_UI), .LOG(LOG),
    .CAL_LOG(CAL_LOG), .FILL(FILL),
    .TBL_BAND_8(TBL_BAND_8), .TBL_BAND_9(TBL_BAND_9), .TBL_BAND_10(TBL_BAND_10), .TBL_BAND_11(TBL_BAND_11),
    .TBL_BAND_12(TBL_BAND_12), .TBL_BAND_13(TBL_BAND_13), .TBL_BAND_14(TBL_BAND_14), .TBL_BAND_15(TBL_BAND_15),
    .TBL_BAND_16(TBL_BAND_16),
    .TBL_ACQ_8(TBL_ACQ_8), .TBL_ACQ_9(TBL_ACQ_9), .TBL_ACQ_10(TBL_ACQ_10), .TBL_ACQ_11(TBL_ACQ_11),
    .TBL_ACQ_12(TBL_ACQ_12), .TBL_ACQ_13(TBL_ACQ_13), .TBL_ACQ_14(TBL_ACQ_14), .TBL_ACQ_15(TBL_ACQ_15),
    .TBL_ACQ_16(TBL_ACQ_16),
    .TBL_TRK_8(TBL_TRK_8), .TBL_TRK_9(TBL_TRK_9), .TBL_TRK_10(TBL_TRK_10), .TBL_TRK_11(TBL_TRK_11),
    .TBL_TRK_12(TBL_TRK_12), .TBL_TRK_13(TBL_TRK_13), .TBL_TRK_14(TBL_TRK_14), .TBL_TRK_15(TBL_TRK_15),
    .TBL_TRK_16(TBL_TRK_16),
    .REQ_N(REQ_N), .REQ_REL(REQ_REL),
    .REQ_CYC_0(REQ_CYC_0), .REQ_CYC_1(REQ_CYC_1), .REQ_CYC_2(REQ_CYC_2), .REQ_CYC_3(REQ_CYC_3),
    .REQ_CYC_4(REQ_CYC_4), .REQ_CYC_5(REQ_CYC_5), .REQ_CYC_6(REQ_CYC_6), .REQ_CYC_7(REQ_CYC_7),
    .REQ_WORD_0(REQ_WORD_0), .REQ_WORD_1(REQ_WORD_1), .REQ_WORD_2(REQ_WORD_2), .REQ_WORD_3(REQ_WORD_3),
    .REQ_WORD_4(REQ_WORD_4), .REQ_WORD_5(REQ_WORD_5), .REQ_WORD_6(REQ_WORD_6), .REQ_WORD_7(REQ_WORD_7)
  ) u_logic (.din({ref_ck, rst_n, m, qm, qr, qc}), .dout_hi(lo[46:32]), .dout_lo(lo[31:0]));

  assign dout_hi = {done, ref_ck, lo[46], lo[44:34]};
  assign dout_lo = lo[33:2];

  // each word request as the manager makes it: "request i t_ps word" in the steps log
`ifndef SYNTHESIS
  always @(u_logic.pm_req) if ($realtime > 0.0) begin
    if (fs != 0) begin $fdisplay(fs, "request %0d %0.3f %0d", nreq, $realtime, u_logic.pm_word); $fflush(fs); end
    nreq = nreq + 1;
  end
`endif

  // model log: the DCO's phase at each REF rising edge, unwrapped
`ifndef SYNTHESIS
  integer fd = 0, nr = 0;
  real ph_unw = 0.0, ph_last = 0.0, dph;
  logic started = 1'b0;
  initial if (MODEL_LOG != "") fd = $fopen(MODEL_LOG, "w");
  always @(posedge ref_ck) begin
    #(3.0);
    if (fd != 0 && lo[46] === 1'b1 && u_tdc.tp > 0.0) begin
      dph = u_tdc.ph_r - ph_last;
      dph = dph - 256.0 * $floor(dph / 256.0);
      ph_unw = started ? ph_unw + dph : u_tdc.ph_r;
      ph_last = u_tdc.ph_r;
      started = 1'b1;
      $fdisplay(fd, "%0d %0.4f %0.9f %0.6f", nr, u_tdc.t_r, ph_unw, u_tdc.tp);
      $fflush(fd);
    end
    nr = nr + 1;
  end
`endif
endmodule
