* santos_core: single-NMOS Santos core of the santos 20 MHz crystal oscillator.
* The crystal sits between XG (the one pin) and the board's ground. M1 is a source
* follower on the C1/C2 divider; MS mirrors MD, which carries IREF less IDET (the
* regulator sinks IDET from the IREF node). RB biases XG from VGB. ENA low clamps the
* MD/MS gates low, so no current flows from VDDA.
* Sizes from doc/gmid/gmid_tt.csv (tools/gmid.py); figures there are tt, |VDS| = 0.9 V.
* Re(Zc) = -gm C1 C2 / (w^2 (C1C2 + C3(C1+C2))^2 + C3^2 gm^2), C3 = Cp + pin + on chip
* (architecture section 2): optimum gm about 2.9 mS at C3 = 6.3 pF.
*
* Ports: VDDA VSSA XG IREF VGB ENA
.subckt santos_core VDDA VSSA XG IREF VGB ENA

* M1: L = 0.5 um, W = 50 um. Normal start-up 100 uA: 2.0 uA/um, gm/ID about 17, gm 1.7 mS
* (>= 1.1 mS budget); fast 200 uA: 4 uA/um, gm/ID about 14, gm 2.8 mS (optimum 2.4 to 2.9).
* gm/gds about 120 at L = 0.5, so gds costs < 1 %. Cgd = 0.245 fF/um x 50 = 12 fF on XG.
* Body on source in its own p-well over deep n-well (R1): no gmb loss at S.
XM1 VDDA XG S S sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 m=1
* p-well of M1 to its deep n-well (DNW on VDDA): about 70 x 14 um of well. The kit's
* parasitic pw2dn diode model draws a spurious DC current in ngspice (0.33 uA at 0.5 V in a
* test), so the junction stands as its capacitance, 0.1 fF/um^2 x 980 um^2, on S.
CJS S VDDA 100f

* C1 = 5 pF MIM, XG to S: top plate (c0) on XG, bottom plate on S, so the bottom
* plate's parasitic lands on S, not on the pin. 4 units of 24.85 x 24.85 um = 1.25 pF.
XC1 XG S sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4
* C2 = 10 pF MIM, S to VSSA: top plate on S, bottom plate on VSSA. 8 units.
XC2 S VSSA sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=8

* MS:MD = 20:1, L = 1 um for gds (gm/gds about 180) and matching. MD: one unit W = 2.5 um
* at IREF = 5 uA normal (2 uA/um, gm/ID about 14, VGS about 0.69 V), 10 uA fast.
* MS: 20 units, 100 uA normal, 200 uA fast (4 uA/um, Vdsat about 0.2 V; S sits at about
* 0.45 V, 0.3 V above it with 0.15 V of source swing at 0.8 Vpp).
XMD IREF IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1
XMS S GS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=20
* Noise filter between MD and MS (reference paper, section 1.3: an RC at the current
* source's gate cut the bias mirror's noise). RN 100 kohm of high_po (w 1 um, l 307 um,
* 325 ohm/sq) with CN 1 pF plus MS's 0.45 pF of gate: tau about 0.15 us, 20 MHz ripple
* from the detector down 19x; 4x faster than the regulator's RC node (0.6 us), short of
* the plan's 10x (doc/design-notes.md).
XRN IREF GS VSSA sky130_fd_pr__res_high_po w=1 l=307
XCN GS VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1

* RB: 500 kohm high_po from VGB to XG (w 0.35 um, l 501 um). Loss seen by the crystal
* X^2/RB = (1/(w 6.3p))^2/500k = 3 ohm; XG settles over RB x 6.5 pF = 3.3 us after wake.
XRB VGB XG VSSA sky130_fd_pr__res_high_po w=0.35 l=501

* Power-down clamp: ENA low pulls GS and IREF low (NMOS, gate on ENB). L = 0.5 um.
XMCL1 GS ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMCL2 IREF ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* ENB = not ENA, a minimum inverter with L = 0.5 um (off device in every supply path).
XMIP ENB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMIN ENB ENA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* Estimated wire loads (schematic only; dropped once the block is drawn):
* S: 150 fF, C1's bottom plate (2,500 um^2 of
* met3 over substrate) and the M1/MS route; GS: 10 fF.
CWS S VSSA 150f
CWGS GS VSSA 10f
.ends santos_core
