*------------------------------------------------------------------------------
* rlc_negres_ac.sp  test fixture: ideal negative resistor in series with C1
*------------------------------------------------------------------------------
* Z = v(p)/i(vsense) = -RN + 1/(j w C1). RDC gives node m a DC path and adds
* 6.3e-5 ohm to Re(Z) at 20 MHz (1.3e-7 of RN).
.param rn=500 c1=1e-12 rdc=1e12
I1 0 a dc 0 ac 1
Vsense a p dc 0
R1 p m {-rn}
C1 m 0 {c1}
Rdc m 0 {rdc}
.control
* 50 points a decade: 20 MHz lies between grid points, so rneg_from_ac interpolates
ac dec 50 1e6 1e8
wrdata rlc_negres_ac.txt v(p) i(vsense)
.endc
.end
