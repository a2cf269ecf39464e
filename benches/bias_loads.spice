*------------------------------------------------------------------------------
* bias_loads.spice  santos_bias's next stages, for its own benches
*------------------------------------------------------------------------------
* Included by bias_start.sp and by the model's santos_bias run (tools/model_params.py);
* VMIREF reads IREF.

*---- next stages ----
* IREF into the core's diode MD with its noise filter; VGB through RB to XG
VMIREF iref   iref_d 0
XMD    iref_d iref_d 0 0  sky130_fd_pr__nfet_01v8  w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRN    iref_d gs     0    sky130_fd_pr__res_high_po  w=0.69 l=216
XCN    gs     0      sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
XRB    vgb    xg     0    sky130_fd_pr__res_high_po  w=0.35 l=501
CXG    xg     0      6.5p
* ITAIL into the regulator's tail diode; ITH on the regulator's diode MX, as at
* start-up with no swing
XMTD1  itail  itail  0 0  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTD2  itail  itail  0 0  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTD3  itail  itail  0 0  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTD4  itail  itail  0 0  sky130_fd_pr__nfet_01v8  w=8 l=12 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX    ith    ith    0 0  sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps of the other blocks on ENA, the sequencer's input on WAKE
CENA   ena    0      60f
CWAKE  wake   0      5f
