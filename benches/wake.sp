* wake: EN steps from power-down, with every node at its clamp; the crystal is connected
* (its motional arm at rest). Rows: buf_start (wake.buf_settle_us <= 20: the buffer's
* self-biased inverter input settled at its trip point) and bias_start (wake.bias_settle_us
* <= 20: IREF within 2 % of its final value, PTAT cell and its start-up included).
* IREF is read as MD's gate voltage: 2 % of MD's current is 0.02/(gm/ID) = 1.1 to 1.8 mV
* over the corners (gm/ID 11 to 18), so the bench asks for 1 mV, the tighter bound.
* R11: the step of XG from its clamp to its bias kicks the motional arm; the post script
* prints the XG swing that it leaves (kick_mvpp), kept apart from every start-up figure.
* Also printed: wake_us, EN rising to WAKE rising (the sequencer's count is held until then).
.param vdd=1.8 t_en=1u
.include ../ip/santos_xo.spice

VDDA vdda 0 {vdd}
* EN from the chip's logic: a 1 ns edge through an hd buffer's 1 kohm.
VEN en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
REN en_s en 1k
VLO lo_s 0 0
RHOLD lo_s hold 1k
RBOOST lo_s boost 1k

XDUT vdda 0 xg en hold boost clk_raw wake santos_xo
* Next stages: the sequencer's inputs (an hd cell and its wire).
CCLK clk_raw 0 15f
CWAKE wake 0 5f
* Crystal bench model and 1 pF of pin.
CP xg 0 5p
CPIN xg 0 1p
CS xg xm1 10f
LS xm1 xm2 6.3m
RS xm2 0 40

.option method=trap
.tran 1n 46u 0 1n
.control
save xg en wake xdut.iref xdut.xbuf.a
run
wrdata wake.txt v(xg) v(en) v(wake) v(xdut.iref) v(xdut.xbuf.a)
.endc
.end
