// dco_model: the logic bench's DCO, the period model of model/dco.va
// phase integrated exactly between events, sent every T_SAMPLE ps
`timescale 1ps/1fs
module dco_model #(
  parameter real T0   = 160.0,   // ps, every switched capacitor out
  parameter real WB5  = 288.0,   // ps added by band line 5 connected
  parameter real WB4  = 144.0,
  parameter real WB3  = 72.0,
  parameter real WB2  = 36.0,
  parameter real WB1  = 18.0,
  parameter real WB0  = 9.0,
  parameter real WACQ = 1.5,     // ps a connected acquisition LSB
  parameter real WTRK = 0.09,    // ps a connected tracking unit
  // the ring's own steps at mid period TM_REF (ps) as a power of the band's mid period (model/dco.va);
  // the single WACQ and WTRK where these are 0
  parameter real TM_REF = 250.0,
  parameter real WACQ_L = 0.0,
  parameter real WTRK_L = 0.0,
  parameter real PACQ = 0.0,
  parameter real PTRK = 0.0,
  parameter real FTRIM_PPM = 0.0,
  parameter real KVDD_PPM_MV = 2000.0, // supply pushing, the DCO bench's order (kvdd_ppm_mv)
  parameter real KT_PPM_C = -500.0,    // temperature: assumed, no bench measures it
  parameter real PH0  = 0.0,     // cycles, at T_PH0
  parameter real T_PH0 = -1.0,   // ps: the bench sets the phase to PH0 then (negative: at the start)
  parameter real T_SAMPLE = 500.0
) (
  input  wire        en,
  input  wire [5:0]  band,
  input  wire [4:0]  acq,
  input  wire [31:0] trk,
  input  real        drift_ppm,
  input  real        dvdd_mv,    // supply and temperature against the calibration's
  input  real        dtemp_c,
  output wire [31:0] ph_q,
  output wire [23:0] per_q
);
  reg [31:0] ph_r = '0;
  reg [23:0] per_r = '0;
  assign ph_q  = ph_r;
  assign per_q = per_r;
  real ph = PH0, t_last = 0.0, tp = 0.0, f = 0.0;

  // mid period (acquisition 15, tracking 16) and the steps there
  function automatic real mid(input [5:0] b);
    return T0 + WB5 * (1 - b[5]) + WB4 * (1 - b[4]) + WB3 * (1 - b[3]) + WB2 * (1 - b[2])
         + WB1 * (1 - b[1]) + WB0 * (1 - b[0]) + 16.0 * (WACQ + WTRK);
  endfunction
  function automatic real wacq_at(input [5:0] b);
    return (WACQ_L > 0.0) ? WACQ_L * (mid(b) / TM_REF) ** PACQ : WACQ;
  endfunction
  function automatic real wtrk_at(input [5:0] b);
    return (WTRK_L > 0.0) ? WTRK_L * (mid(b) / TM_REF) ** PTRK : WTRK;
  endfunction
  function automatic real period(input [5:0] b, input [4:0] a, input [31:0] t);
    return mid(b) + wacq_at(b) * (15 - int'(a)) + wtrk_at(b) * (16 - $countones(t));
  endfunction

  task automatic advance();
    ph = ph + ($realtime - t_last) * f;
    t_last = $realtime;
    ph = ph - 256.0 * $floor(ph / 256.0);
  endtask

  // phase now (cycles, modulo 256), for the bench's frequency check
  function automatic real phase_now();
    return ph + ($realtime - t_last) * f;
  endfunction

  task automatic send();
    ph_r  = 32'(longint'(ph * 16777216.0));
    per_r = (tp > 0.0 && tp < 3999.0) ? 24'($rtoi(tp / 1000.0 * 4194304.0 + 0.5)) : 24'h0;
  endtask

  always @(en or band or acq or trk or drift_ppm or dvdd_mv or dtemp_c) begin
    advance();
    if (en === 1'b1 && (^{band, acq, trk}) !== 1'bx) begin
      tp = period(band, acq, trk) / (1.0 + 1e-6 * (FTRIM_PPM + drift_ppm + KVDD_PPM_MV * dvdd_mv + KT_PPM_C * dtemp_c));
      f  = 1.0 / tp;
    end else begin
      tp = 0.0;
      f  = 0.0;
    end
    send();
  end

  initial if (T_PH0 >= 0.0) begin
    #(T_PH0);
    advance();
    ph = PH0;
    send();
  end

  initial begin
    forever begin
      #(T_SAMPLE);
      advance();
      send();
    end
  end
endmodule
