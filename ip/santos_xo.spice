* santos_xo: analog top of the santos 20 MHz one-pin crystal oscillator (wiring only).
* The crystal connects between XG and the board's ground; the sequencer santos_seq
* (rtl/santos_seq.sv) takes CLK_RAW and WAKE and returns HOLD and BOOST.
* Ports: VDDA VSSA XG EN HOLD BOOST CLK_RAW WAKE
*   WAKE (added to the plan's port list): high once the bias has settled after enable;
*   the sequencer's counter is held in reset until then.
.subckt santos_xo VDDA VSSA XG EN HOLD BOOST CLK_RAW WAKE
XBIAS VDDA VSSA EN HOLD BOOST ENA IREF VGB ITAIL ITH WAKE santos_bias
XCORE VDDA VSSA XG IREF VGB ENA santos_core
XREG VDDA VSSA XG ITAIL ITH IREF ENA santos_reg
XBUF VDDA VSSA XG ENA CLK_RAW santos_buf
.ends santos_xo
