// pi_filter: type-II PI filter in positional form
// clamping I to 0..FINE_MAX changes no code: I's step and the code share phi's sign
module pi_filter #(
  parameter int FINE_MAX = 32
) (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               load,
  input  logic signed [31:0] i_load,
  input  logic               run,
  input  logic               adj_en,
  input  logic signed [31:0] adj,
  output logic signed [55:0] base28,     // I (after adj) in Q.28, into the sums
  input  logic signed [55:0] x,
  input  logic signed [55:0] y,
  input  logic signed [55:0] yh,
  output logic [5:0]         fine,
  output logic signed [31:0] integ,
  output logic               at_rail
);
  localparam logic signed [31:0] TOP = 32'(FINE_MAX) <<< 16;

  logic signed [31:0] base;
  logic signed [43:0] xi, xs;
  logic inc_pos, inc_neg, hi, lo, hold;
  logic signed [27:0] code_y, code_h, code_i;
  logic signed [43:0] sum;    // the code before rounding, Q.16 (observation)

  assign base    = adj_en ? integ + adj : integ;
  assign base28  = 56'(base) <<< 12;
  assign xs      = 44'(x >>> 12);                     // I + inc, inc rounded to Q.16
  assign inc_pos = xs > 44'(base);
  assign inc_neg = xs < 44'(base);
  assign hi      = fine >= 6'(FINE_MAX);
  assign lo      = fine == 6'd0;
  assign hold    = (hi && inc_pos) || (lo && inc_neg);
  assign sum     = 44'(((hold ? yh : y) - 56'sd134217728) >>> 12);

  // both codes bounded, then the hold picks one
  function automatic logic signed [27:0] bound(input logic signed [55:0] v);
    logic signed [27:0] c;
    c = 28'(v >>> 28);
    if (c > 28'(FINE_MAX)) c = 28'(FINE_MAX);
    if (c < 0)             c = '0;
    return c;
  endfunction

  always_comb begin
    xi = hold ? 44'(base) : xs;
    if (xi > 44'(TOP)) xi = 44'(TOP);
    if (xi < 0)        xi = '0;
    code_y = bound(y);
    code_h = bound(yh);
    code_i = hold ? code_h : code_y;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= 32'(FINE_MAX / 2) <<< 16;
      fine  <= 6'(FINE_MAX / 2);
    end else if (load) begin
      integ <= i_load;
      fine  <= 6'(i_load >>> 16);
    end else if (run) begin
      integ <= 32'(xi);
      fine  <= 6'(code_i);
    end
  end

  assign at_rail = (fine == 6'd0) || (fine >= 6'(FINE_MAX));
endmodule
