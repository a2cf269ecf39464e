*------------------------------------------------------------------------------
* negres.sp  Rneg seen by the motional arm, whole circuit, both speeds
*------------------------------------------------------------------------------
* Two copies of the analog top: XN at normal speed (BOOST low), XF at fast-start.
* The motional arm is removed, Cp and the pin stay; 1 A of ac into XG gives Zc = v(XG).
.param vdd=1.8
.include ../ip/santos_xo.spice

VDDA vdda 0 {vdd}
* EN, HOLD and BOOST come from the chip's logic: each through 1 kohm, the output
* resistance of a sky130_fd_sc_hd buffer (estimate, see benches/seq_ams.spice).
VEN en_s 0 {vdd}
REN en_s en 1k
VLO lo_s 0 0
RHOLD lo_s hold 1k
RBN lo_s boost_n 1k
VHI hi_s 0 {vdd}
RBF hi_s boost_f 1k

XN vdda 0 xgn en hold boost_n clk_n wake_n santos_xo
XF vdda 0 xgf en hold boost_f clk_f wake_f santos_xo
* Next stages: the sequencer's inputs (an hd cell and its wire, 5 + 10 fF).
CCN clk_n 0 15f
CCF clk_f 0 15f
CWN wake_n 0 5f
CWF wake_f 0 5f
* Crystal bench model without its motional arm: Cp 5 pF, and 1 pF of pin.
CPN xgn 0 5p
CPINN xgn 0 1p
CPF xgf 0 5p
CPINF xgf 0 1p
IACN 0 xgn dc 0 ac 1
IACF 0 xgf dc 0 ac 1

.control
op
print v(xn.vgb) v(xgn) v(xf.vgb) v(xgf)
ac lin 41 19e6 21e6
wrdata negres.txt v(xgn) v(xgf)
.endc
.end
