// loop_behav_cosim -- the loop model's digital part for d_cosim: behavioural retimer, TDC and
// DCO counter (tdc_behav) around the loop logic (adpll_cosim, the same block as in the
// transistor loop). One input vector, one output vector; first element of a bracket list = MSB:
//   din  (3):  ref ck rst_n
//   dout (45): en band5 .. band0 acq4 .. acq0 trk31 .. trk0 rrd
// (as two ports, dout_hi = dout[44:32] and dout_lo = dout[31:0]: a d_cosim port of Icarus
// carries at most 32 bits; see rtl/cosim/adpll_cosim.sv)
// Parameters: the logic's presets (as adpll_cosim) and the TDC's (as tdc_behav).
`timescale 1ps/1fs
module loop_behav_cosim #(
  parameter int  FCW = 16, BAND = 32, ACQ = 16, TRK = 16,
  parameter real K_CF = 4.36,
  parameter real OFF_C0P0 = 1.0, OFF_C0P1 = 1.0, OFF_C1P0 = 1.0, OFF_C1P1 = 1.0,
  parameter real OFF_C2P0 = 1.0, OFF_C2P1 = 1.0, OFF_C3P0 = 1.0, OFF_C3P1 = 1.0,
  parameter real OFF_C4P0 = 1.0, OFF_C4P1 = 1.0, OFF_R0 = 0.0,
  parameter real T_REF_DELTA = 727.2727, K_DCO_HZ = 1.4e6, F_REF_HZ = 250.0e6,
  parameter real ALPHA = 0.09765625, RHO = 0.00244140625,
  parameter int  GEAR_MAX = 24,
  parameter real GEAR_THR_UI = 0.0, LOCK_THR_UI = 0.0625, LOL_THR_UI = 0.25,
  parameter int  START_CYC = 2, FINE_EN = 1,
  parameter real T_S = 24.0, DELTA = 5.5, M_FAST = 8.0, T_START = 20.0, T_RT = 15.0, T_LAG = 6.0,
  parameter LOG = "loop_behav.log"
) (
  input  wire [2:0]  din,
  output wire [12:0] dout_hi,
  output wire [31:0] dout_lo
);
  wire ref_ck = din[2], ck = din[1], rst_n = din[0];
  wire [3:0] m; wire [5:1] qm; wire [7:0] qr; wire [4:0] qc; wire rrd;
  wire [46:0] lo;   // en fine_en band acq trk lock lol

  tdc_behav #(.T_S(T_S), .DELTA(DELTA), .M_FAST(M_FAST), .T_START(T_START), .T_RT(T_RT),
              .T_LAG(T_LAG))
    u_tdc (.ref_ck(ref_ck), .ck(ck), .fine_en(lo[45]), .m(m), .qm(qm), .qr(qr), .q(qc), .rrd(rrd));

  adpll_cosim #(
    .FCW(FCW), .BAND(BAND), .ACQ(ACQ), .TRK(TRK), .K_CF(K_CF),
    .OFF_C0P0(OFF_C0P0), .OFF_C0P1(OFF_C0P1), .OFF_C1P0(OFF_C1P0), .OFF_C1P1(OFF_C1P1),
    .OFF_C2P0(OFF_C2P0), .OFF_C2P1(OFF_C2P1), .OFF_C3P0(OFF_C3P0), .OFF_C3P1(OFF_C3P1),
    .OFF_C4P0(OFF_C4P0), .OFF_C4P1(OFF_C4P1), .OFF_R0(OFF_R0),
    .T_REF_DELTA(T_REF_DELTA), .K_DCO_HZ(K_DCO_HZ), .F_REF_HZ(F_REF_HZ),
    .ALPHA(ALPHA), .RHO(RHO), .GEAR_MAX(GEAR_MAX), .GEAR_THR_UI(GEAR_THR_UI),
    .LOCK_THR_UI(LOCK_THR_UI), .LOL_THR_UI(LOL_THR_UI), .START_CYC(START_CYC),
    .FINE_EN(FINE_EN), .LOG(LOG)
  ) u_logic (.din({ref_ck, rst_n, m, qm, qr, qc}), .dout_hi(lo[46:32]), .dout_lo(lo[31:0]));

  assign {dout_hi, dout_lo} = {lo[46], lo[44:2], rrd};
endmodule
