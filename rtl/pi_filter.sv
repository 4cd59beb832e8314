// pi_filter -- type-II proportional-integral loop filter in positional form (design review R1).
//
//   I    += k*rho*phi_E          (held while the code sits at a rail and the step pushes past it)
//   fine  = I + k*alpha*phi_E    (rounded to the tracking code 0..FINE_MAX)
// k = fref / K_DCO (tracking LSB per UI a REF cycle) is folded into the gains by the caller:
// kp = k*alpha, ki = k*rho. The acquisition gear multiplies kp by 4 and ki by 16.
// Formats: phi signed Q5.12 UI; kp, ki unsigned Q10.16 LSB/UI; I signed Q8.16 LSB.
module pi_filter #(
  parameter int FINE_MAX = 32
) (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               load,       // preload I with i_preset (reset and start)
  input  logic               run,        // filter acts this cycle
  input  logic               gear,       // acquisition gear
  input  logic signed [16:0] phi,        // Q5.12
  input  logic [25:0]        kp,         // k*alpha, Q10.16
  input  logic [25:0]        ki,         // k*rho, Q10.16
  input  logic [5:0]         i_preset,   // integer tracking code
  output logic [5:0]         fine,       // tracking code, registered
  output logic               at_rail
);
  localparam logic signed [31:0] TOP = 32'(FINE_MAX) <<< 16;

  logic signed [31:0] integ;            // I, Q.16 (bits above Q8.16 are sign)
  logic signed [44:0] pprod, iprod;
  logic signed [31:0] prop, inc, inew, sum, code;
  logic hi, lo;

  always_comb begin
    pprod = 45'(phi) * 45'(signed'({1'b0, kp}));    // Q.28
    iprod = 45'(phi) * 45'(signed'({1'b0, ki}));
    prop  = 32'((pprod + 45'sd2048) >>> 12);         // Q.16
    inc   = 32'((iprod + 45'sd2048) >>> 12);
    if (gear) begin
      prop = prop <<< 2;
      inc  = inc <<< 4;
    end
    // Rail test on the code the last cycle gave: hold I while it sits at a rail.
    hi   = (fine >= 6'(FINE_MAX));
    lo   = (fine == 6'd0);
    inew = integ;
    if (!((hi && inc > 0) || (lo && inc < 0))) inew = integ + inc;
    if (inew > TOP) inew = TOP;
    if (inew < 0)   inew = 0;
    sum  = inew + prop;
    code = (sum + 32'sd32768) >>> 16;
    if (code > 32'(FINE_MAX)) code = 32'(FINE_MAX);
    if (code < 0)             code = 0;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= 32'(i_preset) <<< 16;
      fine  <= i_preset;
    end else if (load) begin
      integ <= 32'(i_preset) <<< 16;
      fine  <= i_preset;
    end else if (run) begin
      integ <= inew;
      fine  <= 6'(code);
    end
  end

  assign at_rail = (fine == 6'd0) || (fine >= 6'(FINE_MAX));
endmodule
