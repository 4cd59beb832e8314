// counter_behav: integer counter behaviour for the loop's settling run
// q taken on the first DCO falling edge after rrd rises, T_CQ later
`timescale 1ps/1fs
module counter_behav #(
  parameter real T_CQ = 20.0      // falling edge to q, ps
) (
  // deck bracket lists give the MSB first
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
