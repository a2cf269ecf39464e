*------------------------------------------------------------------------------
* bias_start.sp  santos_bias wake from power-down, block alone
*------------------------------------------------------------------------------
* EN rises at 1 us with every node at its power-down clamp. The post script
* prints start_us, EN to IREF within 2 % of its final value (the mean of the
* last microsecond), with that value as iref_ua, and wake_us, EN to WAKE.
.param vdd=1.8

*---- supply and control inputs ----
* EN from the chip's logic: a 1 ns edge through an hd buffer's 1 kohm
VDDA   vdda   0      {vdd}
VEN    en_s   0      pwl(0 0 1u 0 1.001u {vdd})
REN    en_s   en     1k
VLO    lo_s   0      0
RHOLD  lo_s   hold   1k
RBOOST lo_s   boost  1k

XDUT   vdda 0 en hold boost ena iref vgb itail ith wake  santos_bias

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

.option method=gear
.tran 5n 40u 0 20n
.control
save v(en) i(vmiref) v(wake)
run
wrdata bias_start.txt v(en) i(vmiref) v(wake)
.endc
.end
