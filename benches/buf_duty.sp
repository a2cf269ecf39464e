buf_duty: santos_buf CLK_RAW duty against the XG swing (0.2 to 0.8 Vpp) and a slow ramp through the gate opening
* Signoff supplies models, temperature and {vdd}; the cell comes from ../ip/santos_buf.spice.
* Companion of buf_qual.sp, which prints the duty at 1.1 x the qualification swing. Same
* source: a sine on XG's DC level (1.1 V) through 1 kohm with 6 pF to ground (crystal Cp
* and pin), its swing set at XG by dividing by |H| = 0.80 and measured on v(xg). Each run:
* a wake at XG's DC level, then from 2 us the sine rises to its steady swing with tau
* 0.25 us; the duty is taken over the cycles from 5 us to the end (about 58) from CLK_RAW's
* crossings of vdd/2, with the edge census of buf_qual.sp.
* Prints vpp_NNN (the measured swing) and duty_pct_NNN for NNN = 200, 300, 400, 550 and
* 800 mVpp; runts_duty: pulses narrower than 40 % of the period (20 ns) or missing
* 10 %/90 % of vdd, and long_duty: periods over 75 ns after 5 us, both summed over the five
* runs; then a slow-ramp run (below). Tolerances from the product: 45 to 55 %, 0 runts,
* 0 long periods.

.include ../ip/santos_buf.spice

.param fxg=20e6 vxdc=1.1 rsrc=1k csrc=6p
.param hxg={1/sqrt(1+(6.283185307*fxg*rsrc*csrc)**2)}
.param ass=0.2 ten=0.1e-6 t0=2e-6 tau_s=0.25e-6
* kslow = 1: the slow ramp, a0 x exp((t - t1)/tau_q) from t1 = 1 us (0.12 to 0.25 Vpp in 29 us)
.param kslow=0 t1=1e-6 a0=0.12 tau_q=40e-6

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
let vhx = @vdd[dc]
set vh = "$&vhx"
let vmx = 0.5*vhx
set vmid = "$&vmx"
set runts_duty = 0
set long_duty = 0
foreach sw 200 300 400 550 800
  let asv = $sw/1000
  alterparam ass = $&asv
  reset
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
* cut a quarter period ahead of the last vdd/2 crossing (a flat phase)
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
  let rn = (r10 - r90) + (f90 - f10)
  meas tran xmx max v(xg) from=7u to=8u
  meas tran xmn min v(xg) from=7u to=8u
  let vpp = xmx - xmn
  echo "vpp_$sw = $&vpp"
  let hsum = 0
  let psum = 0
  let ncyc = 0
  let nlong = 0
  let k = 1
  while k < r50
    let k1 = k + 1
    meas tran tr when v(clk_raw)=$vmid rise=$&k
    meas tran tf when v(clk_raw)=$vmid fall=$&k
    meas tran tr1 when v(clk_raw)=$vmid rise=$&k1
    if (tf - tr) < 20e-9
      let rn = rn + 1
    end
    if (tr1 - tf) < 20e-9
      let rn = rn + 1
    end
    if tr > 5e-6
      let hsum = hsum + (tf - tr)
      let psum = psum + (tr1 - tr)
      let ncyc = ncyc + 1
      if (tr1 - tr) > 75e-9
        let nlong = nlong + 1
      end
    end
    let k = k + 1
  end
  if ncyc < 40
    echo "ERROR: fewer than 40 whole cycles at $sw mVpp"
    let dty = -1
  else
    let dty = 100*hsum/psum
  end
  echo "duty_pct_$sw = $&dty"
  let rsum = $runts_duty + rn
  set runts_duty = "$&rsum"
  let lsum = $long_duty + nlong
  set long_duty = "$&lsum"
end
echo "runts_duty = $runts_duty"
echo "long_duty = $long_duty"

* ---------- slow ramp: 0.12 to 0.25 Vpp over 560 cycles (0.125 % a cycle) ----------
* The crystal's own growth near the gate opening is slower still (about 0.05 % a cycle);
* a slow ramp walks the swing through the gate opening in fine steps, where a slow
* comparator would chatter. runts_slow as above over the whole run; slow_first_vpp: XG's
* swing at the first edge; slow_long: periods over 75 ns after the first edge (toggles
* missed while the swing is just above the gate opening); slow_last_long_vpp: XG's swing
* at the last of them (0 if none).
alterparam kslow = 1
reset
tran 0.1n 30u 0 0.2n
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
let runts_slow = (r10 - r90) + (f90 - f10)
let slow_first_vpp = -1
let slow_long = 0
let slow_last_long_vpp = 0
if r50 < 2
  echo "ERROR: CLK_RAW did not toggle in the slow ramp"
  let runts_slow = 99
else
  meas tran tq when v(clk_raw)=$vmid rise=1
  let tqa = tq - 50e-9
  meas tran xmx max v(xg) from=$&tqa to=$&tq
  meas tran xmn min v(xg) from=$&tqa to=$&tq
  let slow_first_vpp = xmx - xmn
  let k = 1
  while k < r50
    let k1 = k + 1
    meas tran tr when v(clk_raw)=$vmid rise=$&k
    meas tran tf when v(clk_raw)=$vmid fall=$&k
    meas tran tr1 when v(clk_raw)=$vmid rise=$&k1
    if (tf - tr) < 20e-9
      let runts_slow = runts_slow + 1
    end
    if (tr1 - tf) < 20e-9
      let runts_slow = runts_slow + 1
    end
    if (tr1 - tr) > 75e-9
      let slow_long = slow_long + 1
      let tla = tr - 50e-9
      meas tran xmx max v(xg) from=$&tla to=$&tr
      meas tran xmn min v(xg) from=$&tla to=$&tr
      let slow_last_long_vpp = xmx - xmn
    end
    let k = k + 1
  end
end
echo "runts_slow = $&runts_slow"
echo "slow_first_vpp = $&slow_first_vpp"
echo "slow_long = $&slow_long"
echo "slow_last_long_vpp = $&slow_last_long_vpp"
.endc
.end
