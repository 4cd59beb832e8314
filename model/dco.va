// dco: behavioural DCO of the loop model, phase integrated from the bank codes
// continuous-time only: no cross, timer, transition, idtmod or absdelay
`include "disciplines.vams"
`include "constants.vams"

`define LINE(n) ((V(n, vss) > 0.5 * V(vdd, vss)) ? 1 : 0)

module dco(vdd, vss, en, b5, b4, b3, b2, b1, b0, a4, a3, a2, a1, a0,
           t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21, t20, t19, t18, t17, t16,
           t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0, ck, ckb, ph, per);
  inout vdd, vss;
  input en, b5, b4, b3, b2, b1, b0, a4, a3, a2, a1, a0;
  input t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21, t20, t19, t18, t17, t16;
  input t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0;
  output ck, ckb, ph, per;
  electrical vdd, vss, en, b5, b4, b3, b2, b1, b0, a4, a3, a2, a1, a0;
  electrical t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21, t20, t19, t18, t17, t16;
  electrical t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0;
  electrical ck, ckb, ph, per;

  parameter real T0   = 160e-12 from (0:inf);   // period with every switched capacitor out, s
  parameter real WB5  = 80e-12 from [0:inf);    // period added by band line 5 connected, s
  parameter real WB4  = 40e-12 from [0:inf);
  parameter real WB3  = 20e-12 from [0:inf);
  parameter real WB2  = 10e-12 from [0:inf);
  parameter real WB1  = 5e-12 from [0:inf);
  parameter real WB0  = 2.5e-12 from [0:inf);
  parameter real WACQ = 1.5e-12 from [0:inf);   // ... by one acquisition LSB connected
  parameter real WTRK = 90e-15 from [0:inf);    // ... by one tracking unit connected
  // the ring's own steps at mid period TM_REF, as a power of the band's mid period; the fit's
  // single WACQ and WTRK where they are 0
  parameter real TM_REF = 250e-12 from (0:inf); // mid period of the steps' reference band, s
  parameter real WACQ_L = 0.0 from [0:inf);     // acquisition step there, s
  parameter real WTRK_L = 0.0 from [0:inf);     // tracking step there, s
  parameter real PACQ = 0.0;                    // exponents against the mid period
  parameter real PTRK = 0.0;
  parameter real KVDD = 0.0;                    // supply pushing, ppm per mV
  parameter real VNOM = 0.7 from (0:inf);       // supply at which T holds
  parameter real FTRIM_PPM = 0.0;               // frequency trim (a run started at a measured offset)
  parameter real PH0  = 0.0;                    // initial phase, cycles
  parameter real T_EDGE = 18e-12 from (0:inf);  // 10-90% edge of ck and ckb, s

  integer na, nt;
  real tm, wa, wt, tp, f, s, vs, vck;

  analog begin
    vs = V(vdd, vss);
    // lines high connect (slower): na = 31 - acq, nt = 32 - trk
    na = 16*`LINE(a4) + 8*`LINE(a3) + 4*`LINE(a2) + 2*`LINE(a1) + `LINE(a0);
    nt = `LINE(t31) + `LINE(t30) + `LINE(t29) + `LINE(t28) + `LINE(t27) + `LINE(t26)
       + `LINE(t25) + `LINE(t24) + `LINE(t23) + `LINE(t22) + `LINE(t21) + `LINE(t20)
       + `LINE(t19) + `LINE(t18) + `LINE(t17) + `LINE(t16) + `LINE(t15) + `LINE(t14)
       + `LINE(t13) + `LINE(t12) + `LINE(t11) + `LINE(t10) + `LINE(t9) + `LINE(t8)
       + `LINE(t7) + `LINE(t6) + `LINE(t5) + `LINE(t4) + `LINE(t3) + `LINE(t2)
       + `LINE(t1) + `LINE(t0);
    // mid period: acquisition 15, tracking 16
    tm = T0 + WB5*`LINE(b5) + WB4*`LINE(b4) + WB3*`LINE(b3) + WB2*`LINE(b2) + WB1*`LINE(b1)
       + WB0*`LINE(b0) + 16.0 * (WACQ + WTRK);
    wa = (WACQ_L > 0.0) ? WACQ_L * pow(tm / TM_REF, PACQ) : WACQ;
    wt = (WTRK_L > 0.0) ? WTRK_L * pow(tm / TM_REF, PTRK) : WTRK;
    tp = tm + wa * (na - 16) + wt * (nt - 16);
    f = (1.0 + 1e-6 * (KVDD * (vs - VNOM) * 1e3 + FTRIM_PPM)) / tp;
    if (`LINE(en) == 0) f = 0.0;
    // tanh(S sin x) crosses 10% and 90% at sin x = -+atanh(0.8)/S: T_EDGE apart when
    // S = atanh(0.8)/sin(pi f T_EDGE); bounded where an edge would take half the period
    s = 1.0986123 / sin(`M_PI * min(max(f, 1e6) * T_EDGE, 0.45));
    V(ph) <+ PH0 + idt(f, 0.0);
    vck = 0.5 * vs * (1.0 + tanh(s * sin(2.0 * `M_PI * V(ph))));
    // ck is smooth in phase: transistor loads need a step of a few ps
    V(ck, vss) <+ vck;
    V(ckb, vss) <+ vs - vck;
    V(per) <+ 1e9 * tp / (1.0 + 1e-6 * (KVDD * (vs - VNOM) * 1e3 + FTRIM_PPM));
  end
endmodule
