// bank_enc -- DCO bank codes in logic sense (larger code = faster DCO).
// The tracking bank is unary: trk[i] = 1 for i < fine, so `fine` units are high. Each output
// drives a kit inverter, whose output (the complement) is the analog bank line: an analog line
// high connects its capacitor (slower), so a high logic bit removes one unit of capacitance.
module bank_enc #(
  parameter int UNITS = 32
) (
  input  logic [5:0]       fine,      // 0..UNITS
  output logic [UNITS-1:0] trk
);
  always_comb
    for (int i = 0; i < UNITS; i++) trk[i] = (6'(i) < fine);
endmodule
