*------------------------------------------------------------------------------
* buf_offset.sp  comparator thresholds at B about its mean
*------------------------------------------------------------------------------
* A steady 0.25 Vpp sine on XG (source as in buf_qual.sp). offset_mv is the centre of
* B's values at the two OUT edges less B's mean, window_mv their distance; both carry
* the comparator's delay, which the centre cancels to first order.
.param vdd=1.8
.include ../ip/santos_buf.spice

*---- crystal pin, enable, load ----
.param fxg=20e6  vxdc=1.1  axg=0.25  rsrc=1k  csrc=6p
.param hxg={1/sqrt(1+(6.283185307*fxg*rsrc*csrc)**2)}
VDD   vdd    0     {vdd}
VEN   ena    0     {vdd}
BXG   xg_s   0     V = vxdc + u(time-0.2e-6)*axg*0.5/hxg*sin(6.283185307*fxg*(time-0.2e-6))
RXG   xg_s   xg    {rsrc}
CXG   xg     0     {csrc}
XDUT  vdd 0 xg ena clk_raw  santos_buf
CLD   clk_raw  0   15f

.control
set num_threads=1
save xdut.b xdut.out
tran 0.1n 3u 0 0.2n
let vh = 0.5*@vdd[dc]
meas tran bu find v(xdut.b) when v(xdut.out)=vh fall=last
meas tran bl find v(xdut.b) when v(xdut.out)=vh rise=last
meas tran bmean avg v(xdut.b) from=2e-6 to=3e-6
let offset_mv = 1000*((bu + bl)/2 - bmean)
let window_mv = 1000*(bu - bl)
print offset_mv window_mv
.endc
.end
