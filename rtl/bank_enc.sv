// bank_enc: DCO bank codes in logic sense (larger code = faster DCO)
// each bit drives a kit inverter: a high bit removes a unit of capacitance
module bank_enc #(
  parameter int UNITS = 32
) (
  input  logic [5:0]       fine,      // 0..UNITS
  output logic [UNITS-1:0] trk
);
  always_comb
    for (int i = 0; i < UNITS; i++) trk[i] = (6'(i) < fine);
endmodule
