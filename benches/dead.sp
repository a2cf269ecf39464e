* dead: a dead crystal (no motional arm: only its Cp and the 1 pF of pin) must leave READY
* and CLK_OUT low. The whole circuit with the sequencer co-simulated, as benches/run.sp,
* from a settled bias, with WAKE released early in the run; 34 us, the run bench's length.
* Own row dead_crystal: dead.clk_out_edges = 0 and dead.ready_edges = 0 (max 0).
.param vdd=1.8 fast=0 t_stop=34u

.include ../ip/santos_xo.spice
.include seq_ams.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 1k
VFAST fast_s 0 {fast*vdd}
RFAST fast_s fast 1k

XDUT vdda 0 xg en hold boost clk_raw wake santos_xo
XSEQ vddd 0 clk_raw en fast wake clk_out ready boost hold santos_seq_ams
CLCLK clk_out 0 50f
CLRDY ready 0 10f
* The crystal without its motional arm.
CP xg 0 5p
CPIN xg 0 1p

.ic v(xdut.xbias.cw)=0.35 v(xdut.xbias.gsw)={(1-fast)*vdd}
.option method=trap
.tran 1n {t_stop} 0 1n
.control
save xg clk_raw clk_out ready wake
run
wrdata dead.txt v(xg) v(clk_raw) v(clk_out) v(ready) v(wake)
.endc
.end
