// counter_behav -- behaviour of the integer counter (spice/dco_count.sp) for the loop's settling run.
//
//   cnt  += 1 on every DCO rising edge                       (5 bits, wraps at 32)
//   q     = cnt, taken on the first DCO falling edge after rrd rises, held until the next
// The capture follows the falling edge by T_CQ (the capture flops' clock-to-output delay).
// One input vector and one output vector for ngspice's d_cosim; first element = MSB:
//   din  (2): ck rrd
//   dout (5): q4 q3 q2 q1 q0
`timescale 1ps/1fs
module counter_behav #(
  parameter real T_CQ = 20.0      // falling edge to q, ps
) (
  input  wire [1:0] din,
  output reg  [4:0] dout
);
  wire ck  = din[1];
  wire rrd = din[0];

  reg [4:0] cnt = 5'd0;
  reg       armed = 1'b0;

  initial dout = 5'd0;

  // count
  always @(posedge ck) cnt <= cnt + 5'd1;

  // capture
  always @(posedge rrd) armed <= 1'b1;
  always @(negedge ck) if (armed) begin
    dout  <= #(T_CQ) cnt;
    armed <= 1'b0;
  end
endmodule
