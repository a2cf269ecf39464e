*------------------------------------------------------------------------------
* seq_ramp.sp  santos_buf and the sequencer on a slow XG ramp
*------------------------------------------------------------------------------
* Review R6: the sequencer must count no CLK_RAW edge made below the buffer's
* qualification swing. santos_buf on transistors drives the co-simulated sequencer
* (seq_ams.spice); tools/post.py seq_ramp takes the figures from seq_ramp.txt.
*
* XG as in buf_qual.sp: a sine on the gate's DC level (1.1 V) through 1 kohm with
* 6 pF to ground (crystal Cp and pin); the swing at XG is the source's times
* |H| = 0.80, and every swing reported is measured on v(xg).
* ENA rises at 0.1 us with XG on its DC level (a real 2 ns edge behind 10 kohm);
* WAKE rises at 1.5 us, once the buffer has woken (its hold RC is 0.5 us); the
* sine starts at 2 us.
*
* The ramp, two exponentials joined at aknee:
*  - 1 mVpp to aknee = 0.1 Vpp with tau 1.5 us (3.4 % a cycle): the crystal's
*    growth, only faster. This part shows only that CLK_RAW stays quiet; at twice
*    buf_qual.sp's rate it costs 7 us, not 14;
*  - from aknee with tau 40 us (0.125 % a cycle), the slow ramp of buf_duty.sp,
*    through the qualification swing and on through the 258 edges to READY. The
*    crystal's own growth near the opening (about 0.05 % a cycle) would cost
*    2.5 times as long; 0.125 % a cycle still walks the swing through the opening
*    in steps of 0.2 mV, fine enough to show the runts of a chattering comparator.
*  aknee sits under the lowest qualification swing seen (0.13 Vpp extracted,
*  0.11 on the ninth attempt's schematic), so the first edge falls on the slow
*  part; the post script prints XG's growth there (qual_growth_pct) and fails a
*  run whose first edge came on the fast part.
* The run stops t_tail after READY (20 gated cycles); t_stop only caps a run
* whose READY never comes (qualification at 0.2 Vpp gives READY near 50 us).
* Maximum step 0.5 ns, as run.sp: 100 points a cycle (against 0.2 ns at tt: the
* first CLK_RAW pulse 0.2 ns shorter, XG's swing at READY within 0.01 %).
.param fxg=20e6 vxdc=1.1 rsrc=1k csrc=6p
.param hxg={1/sqrt(1+(6.283185307*fxg*rsrc*csrc)**2)}
.param ten=0.1e-6 twake=1.5e-6 t0=2e-6 tau_r=1.5e-6 aknee=0.1 tau_q=40e-6
.param tknee={t0+tau_r*ln(aknee/1e-3)}
.param t_tail=1u t_stop=80u

.include ../ip/santos_buf.spice
.include seq_ams.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
* ENA from santos_bias: a 2 ns edge behind 10 kohm (an inverter's output resistance)
VENA ena_s 0 PWL(0 0 {ten} 0 {ten+2e-9} {vdd})
RENA ena_s ena 10k
* WAKE from santos_bias's wake timer, EN and FAST from the chip's logic: 1 ns edges
* through an hd buffer's 1 kohm
VWAKE wake_s 0 PWL(0 0 {twake} 0 {twake+1e-9} {vdd})
RWAKE wake_s wake 1k
VEN en_s 0 PWL(0 0 {ten} 0 {ten+1e-9} {vdd})
REN en_s en 1k
VFAST fast_s 0 0
RFAST fast_s fast 1k

* Crystal pin: Vpp at XG is min(1 mV exp((t - t0)/tau_r), aknee exp((t - tknee)/tau_q))
* from t0; the two meet at tknee. u() is the unit step.
BXG xg_s 0 V = vxdc + u(time-t0)*0.5/hxg*min(1e-3*exp((time-t0)/tau_r), aknee*exp((time-tknee)/tau_q))
+ *sin(6.283185307*fxg*(time-t0))
RXG xg_s xg {rsrc}
CXG xg 0 {csrc}

* CLK_RAW loads only the sequencer's input (5 fF in seq_ams.spice), as in run.sp.
XDUT vdda 0 xg ena clk_raw santos_buf
XSEQ vddd 0 clk_raw en fast wake clk_out ready boost hold santos_seq_ams

*---- loads ----
* MCU clock input and its route on CLK_OUT, a flop input on READY (as run.sp);
* santos_bias's gates on HOLD (XAO2N and XAO2P, 6 x 0.5 um) and BOOST (XMBD1,
* 1 x 0.5 um), estimates
CLCLK clk_out 0 50f
CLRDY ready 0 10f
CLHOLD hold 0 25f
CLBST boost 0 5f

* DONE marks the end of the run, t_tail after READY (READY never falls here).
.model rdy_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
ARDY [%vd ready 0] [d_ready] rdy_in
.model end_dly d_buffer (rise_delay={t_tail} fall_delay=1n input_load=0)
AEND d_ready d_done end_dly
.model end_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
AEOUT [d_done] [done] end_out

.tran 0.5n {t_stop} 0 0.5n
.control
set noaskquit
set num_threads=1
save xg clk_raw clk_out ready wake done
stop when v(done) > 0.8
run
wrdata seq_ramp.txt v(xg) v(clk_raw) v(clk_out) v(ready) v(wake)
.endc
.end
