*------------------------------------------------------------------------------
* santos_reg.spice  amplitude regulator, Vittoz pair in weak inversion
*------------------------------------------------------------------------------
.subckt santos_reg VDDA VSSA XG ITAIL ITH IREF ENA

*---- attenuator ----
* CC into M5's gate: alpha about 0.7 against M5's gate, RATT's body and the route
* (60 to 80 fF); XG sees about 60 fF. The threshold moves about 4 % for 10 fF on V5. RATT gives V5 the DC of M4's gate; its corner
* with V5's 280 fF is 1.1 MHz, well under 20 MHz.
XCC    XG    V5    sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85
XRATT  IREF  V5    VSSA  sky130_fd_pr__res_high_po  w=0.35 l=501

*---- Vittoz pair, K = 8 ----
* Unit 4/2 um at 0.11 uA (gm/ID about 24): sigma(VT) 1.25 mV a unit, so the pair's
* offset moves the threshold 2.5 % at 3 sigma. Drawn 3 x 3, M5 in the centre.
XM5    D5    V5    VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4D   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4E   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4F   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4G   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4H   VDDA  IREF  VS    VSSA  sky130_fd_pr__nfet_01v8  w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/(w CS) = 8 kohm against 40 kohm of 1/gm at 20 MHz
XCS    VS    VSSA  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2

*---- tail mirror ----
* VS sits near 0.17 V, so MT stays near weak inversion (gm/ID about 21). Four units of
* 8/12 um a side: sigma of the copy 0.5 %. MT copies about 3 % low (VDS 0.17 V).
XMTD1  ITAIL ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTD2  ITAIL ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTD3  ITAIL ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTD4  ITAIL ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT1   VS    ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2   VS    ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3   VS    ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4   VS    ITAIL VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---- averaging ----
* Mean I5 on D5, at MAV's gate and drain. W/L 0.75 keeps gm/ID near 12 at 0.5 uA, so
* D5 stays 0.2 V above VS at ss, -40 C. Two units of 6/16 um a device: sigma of MAO's
* copy 0.7 %. tau_RC = C(D5)/gm(MAV) = 4.1 pF / 5.9 uS = 0.69 us, with 1.5 pF of it
* in the gates. CAV's bottom plate on VDDA, the diode's source.
XMAVA  D5    D5    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6 l=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAVB  D5    D5    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6 l=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAOA  ITH   D5    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6 l=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAOB  ITH   D5    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=6 l=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCAVA  D5    VDDA  sky130_fd_pr__cap_mim_m3_1  w=20.6 l=20.6
XCAVB  D5    VDDA  sky130_fd_pr__cap_mim_m3_1  w=20.6 l=20.6
XCAVC  D5    VDDA  sky130_fd_pr__cap_mim_m3_1  w=20.6 l=20.6

*---- subtraction ----
* At ITH, MAO sources mean I5 and santos_bias sinks ITH; MX takes the excess and 25
* units copy it into the IREF node as IDET: 0.75 IREF for an excess of 30 % of ITH.
XMX    ITH   ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET01 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET02 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET03 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET04 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET05 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET06 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET07 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET08 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET09 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET10 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET11 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET12 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET13 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET14 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET15 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET16 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET17 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET18 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET19 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET20 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET21 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET22 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET23 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET24 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDET25 IREF ITH   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- power-down ----
* ENB = not ENA; ENA low holds D5 at VDDA, ITH and ITAIL at VSSA. L = 0.5 um.
XMIP   ENB   ENA   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN   ENB   ENA   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1   D5    ENA   VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2   ITH   ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3   ITAIL ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends santos_reg
