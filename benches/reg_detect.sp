* reg_detect: santos_reg's detector in its circuit (santos_bias supplies ITAIL and ITH,
* santos_core's mirror takes IDET), with XG driven at fixed swings (review R3 and R5).
* XG is driven from a 20 MHz sine through 1 kohm and a 100 pF DC block (the whole analog
* top loads it, the buffer included); its DC stays on VGB through RB. For each drive level
* the bench writes XG to the file detectK and prints one line "detect K <mean I5 uA> <IDET uA>
* <ITH uA> <ITAIL uA>", averaged over 3..5 us after the level is set. The post script
* takes XG's swing from its envelope over 3..5 us and prints: r = ITH/ITAIL (R5: falls with
* temperature; ITH read where its sink is saturated, at the largest drive), threshold_vpp
* (the XG swing at which mean I5 reaches ITH: where regulation starts), and detect_slope
* (d ln(mean I5)/d ln(swing) there: the detector's conditioning, R3).
* Currents are read from the schematic's devices (@m...[id]): this bench simulates the
* schematic (signoff sim --schematic once the blocks are drawn).
.param vdd=1.8
.include ../ip/santos_xo.spice

VDDA vdda 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 1k
VLO lo_s 0 0
RHOLD lo_s hold 1k
RBOOST lo_s boost 1k
XDUT vdda 0 xg en hold boost clk_raw wake santos_xo
CCLK clk_raw 0 15f
CWAKE wake 0 5f
* The pin and the crystal's Cp, then the drive.
CP xg 0 5p
CPIN xg 0 1p
VSIG sig 0 dc 0 sin(0 0.1 20e6)
RSIG sig sigr 1k
CDC sigr xg 100p

.option method=trap
.control
save xg @m.xdut.xreg.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xreg.xmdet.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmth.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmto.msky130_fd_pr__pfet_01v8[id]
let k = 0
foreach amp 0.2 0.4 0.6 0.7 0.8 0.9 1.0 1.2 1.4
  let k = k + 1
  alter @vsig[sin] = [ 0 $amp 20e6 ]
  tran 0.5n 5u 0 0.5n
  wrdata detect$&k v(xg)
  meas tran i5 avg @m.xdut.xreg.xm5.msky130_fd_pr__nfet_01v8[id] from=3u to=5u
  meas tran idet avg @m.xdut.xreg.xmdet.msky130_fd_pr__nfet_01v8[id] from=3u to=5u
  meas tran ith avg @m.xdut.xbias.xmth.msky130_fd_pr__nfet_01v8[id] from=3u to=5u
  meas tran itail avg @m.xdut.xbias.xmto.msky130_fd_pr__pfet_01v8[id] from=3u to=5u
  let i5u = i5 * 1e6
  let idetu = idet * 1e6
  let ithu = ith * 1e6
  let itailu = -itail * 1e6
  echo "detect $&k $&i5u $&idetu $&ithu $&itailu"
end
.endc
.end
