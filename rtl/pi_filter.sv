// pi_filter: type-II PI filter in positional form, kp phi and ki phi from the phase error
// clamping I to 0..FINE_MAX changes no code: I's step and the code share phi's sign
module pi_filter #(
  parameter int FINE_MAX = 32
) (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               load,
  input  logic signed [31:0] i_load,     // Q.16
  input  logic               run,
  input  logic               adj_en,
  input  logic signed [31:0] adj,        // Q.16
  input  logic signed [16:0] phi,        // Q5.12 UI
  input  logic [17:0]        kp,         // Q10.8 tracking LSB per UI
  input  logic [19:0]        ki,         // Q7.13
  output logic [5:0]         fine,
  output logic signed [31:0] integ,      // Q.16
  output logic               at_rail
);
  localparam logic signed [31:0] TOP = 32'(FINE_MAX) <<< 16;

  logic signed [15:0] ph;        // phi held within +-8 UI, Q4.12
  logic signed [34:0] pp;        // kp phi, Q.20
  logic signed [36:0] pi;        // ki phi, Q.25
  logic signed [31:0] p16, i16;  // the two terms, Q.16
  logic signed [31:0] base, x, yr, yhr, xi;
  logic               hi, lo, hold;

  // beyond 8 UI either term rails the code; the integrator's step is held there
  assign ph   = (phi[16] == phi[15]) ? 16'(phi) : phi[16] ? -16'sh8000 : 16'sh7fff;
  assign pp   = 35'(ph) * 35'(signed'({1'b0, kp}));
  assign pi   = 37'(ph) * 37'(signed'({1'b0, ki}));
  assign p16  = 32'(pp >>> 4);
  assign i16  = 32'((pi + 37'sd256) >>> 9);
  assign base = adj_en ? integ + adj : integ;
  assign x    = base + i16;
  // the codes with their rounding half, each one sum
  assign yr   = base + 32'(pi >>> 9) + 32'(pi[8]) + p16 + 32'sd32768;
  assign yhr  = base + p16 + 32'sd32768;
  assign hi   = fine >= 6'(FINE_MAX);
  assign lo   = fine == 6'd0;
  // i16 > 0 and i16 < 0 read on the product, ahead of its rounding
  assign hold = (hi && pi > 37'sd255) || (lo && pi < -37'sd256);

  // the code: bound the rounded sum
  function automatic logic [5:0] code(input logic signed [31:0] v);
    logic signed [31:0] c;
    c = v >>> 16;
    if (c > 32'(FINE_MAX)) c = 32'(FINE_MAX);
    if (c < 0)             c = '0;
    return 6'(c);
  endfunction

  always_comb begin
    xi = hold ? base : x;
    if (xi > TOP) xi = TOP;
    if (xi < 0)   xi = '0;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= 32'(FINE_MAX / 2) <<< 16;
      fine  <= 6'(FINE_MAX / 2);
    end else if (load) begin
      integ <= i_load;
      fine  <= 6'(i_load >>> 16);
    end else if (run) begin
      integ <= xi;
      fine  <= code(hold ? yhr : yr);
    end
  end

  assign at_rail = (fine == 6'd0) || (fine >= 6'(FINE_MAX));
endmodule
