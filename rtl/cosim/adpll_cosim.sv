// adpll_cosim -- adpll_ctrl for ngspice's d_cosim (Icarus): one input vector, one output vector.
//
// In the deck's instance, the first element of a bracket list is the vector's MSB:
//   din  (24): clk_ref rst_n m3 m2 m1 m0 qm5 qm4 qm3 qm2 qm1 qr7 .. qr0 q4 .. q0
//   dout (47): en fine_en band5 .. band0 acq4 .. acq0 trk31 .. trk0 lock lol
// ngspice's Icarus shim (ivlng) keeps a port's value in one 32-bit word, so a port wider than
// 32 bits is mapped wrongly (or hangs the run). The output vector is therefore two ports,
// dout_hi = dout[46:32] and dout_lo = dout[31:0]; the shim lists ports in declaration order,
// so the instance's output bracket list reads them as the one 47-bit vector above.
// Presets are physical numbers (parameters here, set with iverilog -P from a preset file);
// this wrapper turns them into the logic's fixed-point presets.
`timescale 1ps/1fs
module adpll_cosim #(
  parameter int  FCW         = 16,        // frequency command word N
  parameter int  BAND        = 32,        // preset band code (logic sense)
  parameter int  ACQ         = 16,        // preset acquisition code
  parameter int  TRK         = 16,        // preset tracking code, 0..32
  parameter real K_CF        = 4.36,      // t_s / delta
  parameter real OFF_C0P0    = 1.0,       // off(c, parity) in fine steps
  parameter real OFF_C0P1    = 1.0,
  parameter real OFF_C1P0    = 1.0,
  parameter real OFF_C1P1    = 1.0,
  parameter real OFF_C2P0    = 1.0,
  parameter real OFF_C2P1    = 1.0,
  parameter real OFF_C3P0    = 1.0,
  parameter real OFF_C3P1    = 1.0,
  parameter real OFF_C4P0    = 1.0,
  parameter real OFF_C4P1    = 1.0,
  parameter real OFF_R0      = 0.0,       // first-rotation offset, fine steps
  parameter real T_REF_DELTA = 727.2727,  // T_ref / delta
  parameter real K_DCO_HZ    = 1.4e6,     // DCO gain, Hz per tracking LSB, of the preset band
  parameter real F_REF_HZ    = 250.0e6,
  parameter real ALPHA       = 0.09765625,  // 2^-4 + 2^-5 + 2^-8
  parameter real RHO         = 0.00244140625, // 2^-9 + 2^-11
  parameter int  GEAR_MAX    = 24,        // acquisition gear: at most this many cycles
  parameter real GEAR_THR_UI = 0.0,       // ... or until |phi_E| is below this twice (0: off)
  parameter real LOCK_THR_UI = 0.0625,
  parameter real LOL_THR_UI  = 0.25,
  parameter int  START_CYC   = 2,         // REF cycles from reset to the re-zero
  parameter int  FINE_EN     = 1,
  parameter LOG              = ""         // when set: a line a REF cycle: n t/ps phi_E fine gear lock q D
) (
  input  wire [23:0] din,
  output wire [14:0] dout_hi,
  output wire [31:0] dout_lo
);
  function automatic int q(real x, real scale);   // round to nearest
    return (x >= 0.0) ? $rtoi(x * scale + 0.5) : -$rtoi(-x * scale + 0.5);
  endfunction

  localparam logic [99:0] OFFS = {
    10'(q(OFF_C4P1, 64.0)), 10'(q(OFF_C4P0, 64.0)), 10'(q(OFF_C3P1, 64.0)), 10'(q(OFF_C3P0, 64.0)),
    10'(q(OFF_C2P1, 64.0)), 10'(q(OFF_C2P0, 64.0)), 10'(q(OFF_C1P1, 64.0)), 10'(q(OFF_C1P0, 64.0)),
    10'(q(OFF_C0P1, 64.0)), 10'(q(OFF_C0P0, 64.0))};

  wire        clk_ref = din[23];
  // Reset: the input, or the start of the simulation (a port that ngspice has not yet
  // driven reads x or z; === makes that a reset, and por_n gives the reset its edge at t = 0).
  logic       por_n;
  initial begin por_n = 1'b0; #1 por_n = 1'b1; end
  wire        rst_n   = (din[22] === 1'b1) && por_n;
  wire [3:0]  m       = din[21:18];
  wire [5:1]  qm      = din[17:13];
  wire [7:0]  qr      = din[12:5];
  wire [4:0]  qcnt    = din[4:0];

  logic [5:0]  band;
  logic [4:0]  acq;
  logic [31:0] trk;
  logic en, fine_en, lock, lol, settled, cal_fail;
  logic signed [16:0] phi_e;
  logic [5:0] fine;

  adpll_ctrl #(
    .P_BAND(6'(BAND)), .P_ACQ(5'(ACQ)), .P_TRK(6'(TRK)),
    .P_KCF(11'(q(K_CF, 256.0))), .P_OFF(OFFS), .P_OFF_R0(10'(q(OFF_R0, 64.0))),
    .P_TREF_INV(28'(q(1.0 / T_REF_DELTA, 268435456.0))),
    .P_K(16'(q(F_REF_HZ / K_DCO_HZ, 256.0))),
    .P_ALPHA(12'(q(ALPHA, 4096.0))), .P_RHO(12'(q(RHO, 4096.0))),
    .P_GEAR_MAX(8'(GEAR_MAX)), .P_GEAR_THR(16'(q(GEAR_THR_UI, 4096.0))),
    .P_LOCK_THR(16'(q(LOCK_THR_UI, 4096.0))), .P_LOL_THR(16'(q(LOL_THR_UI, 4096.0))),
    .P_START_CYC(8'(START_CYC)), .P_FINE_EN(1'(FINE_EN)), .P_EN_RESET(1'b1)
  ) u_ctrl (
    .clk_ref(clk_ref), .rst_n(rst_n), .fcw(5'(FCW)), .m(m), .qm(qm), .qr(qr), .q(qcnt),
    .band(band), .acq(acq), .trk(trk), .en(en), .fine_en(fine_en), .lock(lock), .lol(lol),
    .settled(settled), .cal_fail(cal_fail), .phi_e(phi_e), .fine(fine));

  assign {dout_hi, dout_lo} = {en, fine_en, band, acq, trk, lock, lol};

  // Observation log for the model and transistor loops (simulation only, not part of the logic).
`ifndef SYNTHESIS
  integer fd = 0, ncyc = 0;
  real    phi_now;
  integer d_now, q_now;
  initial if (LOG != "") fd = $fopen(LOG, "w");
  always @(negedge clk_ref) if (fd != 0 && rst_n) begin
    phi_now = $itor(phi_e) / 4096.0;   // the values this edge acts on
    d_now   = u_ctrl.d;
    q_now   = qcnt;
    #1;                                // the codes it sets
    $fdisplay(fd, "%0d %0.3f %0.6f %0d %0d %0d %0d %0d", ncyc, $realtime, phi_now, fine,
              u_ctrl.gear, lock, q_now, d_now);
    $fflush(fd);
    ncyc = ncyc + 1;
  end
`endif
endmodule
