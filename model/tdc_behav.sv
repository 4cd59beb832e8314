// tdc_behav -- behaviour of the retimer, the TDC and the DCO counter, for the loop model.
//
// Gives the same code fields as the transistor blocks (docs/design.md, "TDC: code definition"):
//   rrd : REF sampled on DCO rising edges by two flops: rises T_RT after the second DCO rising
//         edge that follows REF's rising edge (and falls likewise after REF falls);
//   q   : 5-bit count of DCO rising edges, captured on the first DCO falling edge after rrd rises;
//   TDC : t = rrd - REF - T_START is cut into C = floor(t / t_s) tap toggles (P = C div 5
//         rotations, c = C mod 5) and r = t - C t_s; the Vernier gives f = floor((r + m) / delta)
//         ones (0..8). Taps at rest p1..p5 = 1 0 1 0 1; tap k has toggled P + (k <= c) times.
//         When rrd falls within T_LAG after a p5 toggle the Gray counter has not counted it yet
//         (P - 1 is captured) and the decoder's parity fix restores it.
// Times in ps (timescale 1ps/1fs).
`timescale 1ps/1fs
module tdc_behav #(
  parameter real T_S     = 24.0,   // ring stage delay
  parameter real DELTA   = 5.5,    // Vernier step
  parameter real M_FAST  = 8.0,    // fast-line margin m
  parameter real T_START = 20.0,   // REF edge to the ring's start (input buffer, NAND)
  parameter real T_RT    = 15.0,   // retimer clock-to-output
  parameter real T_LAG   = 6.0     // rotation counter's capture lag after a p5 toggle
) (
  input  wire       ref_ck,
  input  wire       ck,         // DCO
  input  wire       fine_en,
  output reg  [3:0] m,          // Gray rotation count
  output reg  [5:1] qm,         // coarse taps
  output reg  [7:0] qr,         // Vernier arbiters
  output reg  [4:0] q,          // held DCO count
  output reg        rrd
);
  real t_ref = 0.0;
  reg  s1 = 1'b0;
  reg  armed = 1'b0;
  reg  [4:0] cnt = 5'd0;

  initial begin m = 4'd0; qm = 5'b10101; qr = 8'd0; q = 5'd0; rrd = 1'b0; end

  always @(posedge ref_ck) t_ref = $realtime;

  // Retimer: two flops on DCO rising edges.
  always @(posedge ck) begin
    s1  <= #(T_RT) ref_ck;
    rrd <= #(T_RT) s1;
  end

  // Counter: every DCO rising edge; capture on the first falling edge after rrd rises.
  always @(posedge ck) cnt <= cnt + 5'd1;
  always @(posedge rrd) armed = 1'b1;
  always @(negedge ck) if (armed) begin q <= cnt; armed = 1'b0; end

  // TDC conversion at rrd's rising edge; the fields hold until the next.
  integer cc, pp, c, f, k, pcap;
  real t, r;
  always @(posedge rrd) begin
    t  = $realtime - t_ref - T_START;
    if (t < 0.0) t = 0.0;
    cc = $rtoi(t / T_S);
    r  = t - cc * T_S;
    pp = cc / 5;
    c  = cc % 5;
    if (pp > 15) pp = 15;
    pcap = (c == 0 && pp > 0 && r < T_LAG) ? pp - 1 : pp;
    m  = 4'(pcap) ^ (4'(pcap) >> 1);
    for (k = 1; k <= 5; k = k + 1)
      qm[k] = (k % 2) ^ ((pp + ((k <= c) ? 1 : 0)) % 2);
    f  = $rtoi((r + M_FAST) / DELTA);
    if (f > 8) f = 8;
    if (f < 0) f = 0;
    for (k = 0; k < 8; k = k + 1) qr[k] = fine_en && (k < f);
  end
endmodule
