*------------------------------------------------------------------------------
* santos_core.spice  single-NMOS Santos core with its mirror
*------------------------------------------------------------------------------
.subckt santos_core VDDA VSSA XG IREF VGB ENA

*---- source follower ----
* M1 W 50 L 0.5 (10 fingers): 100 uA normal, 2 uA/um, gm/ID 17, gm 1.7 mS;
* 200 uA fast, gm 2.8 mS near the optimum of Re(Zc) at C3 = 6.3 pF.
* Own p-well in deep n-well (DNW on VDDA), body on S: no gmb loss at S.
XM1   VDDA XG  S    S    sky130_fd_pr__nfet_01v8  w=50   l=0.5  nf=10  ad=7.25   as=8.7    pd=52.9   ps=63.48

*---- feedback capacitors ----
* C1 top plate on XG, bottom plate on S; C2 top on S, bottom on VSSA: plate
* parasitics stay off the pin. Units of 24.85 um, 1.25 pF each.
XC1   XG   S    sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  m=4
XC2   S    VSSA sky130_fd_pr__cap_mim_m3_1  w=24.85  l=24.85  m=8

*---- mirror MD : MS = 1 : 20 ----
* Unit W 2.5 L 1: 2 uA/um at IREF 5 uA, gm/ID 14, gm/gds about 180.
* MS sinks 100 / 200 uA with Vdsat 0.2 V under S at about 0.45 V.
* One instance a unit, so each draws its own mismatch and maps onto a drawn unit.
XMD   IREF IREF VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS1  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS2  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS3  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS4  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS5  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS6  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS7  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS8  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS9  S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS10 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS11 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS12 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS13 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS14 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS15 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS16 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS17 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS18 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS19 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMS20 S    GS   VSSA VSSA sky130_fd_pr__nfet_01v8  w=2.5  l=1  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58

*---- noise filter MD to MS ----
* RN 100 k with CN 1 pF and the MS gates: tau 0.15 us, the detector's 20 MHz
* ripple down 19x before it reaches the core current.
XRN   IREF GS   VSSA sky130_fd_pr__res_high_po  w=0.69  l=216
XCN   GS   VSSA sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2  m=1

*---- gate bias ----
* RB 500 k from VGB: X^2/RB = 3 ohm of loss at the motional arm; XG settles
* over RB x 6.5 pF = 3.3 us after wake.
XRB   VGB  XG   VSSA sky130_fd_pr__res_high_po  w=0.35  l=501

*---- power-down clamps ----
* ENA low pulls GS and IREF to VSSA; L 0.5 keeps an off long channel in every
* supply path.
XMCL1 GS   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMCL2 IREF ENB  VSSA VSSA sky130_fd_pr__nfet_01v8  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMIP  ENB  ENA  VDDA VDDA sky130_fd_pr__pfet_01v8  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMIN  ENB  ENA  VSSA VSSA sky130_fd_pr__nfet_01v8  w=0.5  l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends santos_core
