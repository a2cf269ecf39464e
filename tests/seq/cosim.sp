*------------------------------------------------------------------------------
* cosim.sp  d_cosim check of the sequencer through its bridges
*------------------------------------------------------------------------------
* Each measure is preset to -1 and a negative result fails: a failed measure keeps
* its old value. EN falls 1 ns after a CLK_RAW rise, the worst phase for the stop
* latency. Expected: READY on the 258th CLK_RAW rise after WAKE, HOLD low about
* 74 ns after EN.

.param vdd=1.8
.include $ROOT/benches/seq_ams.spice

vddd vddd 0 {vdd}
vclk clk_src  0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)
ven  en_src   0 pwl(0 0 50n 0 50.2n {vdd} 15201n {vdd} 15201.2n 0)
vwk  wake_src 0 pwl(0 0 1012.3n 0 1012.5n {vdd} 15500n {vdd} 15500.2n 0)
vfst fast_src 0 pwl(0 {vdd} 5u {vdd} 5.0002u 0 6u 0 6.0002u {vdd} 14.5u {vdd} 14.5002u 0
+                   14.8u 0 14.8002u {vdd})

* Source resistance of the drivers: santos_buf's output inverter (clk_raw), santos_bias
* (wake) and the pads' input buffers (en, fast); estimates
rclk clk_src  clk_raw 1k
ren  en_src   en      1k
rwk  wake_src wake    1k
rfst fast_src fast    1k

xseq vddd 0 clk_raw en fast wake clk_out ready boost hold santos_seq_ams

* Loads: the MCU clock input and routing on CLK_OUT and READY, santos_bias inputs on
* BOOST and HOLD; estimated wire load
cl_clk   clk_out 0 20f
cl_ready ready   0 10f
cl_boost boost   0 10f
cl_hold  hold    0 10f

.control
set num_threads=1
save clk_raw en fast wake clk_out ready boost hold vddd
tran 0.1n 16u 0 1n
let nfail = 0
let vth = v(vddd)[0] / 2

* ---- times of the control edges ----
let t_wake = -1
meas tran t_wake when v(wake)=vth rise=1
let t_ready = -1
meas tran t_ready when v(ready)=vth rise=1
let t_en_fall = -1
meas tran t_en_fall when v(en)=vth fall=1
let t_hold_fall = -1
meas tran t_hold_fall when v(hold)=vth fall=1
let t_hold_rise = -1
meas tran t_hold_rise when v(hold)=vth rise=1
if t_wake < 0 or t_ready < 0 or t_en_fall < 0 or t_hold_fall < 0 or t_hold_rise < 0
  echo "FAIL: a control edge was not found"
  let nfail = nfail + 1
end

* ---- clk_raw rising edges from wake to ready (sample-to-sample crossings) ----
let n = length(time)
let hi_raw = v(clk_raw) gt vth
let up_raw = hi_raw[1,n-1] gt hi_raw[0,n-2]
let tt = time[1,n-1]
let win = (tt gt t_wake) * (tt lt t_ready)
let edges_to_ready = mean(up_raw * win) * length(win)
print edges_to_ready
if edges_to_ready ne 258
  echo "FAIL: ready rose after $&edges_to_ready clk_raw edges since wake, not 258"
  let nfail = nfail + 1
end
* ready must come just after the 258th edge: the last counted edge within 1 ns
* latest clk_raw rise before ready
let cand = up_raw * win * tt
let t_edge258 = vecmax(cand)
let ready_delay_ns = (t_ready - t_edge258) * 1e9
print ready_delay_ns
if t_edge258 le 0 or ready_delay_ns gt 1 or ready_delay_ns lt 0
  echo "FAIL: ready not within 1 ns of the 258th edge"
  let nfail = nfail + 1
end

* ---- clk_out: pulses after ready, whole, none after the stop ----
let hi_out = v(clk_out) gt vth
let up_out = hi_out[1,n-1] gt hi_out[0,n-2]
let win_run = (tt gt t_ready) * (tt lt t_en_fall)
let clk_out_pulses_run = mean(up_out * win_run) * length(win_run)
let win_pre = tt lt t_ready
let clk_out_pulses_before_ready = mean(up_out * win_pre) * length(win_pre)
let win_post = tt gt t_hold_fall
let clk_out_pulses_after_stop = mean(up_out * win_post) * length(win_post)
print clk_out_pulses_run clk_out_pulses_before_ready clk_out_pulses_after_stop
if clk_out_pulses_run lt 25 or clk_out_pulses_before_ready ne 0 or clk_out_pulses_after_stop ne 0
  echo "FAIL: clk_out pulse counts"
  let nfail = nfail + 1
end
let first_pulse_ns = -1
meas tran first_pulse_ns trig v(clk_out) val=vth rise=1 targ v(clk_out) val=vth fall=1
let last_pulse_ns = -1
meas tran last_pulse_ns trig v(clk_out) val=vth rise=last targ v(clk_out) val=vth fall=last
let raw_pulse_ns = -1
meas tran raw_pulse_ns trig v(clk_raw) val=vth rise=100 targ v(clk_raw) val=vth fall=100
let first_pulse_ns = first_pulse_ns * 1e9
let last_pulse_ns = last_pulse_ns * 1e9
let raw_pulse_ns = raw_pulse_ns * 1e9
* delay from clk_raw to clk_out at the 5th gated pulse
let t_out5 = -1
meas tran t_out5 when v(clk_out)=vth rise=5
let raw_before = up_raw * (tt lt t_out5) * tt
let clk_delay_ns = (t_out5 - vecmax(raw_before)) * 1e9
print first_pulse_ns last_pulse_ns raw_pulse_ns clk_delay_ns
if abs(first_pulse_ns - raw_pulse_ns) gt 0.1 or abs(last_pulse_ns - raw_pulse_ns) gt 0.1
  echo "FAIL: first or last clk_out pulse not whole"
  let nfail = nfail + 1
end
if t_out5 lt 0 or clk_delay_ns lt 0 or clk_delay_ns gt 1
  echo "FAIL: clk_out not 0..1 ns behind clk_raw at the 5th gated pulse"
  let nfail = nfail + 1
end

* ---- stop: en to hold ----
let en_to_hold_ns = (t_hold_fall - t_en_fall) * 1e9
let ready_to_hold_ns = (t_hold_rise - t_ready) * 1e9
print en_to_hold_ns ready_to_hold_ns
if en_to_hold_ns lt 0 or en_to_hold_ns gt 80
  echo "FAIL: en to hold outside 0..80 ns"
  let nfail = nfail + 1
end
if ready_to_hold_ns lt 0 or ready_to_hold_ns gt 50
  echo "FAIL: gate did not open within a period of ready"
  let nfail = nfail + 1
end

* ---- boost = fast & ~ready ----
let t_fast_fall = -1
meas tran t_fast_fall when v(fast)=vth fall=1
let t_boost_fall = -1
meas tran t_boost_fall when v(boost)=vth fall=1
let fast_to_boost_ns = (t_boost_fall - t_fast_fall) * 1e9
let boost_3u = -1
meas tran boost_3u find v(boost) at=3u
let boost_5u5 = -1
meas tran boost_5u5 find v(boost) at=5.5u
let boost_14u6 = -1
meas tran boost_14u6 find v(boost) at=14.6u
let boost_15u = -1
meas tran boost_15u find v(boost) at=15u
let fast_15u = -1
meas tran fast_15u find v(fast) at=15u
print fast_to_boost_ns boost_3u boost_5u5 boost_14u6 boost_15u fast_15u
if t_fast_fall lt 0 or t_boost_fall lt 0 or fast_to_boost_ns lt 0 or fast_to_boost_ns gt 1
  echo "FAIL: boost did not follow fast at once"
  let nfail = nfail + 1
end
if boost_3u lt 0.9*v(vddd)[0] or boost_5u5 gt 0.1 or boost_5u5 lt 0 or boost_14u6 gt 0.1 or boost_15u gt 0.1 or boost_14u6 lt 0 or boost_15u lt 0 or fast_15u lt 0.9*v(vddd)[0]
  echo "FAIL: boost levels"
  let nfail = nfail + 1
end

* ---- no unknown (mid-rail) output: levels at chosen times ----
let ready_5n = -1
meas tran ready_5n find v(ready) at=5n
let hold_5n = -1
meas tran hold_5n find v(hold) at=5n
let clk_out_5n = -1
meas tran clk_out_5n find v(clk_out) at=5n
let ready_14u = -1
meas tran ready_14u find v(ready) at=14u
let hold_14u = -1
meas tran hold_14u find v(hold) at=14u
let ready_16u = -1
meas tran ready_16u find v(ready) at=15.9u
print ready_5n hold_5n clk_out_5n ready_14u hold_14u ready_16u
if ready_5n lt 0 or ready_5n gt 0.1 or hold_5n lt 0 or hold_5n gt 0.1 or clk_out_5n lt 0 or clk_out_5n gt 0.1
  echo "FAIL: outputs not low after reset at 5 ns"
  let nfail = nfail + 1
end
if ready_14u lt 0.9*v(vddd)[0] or hold_14u lt 0.9*v(vddd)[0] or ready_16u lt 0 or ready_16u gt 0.1
  echo "FAIL: ready/hold levels while running or after wake fell"
  let nfail = nfail + 1
end

echo "seq_cosim figures:"
echo "edges_to_ready = $&edges_to_ready"
echo "ready_delay_ns = $&ready_delay_ns"
echo "clk_out_pulses_run = $&clk_out_pulses_run"
echo "first_pulse_ns = $&first_pulse_ns"
echo "last_pulse_ns = $&last_pulse_ns"
echo "clk_delay_ns = $&clk_delay_ns"
echo "en_to_hold_ns = $&en_to_hold_ns"
echo "fast_to_boost_ns = $&fast_to_boost_ns"
echo "cosim_failures = $&nfail"
if nfail eq 0
  echo "seq_cosim: PASS"
else
  echo "seq_cosim: FAIL"
end
.endc
.end
