*------------------------------------------------------------------------------
* reg_detect.sp  santos_reg detector law from its ports
*------------------------------------------------------------------------------
.param vdd=1.8 vxg=1.15

*---- supply and enable ----
VDDA   vdda   0      {vdd}
VENA   ena_s  0      {vdd}
RENA   ena_s  ena    1k

*---- ITAIL and ITH as santos_bias makes them at tt ----
* Quadratic in temperature through 0.659, 1.004, 1.499 uA (ITAIL) and 0.408, 0.489,
* 0.602 uA (ITH, in volts at THREF) at -40, 27, 125 C (santos_bias extracted, tt),
* with 100 Mohm and 1 Gohm of output resistance.
* ITH sinks like a weak-inversion nfet, leaving saturation below a few UT, and is drawn
* from no kit device, so that a mismatch run varies the block alone. VTHSEL scales it:
* 3 while the detector law is read (ITH stays near VSSA and takes all of mean I5),
* 1 while IDET is read.
BTAIL  vdda   tail_b I = 1e-6*(1.004 + 0.0051094*(temper-27) - 5.954e-07*(temper-27)**2)
RTAIL  vdda   tail_b 100Meg
VMTAIL tail_b itail  0
CTAIL  itail  0      15f
BTHREF thref  0      V = 0.489 + 0.0011863*(temper-27) - 3.388e-07*(temper-27)**2
RTHREF thref  0      1Meg
VTHSEL thsel  0      1
BTH    th_b   0      I = v(thsel)*v(thref)*1e-6*(1 - exp(-max(v(th_b), 0)*11605/(temper+273.15)))
RTH    th_b   0      1G
VMTH   ith    th_b   0
CTH    ith    0      15f

*---- IREF node, loaded as in santos_core ----
* 5 uA (normal speed) into MD's diode, with the RN/CN noise filter; IDET is the
* current that the block draws from this node.
IIREF  vdda   iref_s 5u
VMIREF iref_s iref_b 0
XMD    iref_b iref_b 0      0    sky130_fd_pr__nfet_01v8  w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRN    iref_b gs     0      sky130_fd_pr__res_high_po  w=0.69 l=216
XCN    gs     0      sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
VMDET  iref_b iref   0
CIREF  iref   0      20f

*---- XG: 20 MHz through 1 kohm on its DC bias, with the pin and Cp ----
VSIG   sig_ac 0      dc 0 sin(0 0.1 20e6)
VXGDC  sig    sig_ac {vxg}
RSIG   sig    xg     1k
CP     xg     0      6p

XDUT   vdda   0      xg     itail  ith   iref  ena  santos_reg

*---- swing ladders ----
* Each level starts from the operating point and settles for 4 us (6 tau_RC) before
* the mean over 1 us. Law: steps of 10 %, then 3 % from 80 % of the reference, until
* mean I5 passes it by 5 %. Subtraction: from the first level past the threshold, steps
* of 4 % until IDET passes half of IREF.
.option method=trap
.control
set num_threads=1
save xg thref i(vmtail) i(vmth) i(vmdet) i(vmiref)
let amp = 0.2
let below = amp
let k = 0
let done = 0
alter vthsel dc = 3
while done = 0
  let k = k + 1
  alter @vsig[sin] = [ 0 $&amp 20e6 ]
  tran 1n 5u 0 1n
  wrdata law$&k v(xg)
  meas tran itail avg i(vmtail) from=4u to=5u
  meas tran ith avg i(vmth) from=4u to=5u
  meas tran idet avg i(vmdet) from=4u to=5u
  meas tran ithref avg v(thref) from=4u to=5u
  let itailu = itail * 1e6
  let ithu = ith * 1e6
  let idetu = idet * 1e6
  echo "law $&k $&amp $&ithu $&idetu $&itailu"
  if ith > 1.05e-6 * ithref
    let done = 1
  else
    let below = amp
  end
  if ith < 0.8e-6 * ithref
    let amp = amp * 1.1
  else
    let amp = amp * 1.03
  end
  if k > 24
    echo "error: mean I5 never passed the ITH reference"
    let done = 1
  end
end
alter vthsel dc = 1
let amp = below * 1.03
let k = 0
let done = 0
while done = 0
  let k = k + 1
  alter @vsig[sin] = [ 0 $&amp 20e6 ]
  tran 1n 5u 0 1n
  wrdata sub$&k v(xg)
  meas tran ith avg i(vmth) from=4u to=5u
  meas tran idet avg i(vmdet) from=4u to=5u
  meas tran iref avg i(vmiref) from=4u to=5u
  let ithu = ith * 1e6
  let idetu = idet * 1e6
  let irefu = iref * 1e6
  echo "sub $&k $&amp $&ithu $&idetu $&irefu"
  if idet > 0.5 * iref
    let done = 1
  end
  let amp = amp * 1.04
  if k > 12
    echo "error: IDET never passed half of IREF"
    let done = 1
  end
end
.endc
.end
