* santos_reg: amplitude regulator of the santos 20 MHz crystal oscillator.
* A Vittoz asymmetric pair in weak inversion senses the gate swing: M5 (one unit) sees XG
* through the coupling capacitor CC (attenuation alpha about 0.7 by M5's own gate and the
* route), M4 (K = 8 units) the same DC. CS holds their shared source VS at AC ground, so
*   mean I5 = ITAIL I0(x) / (K + I0(x)),  x = alpha A / (n UT)          (R3)
* I5 is averaged on CAV at its own mirror diode MAV, the node where it is summed (R4: the
* mean of the current, not of its logarithm). MAO copies the mean into the node ITH, where
* santos_bias sinks the threshold current: only after averaging is ITH subtracted. MX
* carries max(0, mean I5 - ITH), and MDET (x25) sinks it as IDET from the IREF node, so the
* core's mirror diode carries IREF - IDET.
* Regulation sits near mean I5 = ITH: I0(x) = K r / (1 - r), r = ITH/ITAIL = 0.5 at 27 C,
* x about 3.7 (3.9 with the excess that IDET needs), n UT = 48 mV measured on the pair at
* its operating point (the PMOS pair of a first cut had n UT = 60 mV and did not regulate
* below 0.8 Vpp, doc/design-notes.md): 0.53 Vpp at XG with alpha 0.71.
* r falls with temperature (santos_bias) so the swing stays flat (R5).
* The pair's gate bias is the IREF node (MD's VGS, about 0.7 V): VS sits one weak-inversion
* VGS below, about 0.2 V, enough for the tail MT (Vdsat 0.1 V) and under MAV's drain.
* Sizes from doc/gmid/gmid_tt.csv (tools/gmid.py).
*
* Ports: VDDA VSSA XG ITAIL ITH IREF ENA
*   ITAIL: the tail current, sourced into the port by santos_bias (about 1 uA at 27 C).
*   ITH: the subtraction node; santos_bias sinks the threshold current from it.
.subckt santos_reg VDDA VSSA XG ITAIL ITH IREF ENA

*---- Coupling: CC 200 fF (MIM 9.85 x 9.85 um, top plate on XG) into M5's gate, which with
* RATT's and the route's capacitance (80 fF, measured as alpha = 0.62 with 130 fF in a
* first run) gives alpha about 0.71; XG sees about 57 fF. RATT 500 kohm (high_po 0.35 x 501 um) gives M5 the DC of M4's gate; corner
* 1/(2 pi RATT 180 fF) = 1.8 MHz, well under 20 MHz.
XCC XG V5 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1
XRATT IREF V5 VSSA sky130_fd_pr__res_high_po w=0.35 l=501

*---- Vittoz pair, NMOS, unit W = 4 um, L = 2 um (8 um^2, sigma(VT) about 1.6 mV).
* At ITAIL = 1 uA: M5 carries 1/9 uA at rest (0.028 uA/um, gm/ID about 23, deep weak
* inversion) and stays below 0.25 uA/um (gm/ID about 20) at the peaks of the regulated
* swing. M4: 8 separate units (mismatch draws are per instance).
XM5 D5 V5 VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4D VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4E VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4F VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4G VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4H VDDA IREF VS VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CS 1 pF MIM: the source is an AC ground at 20 MHz (1/gm of the pair is about 40 kohm;
* 1/(w CS) = 8 kohm) and follows the mean in CS/gm = 40 ns.
XCS VS VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
* Tail: ITAIL into the diode MTD, copied 1:1 by MT (W = 8 um, L = 2 um: 0.125 uA/um,
* gm/ID about 21, Vdsat about 0.1 V).
XMTD ITAIL ITAIL VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT VS ITAIL VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---- Averaging: MAV, PMOS diode (W = 1.5 um, L = 2 um; at 0.55 uA gm/ID about 12, gm
* 6.6 uS) with CAV 4 pF: tau_RC = CAV/gm = 0.6 us. Ripple of the 20 MHz pulses on CAV:
* 27 fC / 4 pF = 7 mV, 8 % of the diode current, cut 19x by the core's MD/MS filter.
* CAV's bottom plate on VDDA (the diode's source), so its parasitic loads no signal node.
XMAV D5 D5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCAV D5 VDDA sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 m=1
XMAO ITH D5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
*---- Subtraction after averaging: at ITH, MAO sources mean I5 and santos_bias sinks ITH;
* MX (W = 1 um, L = 1 um) takes the excess. MDET copies it x25 into IREF's node: IDET
* reaches 0.75 IREF (3.75 uA) with an excess of 0.15 uA, 30 % of ITH.
XMX ITH ITH VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET IREF ITH VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25

*---- Power-down: ENB = not ENA (L = 0.5 um); D5 clamped high, ITH and V5 low.
XMIP ENB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB ENA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1 D5 ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 ITH ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 ITAIL ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads (schematic only): V5 20 fF (RATT's body and the route, shielded),
* D5 and ITH 10 fF.
CWV5 V5 VSSA 20f
CWD5 D5 VSSA 10f
CWITH ITH VSSA 10f
.ends santos_reg
