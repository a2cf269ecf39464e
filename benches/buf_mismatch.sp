*------------------------------------------------------------------------------
* buf_mismatch.sp  qualification swing and duty at 1.1 times it, short
*------------------------------------------------------------------------------
* Source and load as in buf_qual.sp. The ramp starts at 60 mVpp, under the
* qualification window, so that one mismatch sample runs in about 20 s; the wake and
* the quiet swing below qualification stay with buf_qual.
.param vdd=1.8
.include ../ip/santos_buf.spice

*---- crystal pin, enable, load ----
.param fxg=20e6  vxdc=1.1  rsrc=1k  csrc=6p
.param hxg={1/sqrt(1+(6.283185307*fxg*rsrc*csrc)**2)}
.param ten=0.1e-6  t0=2e-6  tau_r=2.99e-6  tau_s=0.25e-6  a0=0.06
* kmode 0: ramp from a0 Vpp at XG; 1: steady at ass Vpp
.param kmode=0  ass=0

VDD   vdd    0     {vdd}
VEN   ena_s  0     PWL(0 0 {ten} 0 {ten+2e-9} {vdd})
REN   ena_s  ena   10k
BXG   xg_s   0     V = vxdc + u(time-t0)*0.5/hxg*((1-kmode)*min(a0*exp((time-t0)/tau_r), 0.8)
+ + kmode*ass*(1 - exp(-(time-t0)/tau_s)))*sin(6.283185307*fxg*(time-t0))
RXG   xg_s   xg    {rsrc}
CXG   xg     0     {csrc}
XDUT  vdd 0 xg ena clk_raw  santos_buf
CLD   clk_raw  0   15f

.control
set noaskquit
set num_threads=1
let vmx = 0.5*@vdd[dc]
set vmid = "$&vmx"
save clk_raw xg

*---- ramp to the first CLK_RAW edge ----
tran 0.1n 7u 0 0.2n
wrdata mramp.txt v(clk_raw) v(xg)
* A failed measure here (no edge) voids the run.
meas tran tq when v(clk_raw)=$vmid rise=1
let tqa = tq - 50e-9
meas tran xmx max v(xg) from=$&tqa to=$&tq
meas tran xmn min v(xg) from=$&tqa to=$&tq
let a11 = 1.1*(xmx - xmn)
set a11 = "$&a11"

*---- steady at 1.1 times the qualification swing ----
alterparam kmode = 1
alterparam ass = $a11
reset
tran 0.1n 6u 0 0.2n
wrdata mq11.txt v(clk_raw) v(xg)
.endc
.end
