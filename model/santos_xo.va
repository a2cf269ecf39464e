//------------------------------------------------------------------------------
// santos_xo.va  behavioural model of the santos core and its loops
//------------------------------------------------------------------------------
// Continuous-time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay, but their results are wrong, so every state below is a node.
// Internal state nodes that carry a current are scaled in uA.

`include "disciplines.vams"
`include "constants.vams"

module santos_xo_model (VDDA, VSSA, XG, EN, BOOST, CLK_RAW, WAKE);
  inout VDDA, VSSA, XG, EN, BOOST, CLK_RAW, WAKE;
  electrical VDDA, VSSA, XG, EN, BOOST, CLK_RAW, WAKE;

  electrical S;        // M1's source
  electrical MDF;      // MD's current after RN CN (uA)
  electrical GR;       // boost ramp, 1 on, falls to 0 after BOOST
  electrical WK;       // wake timer, 0 at EN, 1 settled
  electrical LP5;      // XG's slow part, removed by the CC RATT high pass
  electrical W;        // pair's common source, less the IREF node's voltage
  electrical AV;       // averaging diode's gate, less its no-swing voltage
  electrical BM;       // buffer: XG's mean
  electrical BQ;       // buffer: XG's AC part, a quarter period early
  electrical PK;       // buffer: XG's amplitude
  electrical Q;        // buffer: qualification, -1 below, +1 above
  electrical QL;       // buffer: qualification passed on while the slicer is low

  //---- supply ----
  parameter real vdd      = 1.8;

  //---- core: M1, C1 C2, RB, MD:MS ----
  parameter real vgb      = 1.15     from (0:inf);   // XG's DC bias (VGB)
  parameter real rb       = 500e3    from (0:inf);   // RB and every other real load at XG
  parameter real cxs      = 5.2e-12  from (0:inf);   // XG to S: C1, Cgs, wiring
  parameter real cxg      = 0.3e-12  from [0:inf);   // XG to VSSA on chip: Cgd, CC of santos_reg and santos_buf, wiring
  parameter real cs0      = 10.5e-12 from (0:inf);   // S to VSSA: C2, junctions, wiring
  parameter real gs       = 20e-6    from [0:inf);   // conductance at S: gds of M1 and MS
  parameter real is1      = 50e-6    from (0:inf);   // M1 specific current (EKV)
  parameter real n1       = 1.3      from (0.5:3);   // M1 slope factor
  parameter real vt1      = 0.5;                     // M1 threshold, source referred
  parameter real nms      = 20       from (0:inf);   // MS : MD
  parameter real vsat     = 0.15     from (0:inf);   // MS saturation voltage
  parameter real vs0      = 0.45;                    // S at the operating point
  parameter real tau_n    = 0.15e-6  from (0:inf);   // RN CN

  //---- bias: IREF, boost leg and its ramp, wake ----
  parameter real iref     = 5e-6     from (0:inf);   // IREF at normal speed
  parameter real iboost   = 5e-6     from [0:inf);   // boost leg
  parameter real t_bdly   = 2e-6     from (0:inf);   // BOOST falling to the leg starting to turn off
  parameter real t_bramp  = 3e-6     from (0:inf);   // the leg turning off
  parameter real t_wake   = 15e-6    from (0:inf);   // EN to WAKE

  //---- regulator: attenuated K : 1 pair, averaging, threshold ----
  parameter real alpha    = 0.7      from (0:1];     // V5 / XG above the high pass
  parameter real tau_att  = 0.15e-6  from (0:inf);   // RATT (CC + C5)
  parameter real itail    = 1e-6     from (0:inf);   // pair's tail, as MAO copies it
  parameter real keff     = 8        from (0:inf);   // M4 : M5 with the pair's offset and the mirrors' errors
  parameter real nut      = 0.048    from (0:inf);   // pair's n UT
  parameter real cvs      = 1.0e-12  from (0:inf);   // Cs at the common source
  parameter real cav      = 4e-12    from (0:inf);   // CAV and the diode gates
  parameter real nut_av   = 0.08     from (0:inf);   // averaging diode's n UT at the no-swing current
  parameter real ith      = 0.49e-6  from (0:inf);   // ITH
  parameter real gdet     = 25       from (0:inf);   // MDET : MX

  //---- buffer element ----
  parameter real aq       = 0.15     from (0:inf);   // qualification swing (Vpp)
  parameter real tbuf     = 10e-9    from [0:inf);   // XG to CLK_RAW delay
  parameter real f0       = 20e6     from (0:inf);   // crystal frequency, for the delay
  parameter real vsl      = 5e-3     from (0:inf);   // slicer's input range
  parameter real rout     = 1e3      from (0:inf);   // output resistance of CLK_RAW and WAKE

  real vgs, id1, ims, iref_t, fb, g1, idet, imd, i5, i4, i5_0, iav, xa, xd, sl, qn, arg, en_l, bo_l, phi;

  // ln(1 + exp(x)), without overflow
  analog function real softplus;
    input x;
    real x;
    begin
      if (x > 30)
        softplus = x;
      else
        softplus = ln(1 + exp(x));
    end
  endfunction

  // 0 below a level of 0.5, 1 above, over about +-0.05 (logic inputs over vdd)
  analog function real level;
    input x;
    real x;
    begin
      level = 0.5 * (1 + tanh(40 * (x - 0.5)));
    end
  endfunction

  analog begin
    en_l = level(V(EN, VSSA) / vdd);
    bo_l = level(V(BOOST, VSSA) / vdd);

    //---- gate bias and loads at XG ----
    I(XG, VSSA) <+ (V(XG, VSSA) - vgb) / rb;
    I(XG, VSSA) <+ ddt(cxg * V(XG, VSSA));
    I(XG, S)    <+ ddt(cxs * V(XG, S));
    I(S, VSSA)  <+ ddt(cs0 * V(S, VSSA));

    //---- M1, EKV source follower, body on its source ----
    vgs = V(XG, S);
    id1 = is1 * pow(softplus((vgs - vt1) / (2 * n1 * $vt)), 2);
    I(VDDA, S) <+ id1;

    //---- IREF with the boost leg and its ramp (R7) ----
    // GR rises at once with BOOST and falls at a fixed rate after it; the leg is
    // full above g1 and off at 0.
    I(GR) <+ ddt(20e-9 * V(GR)) - bo_l * (1 - V(GR))
             + (1 - bo_l) * 20e-9 / (t_bdly + t_bramp) * V(GR) / (V(GR) + 0.01);
    g1 = t_bramp / (t_bdly + t_bramp);
    fb = (V(GR) / g1) / pow(1 + pow(max(V(GR), 0) / g1, 8), 0.125);
    iref_t = iref + iboost * fb;

    //---- regulator: attenuator and the K : 1 pair on Cs ----
    I(LP5) <+ ddt(tau_att * V(LP5)) + V(LP5) - V(XG, VSSA);
    i5 = itail * limexp((alpha * (V(XG, VSSA) - V(LP5)) - V(W)) / nut);
    i4 = keff * itail * limexp(-V(W) / nut);
    I(W) <+ ddt(cvs * V(W)) - i5 - i4 + itail;

    //---- mean I5 on the averaging diode, less ITH, into the IREF node ----
    i5_0 = itail / (1 + keff);
    iav = i5_0 * limexp(V(AV) / nut_av);
    I(AV) <+ ddt(cav * V(AV)) + iav - i5;
    idet = gdet * 0.02 * ith * softplus((iav - ith) / (0.02 * ith));

    //---- MD carries IREF - IDET; MS copies it after RN CN ----
    imd = 0.01 * iref_t * softplus((iref_t - idet) / (0.01 * iref_t));
    I(MDF) <+ ddt(tau_n * V(MDF)) + V(MDF) - 1e6 * imd;
    ims = nms * 1e-6 * V(MDF) * tanh(max(V(S, VSSA), 0) / vsat) / tanh(vs0 / vsat)
          + gs * (V(S, VSSA) - vs0);
    I(S, VSSA) <+ ims;

    //---- wake timer ----
    I(WK) <+ ddt(20e-9 * V(WK)) - en_l * (1 - V(WK)) * 20e-9 * ln(2) / t_wake + (1 - en_l) * V(WK);
    I(WAKE, VSSA) <+ (V(WAKE, VSSA) - vdd * level(V(WK))) / rout;

    //---- buffer element (R12) ----
    // XG's AC part, its quadrature and amplitude; the qualification state Q with 10 %
    // of hysteresis below aq; QL takes Q only while the slicer is low, so that every
    // CLK_RAW pulse is whole; the slicer sees XG delayed by tbuf.
    I(BM) <+ ddt(1e-6 * V(BM)) + V(BM) - V(XG, VSSA);
    xa = V(XG, VSSA) - V(BM);
    I(BQ) <+ ddt(V(BQ) / (2 * `M_PI * f0)) - xa + V(BQ) / (2 * `M_PI * f0 * 1e-6);
    I(PK) <+ ddt(0.5e-6 * V(PK)) + V(PK) - 0.5 * `M_PI * sqrt(xa * xa + 1e-12);
    arg = 30 * ((V(PK) - 0.5 * aq) / (0.5 * aq) + 0.05 * (V(Q) + 1));
    I(Q) <+ ddt(20e-9 * V(Q)) + V(Q) - tanh(arg);
    phi = 2 * `M_PI * f0 * tbuf;
    xd = xa * cos(phi) + V(BQ) * sin(phi);
    sl = tanh(xd / vsl);
    qn = 0.5 * (V(Q) + 1);
    I(QL) <+ ddt(2e-9 * V(QL)) + (pow(0.5 * (1 - sl), 4) + 1e-6) * (V(QL) - qn);
    I(CLK_RAW, VSSA) <+ (V(CLK_RAW, VSSA) - vdd * V(QL) * 0.5 * (1 + sl)) / rout;
  end
endmodule
