*------------------------------------------------------------------------------
* santos_buf.spice  clock buffer and qualifier with an AC-coupled comparator
*------------------------------------------------------------------------------
.subckt santos_buf VDDA VSSA XG ENA CLK_RAW

*---- enable, supply cut, clamps ----
* ENB = not ENA; each path holds an L = 0.5 um off device
XMEP  ENB      ENA    VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMEN  ENB      ENA    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.5   l=0.5   ad=0.145   as=0.145   pd=1.58   ps=1.58
* Headers: VA feeds only the inverter, VD the comparator and the logic.
* L = 0.5 um for power-down leakage; W = 10 um, about 1 kohm on.
XHA   VA       ENB    VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=10    l=0.5   ad=2.9     as=2.9     pd=20.58  ps=20.58
XHD   VD       ENB    VDDA  VDDA  sky130_fd_pr__pfet_01v8      w=10    l=0.5   ad=2.9     as=2.9     pd=20.58  ps=20.58
* Power-down clamps, each behind an off header
XKA   VA       ENB    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XKD   VD       ENB    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XKAA  A        ENB    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XN6   CLK_RAW  ENB    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* HOLD: ENB through 0.94 Mohm (8 strips) into 0.52 pF, tau about 0.5 us
XRH1   ENB   h1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH2   h1    h2    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH3   h2    h3    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH4   h3    h4    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH5   h4    h5    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH6   h5    h6    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH7   h6    h7    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRH8   h7    HOLD  VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XCH   HOLD  VSSA  sky130_fd_pr__cap_mim_m3_1  w=16   l=16
* Rail decoupling, 0.2 pF each
XCVA  VA    VSSA  sky130_fd_pr__cap_mim_m3_1  w=10   l=10
XCVD  VD    VSSA  sky130_fd_pr__cap_mim_m3_1  w=10   l=10

*---- linear stage ----
* Cc top plate on XG; about 35 fF on XG at 20 MHz (buf_qual)
XCC   XG    A     sky130_fd_pr__cap_mim_m3_1  w=4.3  l=4.3
* Inverter, two units of L = 0.5 um: 33 uA at tt. L = 1 um left too little
* loop gain at 20 MHz at ss, -40 C once drawn (design notes). The lvt PMOS
* keeps the trip point inside a 1.62 V supply at ss, -40 C.
XN1A  B        A      VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58
XN1B  B        A      VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58
XP1A  B        A      VA    VA    sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=0.5   ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XP1B  B        A      VA    VA    sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=0.5   ad=0.3625  as=0.3625  pd=3.08   ps=3.08
* Gain Cc/Cf = 3.1, a MIM ratio; 1.5 to 1.9 after the loop gain at 20 MHz,
* extracted (2.45 um sets the qualification swing of the drawn block)
XCF   A     B     sky130_fd_pr__cap_mim_m3_1  w=2.45 l=2.45
* Rfb: 1.9 Mohm in 16 strips, self-bias only (A = B in DC)
XR1    B     r1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR2    r1    r2    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR3    r2    r3    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR4    r3    r4    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR5    r4    r5    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR6    r5    r6    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR7    r6    r7    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR8    r7    r8    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR9    r8    r9    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR10   r9    r10   VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR11   r10   r11   VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR12   r11   r12   VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR13   r12   r13   VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR14   r13   r14   VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR15   r14   r15   VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XR16   r15   A     VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4

*---- comparator inputs ----
* DP takes B through Cin and its DC from M, so the thresholds sit about
* B's own mean; no replica trip point enters. alpha = Cin/C(DP) = 0.9.
XCI   DP    B     sky130_fd_pr__cap_mim_m3_1  w=12   l=12
* tau(DP) = Ra C(DP), about 40 ns: 11 degrees of lead at 20 MHz
XRA1   DP    M     VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
* DM = M + k (OUT - M), k = Ra2/(Ra2 + Rb) = 0.1: +-90 mV about M at 1.8 V,
* +-0.11 V at B. Hysteresis on DM only: a step into DP would go straight into B.
XRD1   DM    M     VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB1   OUT   b1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB2   b1    b2    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB3   b2    b3    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB4   b3    b4    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB5   b4    b5    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB6   b5    b6    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB7   b6    b7    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB8   b7    b8    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRB9   b8    DM    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
* Cb lands the step on DM at once, slightly over the divider: the stage-1
* kick that follows a toggle then cannot cut the next half cycle short.
XCB   DM    OUT   sky130_fd_pr__cap_mim_m3_1  w=3.6  l=3.6
XCDM  DM    VSSA  sky130_fd_pr__cap_mim_m3_1  w=8    l=8
* Canceller: Ra2 + Rb from OUTB into M, so M carries no state-dependent current
XRC1   OUTB  c1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC2   c1    c2    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC3   c2    c3    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC4   c3    c4    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC5   c4    c5    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC6   c5    c6    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC7   c6    c7    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC8   c7    c8    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC9   c8    c9    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRC10  c9    M     VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
* M = VD/2, 2.6 uA; exactly mid-supply so that the window is symmetric
XRM1   VD    m1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRM2   m1    m2    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRM3   m2    M     VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRM4   M     m3    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRM5   m3    m4    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRM6   m4    VSSA  VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XCM   M     VSSA  sky130_fd_pr__cap_mim_m3_1  w=10   l=10
* DP reset: a transmission gate to M while HOLD is high, opened before
* OUT's hold releases, so B's wake transient leaves no charge on Cin.
XNHB  HOLDB    HOLD   VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XPHB  HOLDB    HOLD   VD    VD    sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XNHS  HOLDS    HOLDB  VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XPHS  HOLDS    HOLDB  VD    VD    sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XSWP  DP       HOLDB  M     VD    sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58
XSWN  DP       HOLDS  M     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

*---- comparator stage 1 ----
* NMOS pair, two units a side of 3/1 um: 1.9 mV sigma across the pair;
* the load mismatch enters at gm(P)/gm(N), about 0.2 (R22).
XQ1A  S1P      DP     SN1   VSSA  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87    as=0.87    pd=6.58   ps=6.58
XQ1B  S1P      DP     SN1   VSSA  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87    as=0.87    pd=6.58   ps=6.58
XQ2A  S1M      DM     SN1   VSSA  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87    as=0.87    pd=6.58   ps=6.58
XQ2B  S1M      DM     SN1   VSSA  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87    as=0.87    pd=6.58   ps=6.58
* Loads, long lvt units gated by the output common mode T1
XQ3A  S1P      T1     VD    VD    sky130_fd_pr__pfet_01v8_lvt  w=1     l=4     ad=0.29    as=0.29    pd=2.58   ps=2.58
XQ3B  S1P      T1     VD    VD    sky130_fd_pr__pfet_01v8_lvt  w=1     l=4     ad=0.29    as=0.29    pd=2.58   ps=2.58
XQ4A  S1M      T1     VD    VD    sky130_fd_pr__pfet_01v8_lvt  w=1     l=4     ad=0.29    as=0.29    pd=2.58   ps=2.58
XQ4B  S1M      T1     VD    VD    sky130_fd_pr__pfet_01v8_lvt  w=1     l=4     ad=0.29    as=0.29    pd=2.58   ps=2.58
XQ6   SN1      T1     VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58    as=0.58    pd=4.58   ps=4.58
* T1 averages the outputs: a symmetric stage, equal rise and fall delays
XRT1   S1P   T1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
XRT2   S1M   T1    VSSA  sky130_fd_pr__res_high_po  w=0.35  l=124.4
* Swing clamps: a full output swing kicked DP through Cgd and shortened
* the first CLK_RAW pulse (design notes).
XDC1  S1P      S1P    S1M   VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDC2  S1M      S1M    S1P   VSSA  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

*---- comparator stage 2 ----
* Self-biased complementary stage; CO rises when DP < DM
XQ7   VB2      S1P    SN2   VSSA  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58
XQ8   CO       S1M    SN2   VSSA  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58
XQ9   VB2      S1P    SP2   VD    sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=1     ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XQ10  CO       S1M    SP2   VD    sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=1     ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XQ11  SP2      VB2    VD    VD    sky130_fd_pr__pfet_01v8_lvt  w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58
XQ12  SN2      VB2    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58

*---- logic ----
* CO -> E: a Schmitt inverter, so a partial CO swing moves nothing. Feedback
* devices of 1 um: with 0.42 um a rebound of CO at ss, 125 C flipped E back.
XN2A  xn2      CO     VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XN2B  E        CO     xn2   VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XN2F  xn2      E      VD    VSSA  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XP2A  xp2      CO     VD    VD    sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XP2B  E        CO     xp2   VD    sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XP2F  xp2      E      VSSA  VD    sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58
* OUT = NOR(E, HOLD): idle (low) through the wake
XN3   OUT      E      VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XN3H  OUT      HOLD   VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XP3H  o3       HOLD   VD    VD    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XP3   OUT      E      o3    VD    sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XN7   OUTB     OUT    VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XP7   OUTB     OUT    VD    VD    sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
* CLK_RAW = NOR(OUTB, HOLD), sized for 15 fF
XN5   CLK_RAW  OUTB   VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XN8   CLK_RAW  HOLD   VSSA  VSSA  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XP8   ck1      HOLD   VD    VD    sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
XP5   CLK_RAW  OUTB   ck1   VD    sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58

.ends santos_buf
