// sync2 -- two-flop synchroniser into the REF domain (falling edge, as the rest of the logic).
module sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic s1;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin s1 <= 1'b0; q <= 1'b0; end
    else begin s1 <= d; q <= s1; end
  end
endmodule
