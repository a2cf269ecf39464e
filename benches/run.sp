* run: the whole santos circuit at one corner, with the sequencer co-simulated (Icarus
* through d_cosim, benches/seq_ams.spice), from a preset 0.4 Vpp swing and a settled bias,
* through qualification (256 CLK_RAW edges), the gated output, and an EN drop.
* Parameter fast (0 or 1) is the FAST pin. Rows: osc_tt and osc (run.gated_cycles >= 100,
* 0 if any runt), duty (run.duty_pct 45..55, counted from the first gated cycle, R7).
* R8: EN falls right after a CLK_RAW rising edge (a bench flip-flop clocked by CLK_RAW),
* so while CLK_RAW is high; the post script checks that the last CLK_OUT pulse is whole
* (a runt gives gated_cycles = 0) and prints en_off_ns, EN falling to the analog enable
* falling.
*
* Preset (the specification: transistor benches start from 0.4 Vpp and a settled bias):
* VPRE, in series in the crystal's motional arm, holds -vcs0 during the operating point,
* so Cs is charged vcs0 above its bias; at t = 0 VPRE steps to 0 V (a short) and Cs's
* charge rings out at XG. vcs0 = 172 V gives about 0.40 Vpp at XG at tt (160 V gave
* 0.372 Vpp; the motional arm's voltages are large: 0.2 mA through 10 fF at 20 MHz is 160 V).
* The bias is settled at the operating point; the wake timer's capacitor starts at
* 0.35 V (below its inverter's trip point at every corner, so WAKE starts low and resets
* the sequencer; WAKE then rises after 6 to 12 us), and the boost ramp's node at its
* settled level for the speed. EN drops at 34 us: READY came at 25 us at ss_hot in a
* first run, so more than 100 gated cycles come before.
.param vdd=1.8 fast=0 vcs0=172 t_drop=34u t_stop=34.6u

.include ../ip/santos_xo.spice
.include seq_ams.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VFAST fast_s 0 {fast*vdd}
RFAST fast_s fast 1k

XDUT vdda 0 xg en hold boost clk_raw wake santos_xo
XSEQ vddd 0 clk_raw en fast wake clk_out ready boost hold santos_seq_ams
* Loads: the MCU's clock input and its route on CLK_OUT, a flop input on READY.
CLCLK clk_out 0 50f
CLRDY ready 0 10f

* Crystal bench model (the specification): Ls 6.3 mH, Cs 10 fF, Rs 40 ohm, Cp 5 pF, and
* 1 pF of pin.
CP xg 0 5p
CPIN xg 0 1p
CS xg xm1 10f
VPRE xm1 xm2 pwl(0 {-vcs0} 10p 0)
LS xm2 xm3 6.3m
RS xm3 0 40

* EN pin: an MCU flip-flop clocked by CLK_RAW takes the drop request at t_drop, so EN
* falls 0.3 ns after a CLK_RAW rising edge; out through an hd buffer's 1 kohm.
VREQ req_s 0 pwl(0 {vdd} {t_drop} {vdd} {t_drop+0.2n} 0)
VLO lo_s 0 0
.model en_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
AENIN [%vd clk_raw 0 %vd req_s 0 %vd lo_s 0] [d_clk d_req d_lo] en_in
.model en_ff d_dff (clk_delay=300p set_delay=300p reset_delay=300p ic=1)
AENFF d_req d_clk d_lo d_lo d_en d_enb en_ff
.model en_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
AENOUT [d_en] [en_d] en_out
REN en_d en 1k

.ic v(xdut.xbias.cw)=0.35 v(xdut.xbias.gsw)={(1-fast)*vdd}
.option method=trap
.tran 0.5n {t_stop} 0 0.5n

.control
save xg clk_raw clk_out ready en wake xdut.ena
run
wrdata run.txt v(xg) v(clk_raw) v(clk_out) v(ready) v(en) v(xdut.ena) v(wake)
.endc
.end
