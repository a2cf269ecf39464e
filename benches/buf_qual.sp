buf_qual: santos_buf clock qualification, duty at the gate opening, wake settling, current, XG load
* Signoff supplies models, temperature and {vdd}; the cell comes from ../ip/santos_buf.spice.
*
* XG stands for the crystal pin: a sine on the gate's DC level (1.1 V), driven through
* 1 kohm with 6 pF to ground (the crystal's Cp 5 pF and the 1 pF pin). The swing is set at
* XG by dividing the source by |H| = 1/sqrt(1 + (2 pi f Rs Cs)^2) = 0.80; every swing
* reported is measured on v(xg) itself (peak to peak over one period).
* CLK_RAW carries a plain 15 fF: the sequencer's input (an adc_bridge in the system
* benches) is about 5 fF of gate plus 10 fF of wire.
*
* Runs (one deck: an ac and four transients):
*  0 load    ac at the operating point: xg_load_ff, the capacitance XG sees at 20 MHz
*            (Cc through A's virtual ground, plus the block's wire estimate). Budget 60 fF.
*  1 wake    ENA rises at 0.1 us with every node at its power-down clamp; XG's DC ramps
*            from 0 V with tau 3 us (the core's RB x 6.5 pF). settle_us: ENA to the inverter
*            input (xdut.a) staying within 5 mV of its level at 30 us. wake_edges: CLK_RAW
*            crossings of 10, 50 or 90 % of vdd (there is no swing in this run).
*  2 ramp    a fresh wake at XG's DC level; from 2 us the swing grows exponentially from
*            1 mVpp to 0.8 Vpp over 400 cycles (tau 2.99 us, 1.7 % a cycle: the crystal's
*            growth, only faster), then holds 0.8 Vpp for 40 cycles.
*            qual_vpp: XG's swing over the period before CLK_RAW's first rise through
*            vdd/2. runts: CLK_RAW pulses (high or low) narrower than 40 % of the period
*            (20 ns), or excursions past 10 % of vdd that miss 90 % (either way).
*            idd_ua: mean supply current over the last 20 cycles (0.8 Vpp).
*  3 below   steady sine at 0.9 x qual_vpp (approached from below with tau 0.25 us, 8 us):
*            edges_below = CLK_RAW crossings of 10, 50 or 90 % of vdd here, plus wake_edges.
*  4 at 1.1  steady sine at 1.1 x qual_vpp: duty_qual_pct over the cycles from 5 us to the
*            end (about 58), runts_q11 as in run 2, long_q11: periods over 1.5 x 50 ns in
*            those cycles (a missed toggle; 0 expected).
* Tolerances come from the design (architecture section 1, review R6, duty case 2):
* qual_vpp 0.1 to 0.2, runts 0, edges_below 0, duty 45 to 55 %, settle_us <= 20 (aim 10),
* idd_ua about 60 or less at tt, xg_load_ff <= 60.
* Edge census: every count is made on the samples of v(clk_raw) (tmax 0.2 ns; edges take
* about 0.1 ns and the step control lands points on them) before a cut placed a quarter
* period ahead of the last vdd/2 crossing, so that the cut falls in a flat phase and every
* counted edge is whole. Pulse widths and the first edge come from interpolated measures.
* A run that can't give a figure prints it as -1 (or 99) and an ERROR line.

.include ../ip/santos_buf.spice

.param fxg=20e6 vxdc=1.1 rsrc=1k csrc=6p
.param hxg={1/sqrt(1+(6.283185307*fxg*rsrc*csrc)**2)}
* kmode: 0 ramp, 1 steady; kwake: 1 ramps XG's DC from 0 V at enable; ass: steady Vpp at XG
.param kmode=0 kwake=0 ass=0
.param ten=0.1e-6 t0=2e-6 tau_r=2.99e-6 tau_s=0.25e-6 tau_xg=3e-6 ampmax=0.8

VDD vdd 0 {vdd}
* ENA from santos_bias: a real 2 ns edge behind 10 kohm (an inverter's output resistance)
* en0: ENA before the edge; vdd for the ac of run 0 (ENA high at the operating point), 0 after
.param en0={vdd}
VEN ena_s 0 PWL(0 {en0} {ten} {en0} {ten+2e-9} {vdd})
REN ena_s ena 10k

* Crystal pin: DC level (ramped after enable in the wake run) plus the sine, whose Vpp at XG
* is 1 mV x exp((t - t0)/tau_r) up to ampmax (ramp) or ass x (1 - exp(-(t - t0)/tau_s))
* (steady). u() is the unit step. VXAC carries the ac stimulus of run 0 only.
BXG xg_s 0 V = vxdc*(1 - kwake*u(time-ten)*exp(-(time-ten)/tau_xg) - kwake*u(ten-time))
+ + u(time-t0)*0.5/hxg*((1-kmode)*min(1e-3*exp((time-t0)/tau_r), ampmax)
+ + kmode*ass*(1 - exp(-(time-t0)/tau_s)))*sin(6.283185307*fxg*(time-t0))
VXAC xg_a xg_s dc 0 ac 1
RXG xg_a xg {rsrc}
CXG xg 0 {csrc}

XDUT vdd 0 xg ena clk_raw santos_buf
CLD clk_raw 0 15f

.control
set noaskquit
set num_threads=1
let vhx = @vdd[dc]
set vh = "$&vhx"
let vmx = 0.5*vhx
set vmid = "$&vmx"

* ---------- run 0: load on XG at 20 MHz ----------
* Ix through RXG and CXG is known; the rest of the current into XG is the block's.
op
ac lin 1 20e6 20e6
let ib = (v(xg_a) - v(xg))/1k - v(xg)*(0+j(1))*2*3.14159265*20e6*6e-12
let yb = ib/v(xg)
let xg_load_ff = imag(yb)/(2*3.14159265*20e6)*1e15
echo "xg_load_ff = $&xg_load_ff"

* ---------- run 1: wake ----------
alterparam en0 = 0
alterparam kwake = 1
alterparam kmode = 1
alterparam ass = 0
reset
save clk_raw xg xdut.a
tran 1n 30u 0 2n
let vfin = v(xdut.a)[length(v(xdut.a))-1]
let tl = vecmax(time * (abs(v(xdut.a) - vfin) gt 0.005))
let settle_us = (tl - 0.1e-6)*1e6
echo "settle_us = $&settle_us"
echo "wake_a_final = $&vfin"
let vc = v(clk_raw)
let n = length(vc)
let s10 = vc gt 0.1*$vh
let s50 = vc gt 0.5*$vh
let s90 = vc gt 0.9*$vh
let d10 = s10[1,n-1] - s10[0,n-2]
let d50 = s50[1,n-1] - s50[0,n-2]
let d90 = s90[1,n-1] - s90[0,n-2]
let ew = floor((mean(abs(d10)) + mean(abs(d50)) + mean(abs(d90)))*length(d10) + 0.5)
echo "wake_edges = $&ew"
set ewake = "$&ew"

* ---------- run 2: exponential ramp ----------
alterparam kwake = 0
alterparam kmode = 0
reset
save clk_raw xg vdd#branch
tran 0.1n 24u 0 0.2n
let vc = v(clk_raw)
let n = length(vc)
let s10 = vc gt 0.1*$vh
let s50 = vc gt 0.5*$vh
let s90 = vc gt 0.9*$vh
let d10 = s10[1,n-1] - s10[0,n-2]
let d50 = s50[1,n-1] - s50[0,n-2]
let d90 = s90[1,n-1] - s90[0,n-2]
let nd = length(d10)
let tlast = vecmax(time[1,n-1]*abs(d50))
let wd = time[1,n-1] lt (tlast - 12.5e-9)
let d10 = d10*wd
let d50 = d50*wd
let d90 = d90*wd
let r10 = floor(mean(d10 gt 0.5)*nd + 0.5)
let f10 = floor(mean(d10 lt -0.5)*nd + 0.5)
let r50 = floor(mean(d50 gt 0.5)*nd + 0.5)
let f50 = floor(mean(d50 lt -0.5)*nd + 0.5)
let r90 = floor(mean(d90 gt 0.5)*nd + 0.5)
let f90 = floor(mean(d90 lt -0.5)*nd + 0.5)
echo "ramp crossings before the cut: rise 10/50/90 % = $&r10 $&r50 $&r90, fall 90/50/10 % = $&f90 $&f50 $&f10"
let qual_vpp = -1
let runts = 99
if r50 < 2
  echo "ERROR: CLK_RAW did not toggle in the ramp run"
else
* first edge: CLK_RAW is low after the wake, so the first crossing is a rise
  meas tran tq when v(clk_raw)=$vmid rise=1
  let tqa = tq - 50e-9
  meas tran xmx max v(xg) from=$&tqa to=$&tq
  meas tran xmn min v(xg) from=$&tqa to=$&tq
  let qual_vpp = xmx - xmn
  let tq_us = tq*1e6
  echo "qual_t_us = $&tq_us"
* runts by level, then by width: every whole high and low pulse must last >= 20 ns
  let runts = (r10 - r90) + (f90 - f10)
  let nw = 0
  let k = 1
  while k < r50
    let k1 = k + 1
    meas tran tr when v(clk_raw)=$vmid rise=$&k
    meas tran tf when v(clk_raw)=$vmid fall=$&k
    meas tran tr1 when v(clk_raw)=$vmid rise=$&k1
    if (tf - tr) < 20e-9
      let nw = nw + 1
    end
    if (tr1 - tf) < 20e-9
      let nw = nw + 1
    end
    let k = k + 1
  end
  let runts = runts + nw
  echo "runts_narrow = $&nw"
end
echo "qual_vpp = $&qual_vpp"
echo "runts = $&runts"
meas tran ia avg i(vdd) from=23u to=24u
let idd_ua = -ia*1e6
echo "idd_ua = $&idd_ua"
set qv = "$&qual_vpp"

* ---------- run 3: steady at 0.9 x qual_vpp ----------
let a09 = 0.9*$qv
alterparam kmode = 1
alterparam ass = $&a09
reset
save clk_raw xg
tran 0.1n 8u 0 0.2n
let vc = v(clk_raw)
let n = length(vc)
let s10 = vc gt 0.1*$vh
let s50 = vc gt 0.5*$vh
let s90 = vc gt 0.9*$vh
let d10 = s10[1,n-1] - s10[0,n-2]
let d50 = s50[1,n-1] - s50[0,n-2]
let d90 = s90[1,n-1] - s90[0,n-2]
let eb = floor((mean(abs(d10)) + mean(abs(d50)) + mean(abs(d90)))*length(d10) + 0.5)
let edges_below = eb + $ewake
meas tran xmx max v(xg) from=7u to=8u
meas tran xmn min v(xg) from=7u to=8u
let vpp09 = xmx - xmn
echo "below_vpp = $&vpp09"
echo "edges_below = $&edges_below"

* ---------- run 4: steady at 1.1 x qual_vpp ----------
let a11 = 1.1*$qv
alterparam ass = $&a11
reset
save clk_raw xg
tran 0.1n 8u 0 0.2n
let vc = v(clk_raw)
let n = length(vc)
let s10 = vc gt 0.1*$vh
let s50 = vc gt 0.5*$vh
let s90 = vc gt 0.9*$vh
let d10 = s10[1,n-1] - s10[0,n-2]
let d50 = s50[1,n-1] - s50[0,n-2]
let d90 = s90[1,n-1] - s90[0,n-2]
let nd = length(d10)
let tlast = vecmax(time[1,n-1]*abs(d50))
let wd = time[1,n-1] lt (tlast - 12.5e-9)
let d10 = d10*wd
let d50 = d50*wd
let d90 = d90*wd
let r10 = floor(mean(d10 gt 0.5)*nd + 0.5)
let f10 = floor(mean(d10 lt -0.5)*nd + 0.5)
let r50 = floor(mean(d50 gt 0.5)*nd + 0.5)
let f50 = floor(mean(d50 lt -0.5)*nd + 0.5)
let r90 = floor(mean(d90 gt 0.5)*nd + 0.5)
let f90 = floor(mean(d90 lt -0.5)*nd + 0.5)
meas tran xmx max v(xg) from=7u to=8u
meas tran xmn min v(xg) from=7u to=8u
let vpp11 = xmx - xmn
echo "q11_vpp = $&vpp11"
let runts_q11 = (r10 - r90) + (f90 - f10)
let hsum = 0
let psum = 0
let ncyc = 0
let long_q11 = 0
let k = 1
while k < r50
  let k1 = k + 1
  meas tran tr when v(clk_raw)=$vmid rise=$&k
  meas tran tf when v(clk_raw)=$vmid fall=$&k
  meas tran tr1 when v(clk_raw)=$vmid rise=$&k1
  if (tf - tr) < 20e-9
    let runts_q11 = runts_q11 + 1
  end
  if (tr1 - tf) < 20e-9
    let runts_q11 = runts_q11 + 1
  end
  if tr > 5e-6
    let hsum = hsum + (tf - tr)
    let psum = psum + (tr1 - tr)
    let ncyc = ncyc + 1
    if (tr1 - tr) > 75e-9
      let long_q11 = long_q11 + 1
    end
  end
  let k = k + 1
end
echo "runts_q11 = $&runts_q11"
echo "long_q11 = $&long_q11"
echo "duty_cycles = $&ncyc"
if ncyc < 40
  echo "ERROR: fewer than 40 whole cycles at 1.1 x qual_vpp"
  let duty_qual_pct = -1
else
  let duty_qual_pct = 100*hsum/psum
end
echo "duty_qual_pct = $&duty_qual_pct"
.endc
.end
