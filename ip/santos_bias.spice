* santos_bias: enable, references and bias of the santos 20 MHz crystal oscillator.
* - ENA = EN or (HOLD and EN delayed): the analog stays on while the sequencer's gate is
*   open (HOLD), for at most the EN delay (RC, >= 200 ns at every corner).
* - One self-biased PTAT cell (beta multiplier, with start-up) gives Ip = n UT ln8 / RP,
*   about 1 uA at 27 C: it sets IREF (about constant gm in M1), VGB's source level, the
*   wake timer and the boost ramp.
* - ITAIL = Ia - VGS(MA)/R0 with Ia = 5 Ip: the resistor current VGS/R0 is the
*   resistor-biased part, CTAT, so ITAIL rises faster than Ip with temperature;
*   ITH is a copy of Ip/2. r = ITH/ITAIL is c/(1 - u) with u = VGS(MA)/(Ia R0) = 0.4 at 27 C,
*   falls with temperature (R5) and not with supply; both resistors are high_po, so the
*   resistor corner cancels in r.
* - VGB = VGS(M1R) + Ip' RS: M1R is a 1 um slice of the core's M1 at its start-up current
*   density, RS sets the core's source at about 0.45 V (PTAT, tracks MS's Vdsat).
* - WAKE rises a fixed delay (about 15 us at tt) after ENA: the sequencer's counter is
*   held in reset until the bias, VGB, XG's DC and the buffer have settled.
* ENA low opens every path from VDDA to VSSA (each holds an off device with L >= 0.5 um)
* and clamps every bias net. Sizes from doc/gmid/gmid_tt.csv (tools/gmid.py).
*
* Ports: VDDA VSSA EN HOLD BOOST ENA IREF VGB ITAIL ITH WAKE
*   IREF, ITAIL: currents sourced into the port. ITH: current sunk from the port.
.subckt santos_bias VDDA VSSA EN HOLD BOOST ENA IREF VGB ITAIL ITH WAKE

*---- Enable logic: always powered, L = 0.5 um everywhere (leakage at 125 C, ff).
* EN delay: ENI = not EN, RC of RD 700 kohm (high_po 0.35 x 701 um) and CD 1 pF MIM,
* then END = EN delayed: 290 ns at tt and 207 ns at ff_cold with 500 kohm in a first run,
* so 700 kohm: 388 ns at tt, 283 ns at ff_cold, 534 ns at ss_hot (signoff sim endelay;
* a second review, case 3).
XMI1P ENI EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N ENI EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRD ENI ENR VSSA sky130_fd_pr__res_high_po w=0.35 l=701
XCD ENR VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
XMI2P END ENR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N END ENR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* AOI21: ENB = not (EN or (HOLD and END)). PMOS twice the NMOS width, series pair 2x.
XMA1N ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2N ENB HOLD NA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3N NA END VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1P PA EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2P ENB HOLD PA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3P ENB END PA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ENA = not ENB; drives the clamps of all four blocks (about 60 fF with wiring).
XMEP ENA ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN ENA ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*---- PTAT cell. MN1 : MN2 = 1 : 8 at 0.2 uA/um (L = 2 um, gm/ID about 19, near weak
* inversion): dVGS = n UT ln 8 = about 75 mV across RP. MN2 drawn as 8 units.
* PMOS mirror L = 2 um, 0.25 uA/um (gm/ID about 14, VSG about 1.1 V; 1.2 V at ss, -40 C,
* leaving VP >= 0.4 V at 1.62 V for MN2's drain).
XMP1 VN VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 VP VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 VN VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2A VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2B VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2C VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2D VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2E VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2F VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2G VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2H VP VN RSN VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* RP about 60 kohm (high_po 1 x 183 um): Ip about 1 uA at 27 C.
XRP RSN VSSA VSSA sky130_fd_pr__res_high_po w=1 l=230
* Start-up: while the cell is off (VN low) the weak pull-up MSU1 holds SU high and MSU3
* pulls VP down; once VN rises MSU2 pulls SU low (MSU1 gives about 0.1 uA, MSU2 sinks
* far more at VGS = 0.55 V). Power-down: MSU1 off, MSU4 holds SU low.
XMSU1 SU ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 SU VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU3 VP SU VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU4 SU ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Power-down clamps of the cell: VP to VDDA, VN to VSSA.
XMPD1 VP ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 VN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- IREF: 5 uA normal (5 units of MP2), plus 5 uA boost through the switch MBS.
* Ratios are drawn as units of one width: the kit's models are binned by W, and a
* 20 um device beside a 4 um diode copied 22 % low in a first run.
XMIR IREF VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBO IREF VP BSW VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MBS: boost switch, L = 0.5 um, W = 4 um: 5 uA at VSG = 1.8 V drops < 20 mV.
XMBS BSW GSW VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Boost ramp (R7): BOOST high pulls GSW low at once (MBD1, MBD2 in series: off in
* power-down); BOOST low lets MRP's 26 nA (0.42/8 against MP2's 4/2) charge CR 0.5 pF:
* 52 mV/us, so the switch turns off over about 10 us, slower than the buffer's self-bias.
* Power-down: MBP holds GSW at VDDA (switch off).
XMRP GSW VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR GSW VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=1
XMBD1 GSW BOOST NBD VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD2 NBD ENA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP GSW ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- ITH = Ip/2 = 0.5 uA, sunk: two units of MN1 in series (a device of twice the length
* with the same width bin).
XMTH ITH VN NTH VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTH2 NTH VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---- ITAIL = Ia - VGS(MA)/R0: Ia = 5 uA (5 units of MP2) into A, where the diode MA
* (3 uA, 0.3 uA/um at L = 2, gm/ID about 17, VGS about 0.6 V) and R0 (300 kohm: 2 uA)
* share it. MAO, one of MA's three units, copies 1 uA into the PMOS mirror MTD/MTO, which
* sources ITAIL = 1 uA into the regulator's tail diode.
XMPA A VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA A A VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.33 l=2 nf=1 m=3 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XR0 A VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=300
XMAO NT A VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.33 l=2 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XMTD NT NT VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTO ITAIL NT VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Power-down clamps: A to VSSA, NT to VDDA.
XMAC A ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC NT ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- VGB: 2 uA (2 units of MP2) through M1R, a 1 um slice of the core's M1 (L = 0.5 um,
* 2 uA/um: the core's start-up density), body on source in deep n-well as M1, then RS
* 225 kohm (high_po 0.35 x 225 um): the core's source sits at 2 uA x 225 k = 0.45 V, PTAT.
XMGB VGB VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1R VGB VGB SR SR sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS SR VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=225
* CGB 1 pF MIM: VGB's noise and the buffer's kick through RB stay off XG (pole 0.6 MHz).
XCGB VGB VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
XMGBC VGB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- Wake timer: MW and MW2 in series (a 0.42 x 16 um device) charge CW 1 pF with about
* 40 nA; the first inverter trips near 0.6 V after about 15 us at tt: longer than XG's
* settling on RB x 6.5 pF (3.3 us, 1 % in 15 us) and the bias's and buffer's wake (row
* bias_start, buf_start). One 0.42 x 8 um device gave 80 nA, not the 26 nA that its W/L
* against MP2 suggests (narrow-width bin), and WAKE at 7.7 us in a first run.
* The first inverter is current-starved (L = 2 um) against its crowbar current on the
* slow ramp. ENA low clamps CW low, so WAKE falls with ENA.
XMW CW VP NW VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2 NW VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCW CW VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
XMWC CW ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1P WB CW VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1N WB CW VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2P WAKE WB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2N WAKE WB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire load inside the block (schematic only)
CWVP VP VSSA 10f
* M1R's p-well to deep n-well junction (about 5 x 6 um), as a capacitance on SR.
CJSR SR VDDA 15f
.ends santos_bias
