*------------------------------------------------------------------------------
* rlc_negres_tran.sp  test fixture: crystal arm with an ideal negative resistor
*------------------------------------------------------------------------------
* A series RLC: the swing grows as exp(sigma t), sigma = (RN - RS) / (2 LS) exactly.
* RN - RS = 1000 ohm: sigma = 7.94e4 1/s, so 1000 cycles grow the swing 53-fold.
* CL = 10 pF pulls the 20.05 MHz resonance up by CS/(2 CL) = 5e-4.
.param ls=6.3e-3 cs=10e-15 rs=40 rn=1040 cl=10e-12
* the small start: 10 mV across CS (uic), far above vntol = 1 uV
L1 0 a {ls}
CS a b {cs} ic=10m
RS b c {rs}
RN c d {-rn}
CL d 0 {cl}
.options method=trap
.control
* trapezoidal integration (Gear damps a high-Q crystal); maximum step 0.25 ns,
* 1/200 of the period: trap's growth-rate error is about (w h)^2/4 = 2.5e-4
tran 0.25n 50u 0 0.25n uic
wrdata rlc_negres_tran.txt v(a)
.endc
.end
