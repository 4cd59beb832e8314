// dco -- behavioural DCO of the loop model: phase integrated from the bank codes.
//
// Bank lines are read as voltages against VTH with the analog blocks' sense: a line high
// connects its capacitor (slower). The logic codes are their complements (larger = faster):
//   band = 63 - sum 2^i [b_i high],  acq = 31 - sum 2^i [a_i high],  trk = 32 - sum [t_i high]
// Frequency (geometric band and acquisition steps, linear tracking step around the preset):
//   f = F_MID * (1 + BAND_STEP)^(band - BAND_MID) * (1 + ACQ_STEP)^(acq - ACQ_MID)
//             * (1 + TRK_STEP * (trk - TRK_MID))          (f = 0 while en is low)
//   phase  ph = PH0 + integral of f dt                       (cycles)
//   output ck = VDD/2 * (1 + tanh(SHARP * sin(2 pi ph)))     (rises through VDD/2 at whole ph)
// Continuous-time only: no cross, timer, transition, idtmod or absdelay.
`include "disciplines.vams"
`include "constants.vams"

`define LINE(n) ((V(n) > VTH) ? 1 : 0)

module dco(en, b5, b4, b3, b2, b1, b0, a4, a3, a2, a1, a0,
           t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21, t20, t19, t18, t17, t16,
           t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0, ck);
  input en, b5, b4, b3, b2, b1, b0, a4, a3, a2, a1, a0;
  input t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21, t20, t19, t18, t17, t16;
  input t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0;
  output ck;
  electrical en, b5, b4, b3, b2, b1, b0, a4, a3, a2, a1, a0;
  electrical t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21, t20, t19, t18, t17, t16;
  electrical t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0;
  electrical ck, ph;

  parameter real F_MID     = 4.0e9 from (0:inf);      // Hz at BAND_MID, ACQ_MID, TRK_MID
  parameter real BAND_STEP = 0.03 from [0:1);         // relative frequency step of a band LSB
  parameter real ACQ_STEP  = 0.006 from [0:1);        // ... of an acquisition LSB
  parameter real TRK_STEP  = 350e-6 from [0:0.1);     // ... of a tracking unit (K_DCO / F_MID)
  parameter integer BAND_MID = 32 from [0:63];
  parameter integer ACQ_MID  = 16 from [0:31];
  parameter integer TRK_MID  = 16 from [0:32];
  parameter real PH0   = 0.0;                         // initial phase, cycles
  parameter real VDD   = 0.7 from (0:inf);
  parameter real VTH   = 0.35;
  parameter real SHARP = 3.0 from (0:inf);

  integer nb, na, nt, band, acq, trk;
  real f;

  analog begin
    nb = 32*`LINE(b5) + 16*`LINE(b4) + 8*`LINE(b3) + 4*`LINE(b2) + 2*`LINE(b1) + `LINE(b0);
    na = 16*`LINE(a4) + 8*`LINE(a3) + 4*`LINE(a2) + 2*`LINE(a1) + `LINE(a0);
    nt = `LINE(t31) + `LINE(t30) + `LINE(t29) + `LINE(t28) + `LINE(t27) + `LINE(t26)
       + `LINE(t25) + `LINE(t24) + `LINE(t23) + `LINE(t22) + `LINE(t21) + `LINE(t20)
       + `LINE(t19) + `LINE(t18) + `LINE(t17) + `LINE(t16) + `LINE(t15) + `LINE(t14)
       + `LINE(t13) + `LINE(t12) + `LINE(t11) + `LINE(t10) + `LINE(t9) + `LINE(t8)
       + `LINE(t7) + `LINE(t6) + `LINE(t5) + `LINE(t4) + `LINE(t3) + `LINE(t2)
       + `LINE(t1) + `LINE(t0);
    band = 63 - nb;
    acq  = 31 - na;
    trk  = 32 - nt;
    f = F_MID * pow(1.0 + BAND_STEP, band - BAND_MID) * pow(1.0 + ACQ_STEP, acq - ACQ_MID)
              * (1.0 + TRK_STEP * (trk - TRK_MID));
    if (V(en) < VTH) f = 0.0;
    V(ph) <+ PH0 + idt(f, 0.0);
    V(ck) <+ 0.5 * VDD * (1.0 + tanh(SHARP * sin(2.0 * `M_PI * V(ph))));
  end
endmodule
