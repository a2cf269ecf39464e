* santos_buf: clock buffer and qualifier of the santos 20 MHz crystal oscillator
* (architecture section 1, review R6, duty case 2).
*
* XG --Cc--> A: CMOS inverter (N1/P1) self-biased at its trip point by a 2 Mohm poly
* resistor, with Cf across it: a linear amplifier of gain about Cc/Cf (MIM ratio) at B.
* Schmitt stage: a comparator between DP = (1-k) B + k OUTB and DM = (1-k) R + k VD/2,
* where R is a self-biased replica of the inverter (its trip point) and k = Ra/(Ra+Rb)
* = 0.12 is a poly ratio. DM sits midway between DP's two levels, so the thresholds at B
* are R +/- k VD / (2 (1-k)), symmetric about the inverter's trip point at every corner
* by construction (not by sizing), and the window scales with VDD alone. The hysteresis
* is positive DC feedback through Rb, never a resistor around an inverting stage, so
* the stage cannot relax on its own (review R6).
* Window at B +/- 0.123 V at 1.8 V; the stage's gain at 20 MHz is about 1.6, so CLK_RAW
* starts at about 0.15 Vpp on XG (buf_qual: 0.146 to 0.187 Vpp over the five corners).
* ENA low cuts VA and VD through long-channel headers (L = 0.5 um) and holds CLK_RAW low;
* after ENA rises, CLK_RAW stays gated low for about 0.35 us (HOLD, an RC) while the
* inverter self-biases, so no wake transient reaches the sequencer.
*
* Ports: VDDA VSSA XG ENA CLK_RAW
* Devices: W, L in um (the kit's scale=1u); ad/as = W x 0.29, pd/ps = 2 (W + 0.29).
.subckt santos_buf VDDA VSSA XG ENA CLK_RAW

* ---- enable, supply cut, clamps ----
* ENB = not ENA. L = 0.5 um, so each of its two paths holds a long-channel off device.
XMEP ENB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN ENB ENA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Headers: VA feeds the inverter, its replica and nothing that switches; VD feeds the
* comparator and the logic. L = 0.5 um (power-down leakage 0.2 nA at ff, 1.98 V, 125 C);
* W = 10 um: about 1 kohm on, 20 mV of drop at 17 uA (tt), common to N1/P1 and the replica.
XHA VA ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHD VD ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Power-down clamps (on while ENA is low; each sits behind an off header): rails at VSSA,
* and A at VSSA, so that at wake P1 pulls B high first and the Schmitt starts in its idle
* state (DP > DM: OUT low, CLK_RAW low).
XKA VA ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKD VD ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKAA A ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 CLK_RAW ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* HOLD: ENB through 1 Mohm (4 x 250 um of high_po, 0.35 um) into 0.52 pF (16 x 16 um MIM),
* tau about 0.5 us (0.4 to 0.65 us over res/cap corners). CLK_RAW's NOR releases at about
* 0.7 tau; the wake transient (B high, then settling) ends within 0.25 us at every corner.
XRH1 ENB h1 VSSA sky130_fd_pr__res_high_po w=0.35 l=250
XRH2 h1 h2 VSSA sky130_fd_pr__res_high_po w=0.35 l=250
XRH3 h2 h3 VSSA sky130_fd_pr__res_high_po w=0.35 l=250
XRH4 h3 HOLD VSSA sky130_fd_pr__res_high_po w=0.35 l=250
XCH HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Rail decoupling, 0.2 pF MIM each (10 x 10 um): keeps the comparator's and CLK_RAW
* driver's current steps off VA (the replica and the inverter must see the same rail) and VD.
XCVA VA VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCVD VD VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- linear stage ----
* Cc: 4.3 x 4.3 um MIM, 39.6 fF; top plate (c0) on XG, bottom plate on A, so the plate's
* parasitic lands on the buffer side. XG sees Cc through A's virtual ground plus 10 fF of
* wire: 40 to 50 fF over corners (ac at 20 MHz), within the 60 fF budget.
XCC XG A sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* Inverter: 2 units of N 1/1 and P(lvt) 1.25/1. The lvt PMOS keeps the trip point inside
* the supply at ss, 1.62 V, -40 C (pfet_01v8 |Vth| about 1 V leaves Vtn + |Vtp| > VDD).
* Bias 16.5 uA at tt (3.9 uA ss_cold, 34 uA ff_hot); gm about 190 uS, gm/gds about 70 at tt
* (L = 1 um); loop gain at 20 MHz with feedback factor Cf/(Cc + Cf + C_A) about 0.2 keeps the
* closed-loop gain within -20 % of Cc/Cf at every corner.
* Two separate unit instances each (not m=2), so a mismatch run draws each unit.
XN1A B A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1B B A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1A B A VA VA sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP1B B A VA VA sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* Cf: 3 x 3 um MIM, 19.8 fF; bottom plate on B (driven). Gain Cc/Cf = 2, 1.5 to 1.7 closed
* loop; a ratio of MIMs, so it holds over cap corners (review: gain from R and C, not gm).
XCF A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Rfb: 2.0 Mohm of high_po (0.35 um) in 16 strips of 124.4 um, netlisted per strip so that
* its 70 fF of distributed capacitance to substrate is modelled as in layout. At 20 MHz the
* line passes < 10 % of wCf: Rfb only self-biases (A = B in DC); the gain is Cc/Cf.
* A settles through it in about R C_A/(1 + A0), some 20 ns (buf_qual: settle_us 0.1-0.2 us).
XR1 B r1 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR2 r1 r2 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR3 r2 r3 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR4 r3 r4 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR5 r4 r5 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR6 r5 r6 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR7 r6 r7 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR8 r7 r8 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR9 r8 r9 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR10 r9 r10 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR11 r10 r11 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR12 r11 r12 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR13 r12 r13 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR14 r13 r14 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR15 r14 r15 VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4
XR16 r15 A VSSA sky130_fd_pr__res_high_po w=0.35 l=124.4

* ---- Schmitt stage ----
* Replica: one unit of the inverter, input tied to output, on the same rail VA: R is the
* trip point (within 1 mV of A over corners). Identical units, not scaled widths: the kit's
* narrow-width Vth shift moved a half-width replica by 10 to 17 mV.
XNR R R VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR R R VA VA sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* Dividers, all of one high_po strip width: Ra 50 kohm (49.18 um), Rb 367 kohm (367.1 um),
* k = Ra/(Ra + Rb) = 0.12. DP = (1-k) B + k OUTB; DM = (1-k) R + k (OUT + OUTB)/2.
* Ra small enough that DP follows B at 20 MHz (Ra || Rb x C_DP about 0.5 ns).
XRA1 B DP VSSA sky130_fd_pr__res_high_po w=0.35 l=49.18
XRB1 OUTB DP VSSA sky130_fd_pr__res_high_po w=0.35 l=367.1
* Cb: 2 x 2 um MIM, 9 fF across Rb: the hysteresis step lands on DP at once. Without it the
* comparator chattered (1 ns pulses) near the gate-opening swing (slow ramp, ss_hot).
XCB OUTB DP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* Cx: 1.6 x 1.6 um MIM, 6 fF from OUT into B: returns the part of Cb's step that DP passes on
* to B through Ra (about 0.88 (Cb - k C_DP)). Without it each toggle kicked B, and up to
* 5 % above the gate-opening swing CLK_RAW toggled only every 1.5 cycles (ss_cold, steady
* sine); with it that band is about 3 % wide (0.187 to 0.193 Vpp at ss_cold).
XCX OUT B sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XRA2 R DM VSSA sky130_fd_pr__res_high_po w=0.35 l=49.18
XRB2 OUT m1 VSSA sky130_fd_pr__res_high_po w=0.35 l=367.1
XRB3 m1 DM VSSA sky130_fd_pr__res_high_po w=0.35 l=367.1
XRB4 OUTB m2 VSSA sky130_fd_pr__res_high_po w=0.35 l=367.1
XRB5 m2 DM VSSA sky130_fd_pr__res_high_po w=0.35 l=367.1
* DM is a reference: 0.1 pF (7 x 7 um MIM) holds it against kickback from the comparator.
XCDM DM VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Canceller: Ra + Rb from OUT into B. The divider draws (OUTB - B)/(Ra + Rb) from B; this
* adds (OUT - B)/(Ra + Rb), so B's load is (VD - 2B)/(Ra + Rb) whatever the state. Without
* it B's DC stepped 10 to 35 mV with each toggle (through the inverter's output
* impedance), which held the second threshold out of reach after the first edge.
XRC1 OUT rc1 VSSA sky130_fd_pr__res_high_po w=0.35 l=367.1
XRC2 rc1 B VSSA sky130_fd_pr__res_high_po w=0.35 l=49.18
* Comparator: two self-biased complementary differential stages (Bazes) on VD. Each is
* symmetric, so it has no systematic offset; two in a row divide the mismatch between the
* first stage's balance level and the next stage's input by both gains. Units N 0.5/0.5,
* P(lvt) 0.63/0.5, tails N 1/0.5 and P(lvt) 1.25/0.5: about 4 uA each at tt; L = 0.5 um
* for speed (at L = 1 um the ss_cold delay alone lifted the gate-opening swing by 30 %).
* Stage 1: CO1 rises when DP > DM.
XQ1 VB1 DP SN1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ2 CO1 DM SN1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ3 VB1 DP SP1 VD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XQ4 CO1 DM SP1 VD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XQ5 SP1 VB1 VD VD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XQ6 SN1 VB1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Stage 2: CO rises when VB1 > CO1, that is when DP < DM.
XQ7 VB2 VB1 SN2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ8 CO CO1 SN2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ9 VB2 VB1 SP2 VD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XQ10 CO CO1 SP2 VD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XQ11 SP2 VB2 VD VD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XQ12 SN2 VB2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- logic (VD) ----
* CO -> E -> OUT -> OUTB. OUT is high when DP < DM (B below its lower threshold).
* CO -> E is a six-transistor Schmitt inverter (feedback devices N2F, P2F), not a plain
* inverter: when XG's peak barely crosses a threshold, the comparator's output CO swings
* only part way (to 0.75 V from 1.6 V at ss_cold) and back; a plain inverter passed that
* on, and CLK_RAW dipped to 0.84 V inside a high pulse (signoff run of 4c05c64, slow ramp,
* ss_cold). Here E moves only once CO passes the local thresholds, then regenerates in
* well under a nanosecond, and OUTB's step through Cb locks the comparator.
* Thresholds at CO from a transient sweep of this stage: 0.58 / 1.16 V at ss, -40 C,
* 1.62 V; 0.72 / 1.23 V at tt; 0.79 / 1.27 V at ff, 125 C, 1.98 V. Minimum widths; L at
* each device's shortest model (0.15 um N, 0.35 um lvt P) to keep CO's load small.
XN2A xn2 CO VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2B E CO xn2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2F xn2 E VD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2A xp2 CO VD VD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2B E CO xp2 VD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2F xp2 E VSSA VD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 OUT E VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 OUT E VD VD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7 OUTB OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 OUTB OUT VD VD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CLK_RAW = NOR(OUTB, HOLD) = OUT while HOLD is low. Sized for 15 fF (sequencer input and
* wire): P stack 4/0.15 each, N 0.84/0.15, edges about 0.1 ns.
XN5 CLK_RAW OUTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN8 CLK_RAW HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8 ck1 HOLD VD VD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5 CLK_RAW OUTB ck1 VD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated wire loads (schematic only; dropped once the block is drawn):
* B: 5 fF (Cf, Rfb, Ra, canceller);
* OUT, OUTB: 3 fF each (dividers across the block).
CWB B VSSA 5f
CWO OUT VSSA 3f
CWOB OUTB VSSA 3f
.ends santos_buf
