// tdc_behav: retimer, TDC and counter as behaviour, for the loop model
// reads the DCO phase at the REF edge, so the analog time step can be coarse
`timescale 1ps/1fs
module tdc_behav #(
  parameter real T_S      = 24.0,   // ring stage delay
  parameter real DELTA    = 5.5,    // Vernier step
  parameter real M_FAST   = 8.0,    // fast-line margin m, mean over (c, parity)
  parameter real OFF_C0P0 = 0.95,   // the TDC's offsets off(c, parity), fine steps
  parameter real OFF_C0P1 = 0.95,
  parameter real OFF_C1P0 = 0.95,
  parameter real OFF_C1P1 = 0.95,
  parameter real OFF_C2P0 = 0.95,
  parameter real OFF_C2P1 = 0.95,
  parameter real OFF_C3P0 = 0.95,
  parameter real OFF_C3P1 = 0.95,
  parameter real OFF_C4P0 = 0.95,
  parameter real OFF_C4P1 = 0.95,
  parameter real OFF_R0   = 0.0,    // first rotation's offset, fine steps
  parameter real T_START  = 20.0,   // REF edge to the ring's start (input buffer, NAND)
  parameter real T_RT     = 15.0,   // retimer clock to rrd
  parameter real T_SU     = 0.0,    // REF edge to the retimer's decision point (buffer less setup)
  parameter real T_LAG    = 6.0,    // rotation counter's capture lag after a p5 toggle
  parameter real ADC_DLY  = 1.0,    // the deck's adc_bridge delay
  parameter real T_READ   = 2.5     // REF edge to the read of the latest phase sample
) (
  input  wire        ref_ck,
  input  wire        en,          // DCO running
  input  wire        fine_en,
  input  wire [31:0] din_ph,      // DCO phase, cycles modulo 256, Q8.24
  input  wire [23:0] din_per,     // DCO period, ns, Q2.22
  output reg  [3:0]  m,           // Gray rotation count
  output reg  [5:1]  qm,          // coarse taps
  output reg  [7:0]  qr,          // Vernier arbiters
  output reg  [4:0]  q,           // held DCO count
  output reg         rrd
);
  function automatic real off_of(input integer i);   // word 2c + parity
    case (i)
      0: return OFF_C0P0;  1: return OFF_C0P1;  2: return OFF_C1P0;  3: return OFF_C1P1;
      4: return OFF_C2P0;  5: return OFF_C2P1;  6: return OFF_C3P0;  7: return OFF_C3P1;
      8: return OFF_C4P0;  default: return OFF_C4P1;
    endcase
  endfunction

  localparam real off_mean = (OFF_C0P0 + OFF_C0P1 + OFF_C1P0 + OFF_C1P1 + OFF_C2P0 + OFF_C2P1
                             + OFF_C3P0 + OFF_C3P1 + OFF_C4P0 + OFF_C4P1) / 10.0;

  // latest sample of the phase (cycles), the period (ps) and its time
  real ph_k = 0.0, tp_k = 0.0, t_k = 0.0;
  always @(din_ph or din_per)
    if ((^{din_ph, din_per}) !== 1'bx) begin
      ph_k = real'(din_ph) / 16777216.0;
      tp_k = 1000.0 * real'(din_per) / 4194304.0;
      t_k  = $realtime - ADC_DLY;
    end

  initial begin m = 4'd0; qm = 5'b10101; qr = 8'd0; q = 5'd0; rrd = 1'b0; end

  // results of the conversion at the last REF edge (observation)
  real t_r = 0.0, ph_r = 0.0, tp = 0.0, t_rrd = 0.0;
  real ph1, e1, ph_rrd, t, r, mg;
  integer kf, cc, pp, c, f, k, pcap;
  logic [3:0] m_n; logic [5:1] qm_n; logic [7:0] qr_n;

  always @(posedge ref_ck) begin
    t_r = $realtime;
    #(T_READ);
    if (en === 1'b1 && tp_k > 0.0) begin
      tp     = tp_k;
      ph_r   = ph_k + (t_r - t_k) / tp;
      ph1    = ph_r + T_SU / tp;
      e1     = t_r + T_SU + ($ceil(ph1) - ph1) * tp;
      t_rrd  = e1 + tp + T_RT;
      ph_rrd = ph_r + (t_rrd - t_r) / tp;
      kf     = $rtoi($floor(ph_rrd - 0.5)) + 1;
      t      = t_rrd - t_r - T_START;
      if (t < 0.0) t = 0.0;
      cc     = $rtoi($floor(t / T_S));
      r      = t - cc * T_S;
      pp     = cc / 5;
      c      = cc % 5;
      if (pp > 15) pp = 15;
      // OFF_* and M_FAST: the TDC bench's transfer, not the logic's calibration
      mg     = M_FAST + (off_of(2 * c + pp % 2) - off_mean + ((pp == 0) ? OFF_R0 : 0.0)) * DELTA;
      f      = $rtoi($floor((r + mg) / DELTA));
      if (f > 8) f = 8;
      if (f < 0) f = 0;
      // rrd within T_LAG of a p5 toggle: P - 1 captured, the parity fix restores it
      pcap   = (c == 0 && pp > 0 && r < T_LAG) ? pp - 1 : pp;
      m_n    = 4'(pcap) ^ (4'(pcap) >> 1);
      for (k = 1; k <= 5; k = k + 1) qm_n[k] = (k % 2) ^ ((pp + ((k <= c) ? 1 : 0)) % 2);
      for (k = 0; k < 8; k = k + 1) qr_n[k] = (fine_en === 1'b1) && (k < f);
      rrd <= #(t_rrd - $realtime) 1'b1;
      rrd <= #(t_rrd - $realtime + 50.0) 1'b0;
      m   <= #(t_rrd - $realtime) m_n;
      qm  <= #(t_rrd - $realtime) qm_n;
      qr  <= #(t_rrd - $realtime) qr_n;
      q   <= #(t_rrd - $realtime) 5'(kf);
    end
  end
endmodule
