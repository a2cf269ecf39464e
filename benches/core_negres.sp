*------------------------------------------------------------------------------
* core_negres.sp  negative resistance of santos_core alone
*------------------------------------------------------------------------------
* Two copies at start-up bias: XN with IREF 5 uA (normal), XF with 10 uA (fast).
* VGB comes from a replica of the bias block's generator: a 1 um slice of M1 at
* 2 uA over 220 k of high_po, with its 1 pF. The crystal's motional arm is
* removed; Cp 5 pF and 1 pF of pin stay. 1 A of ac into XG gives Zc = v(XG).
.param vdd=1.8

*---- supplies and enable ----
VDDA   vdda   0  {vdd}
VEN    en_s   0  {vdd}
REN    en_s   ena  1k

*---- gate bias replica ----
IGB    vdda   vgb  2u
XM1R   vgb vgb sr sr  sky130_fd_pr__nfet_01v8  w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRS    sr  0  0       sky130_fd_pr__res_high_po  w=0.35  l=220
XCGB   vgb 0          sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2
RGBN   vgb vgbn  1k
RGBF   vgb vgbf  1k

*---- cores at both start-up currents ----
IREFN  vdda  irefn  5u
IREFF  vdda  ireff  10u
XN     vdda 0 xgn irefn vgbn ena  santos_core
XF     vdda 0 xgf ireff vgbf ena  santos_core

*---- crystal without its motional arm ----
CPN    xgn  0  5p
CPINN  xgn  0  1p
CPF    xgf  0  5p
CPINF  xgf  0  1p
IACN   0  xgn  dc 0 ac 1
IACF   0  xgf  dc 0 ac 1

.control
op
print v(vgb) v(xgn) v(xn.s) v(xf.s)
ac lin 41 19e6 21e6
wrdata negres.txt v(xgn) v(xgf)
.endc
.end
