buf_duty: santos_buf CLK_RAW duty against the XG swing (0.2 to 0.8 Vpp) and a slow ramp through the gate opening
* Signoff supplies models, temperature and {vdd}; the cell comes from ../ip/santos_buf.spice.
* Companion of buf_qual.sp, which takes the duty at 1.1 x the qualification swing. Same
* source: a sine on XG's DC level (1.1 V) through 1 kohm with 6 pF to ground (crystal Cp
* and pin), its swing set at XG by dividing by |H| = 0.80 and measured on v(xg). Each run:
* a wake at XG's DC level, then from 2 us the sine rises to its steady swing with tau
* 0.25 us. Five steady runs at 200, 300, 400, 550 and 800 mVpp write dutyNNN, then a
* slow-ramp run (below) writes slow.txt; tools/post.py buf_duty takes the figures from
* them with tools/measure.py: vpp_NNN and duty_pct_NNN (the cycle farthest from 50 % among
* those from 5 us to the end), runts_duty (summed over the five runs), and the slow ramp's.
* Limits: the rows buf_duty_swing_low, buf_duty_swing_high and buf_duty_runts.

.include ../ip/santos_buf.spice

.param fxg=20e6 vxdc=1.1 rsrc=1k csrc=6p
.param hxg={1/sqrt(1+(6.283185307*fxg*rsrc*csrc)**2)}
.param ass=0.2 ten=0.1e-6 t0=2e-6 tau_s=0.25e-6
* kslow = 1: the slow ramp, a0 x exp((t - t1)/tau_q) from t1 = 1 us to a1 at t_slow. a1 is
* 1.25 x the highest opening (0.187 Vpp, ss_cold, extracted). a0 stays 0.12 Vpp: the sine
* starts at once, so a ramp started at 0.125 Vpp toggled the buffer in its first cycles at
* ff_cold and missed the opening there (0.128 Vpp) and its runt.
.param kslow=0 t1=1e-6 a0=0.12 a1=0.235 tau_q=40e-6
.csparam t_slow={t1+tau_q*ln(a1/a0)}

VDD vdd 0 {vdd}
* ENA from santos_bias: a real 2 ns edge behind 10 kohm
VEN ena_s 0 PWL(0 0 {ten} 0 {ten+2e-9} {vdd})
REN ena_s ena 10k
BXG xg_s 0 V = vxdc + (1-kslow)*u(time-t0)*0.5/hxg*ass*(1 - exp(-(time-t0)/tau_s))*sin(6.283185307*fxg*(time-t0))
+ + kslow*u(time-t1)*0.5/hxg*a0*exp((time-t1)/tau_q)*sin(6.283185307*fxg*(time-t1))
RXG xg_s xg {rsrc}
CXG xg 0 {csrc}

XDUT vdd 0 xg ena clk_raw santos_buf
* CLK_RAW's load: the sequencer's input (adc_bridge in the system benches), about 5 fF of
* gate plus 10 fF of wire.
CLD clk_raw 0 15f

.control
set noaskquit
set num_threads=1
save clk_raw xg
foreach sw 200 300 400 550 800
  let asv = $sw/1000
  alterparam ass = $&asv
  reset
  tran 0.1n 8u 0 0.2n
  wrdata duty$sw v(clk_raw) v(xg)
end

* ---------- slow ramp: 0.12 to 0.235 Vpp over 538 cycles (0.125 % a cycle) ----------
* The crystal's own growth near the gate opening is slower still (about 0.05 % a cycle);
* a slow ramp walks the swing through the gate opening in fine steps, where a slow
* comparator would chatter. Figures: runts_slow over the whole run; slow_first_vpp, XG's
* swing at the first edge; slow_long, periods over 75 ns after the first edge (toggles
* missed while the swing is just above the gate opening); slow_last_long_vpp, XG's swing
* at the last of them (0 if none).
alterparam kslow = 1
reset
tran 0.1n $&t_slow 0 0.2n
wrdata slow.txt v(clk_raw) v(xg)
.endc
.end
