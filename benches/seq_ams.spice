*------------------------------------------------------------------------------
* seq_ams.spice  santos_seq as a mixed-signal block for ngspice
*------------------------------------------------------------------------------
* Bridge and d_cosim delays default to 1 ns each, which would move CLK_OUT by
* about 3 ns; each is set to what the synthesised hd cells give at tt: input cell
* 50 ps, the logic 200 ps, the output cell's edge 100 ps. in_low = in_high = vdd/2,
* so an input is never unknown: an x on clk_raw would count as an edge in Icarus.
* signoff and make seq-cosim replace $ROOT by the project's root.

.subckt santos_seq_ams VDDD VSSD CLK_RAW EN FAST WAKE CLK_OUT READY BOOST HOLD

* Input load of each pin: estimated wire load and input capacitance of the hd cell
* (buf_1 / clkbuf_1 pins ~2 fF, plus ~3 fF of wire)
cin_clk  CLK_RAW VSSD 5f
cin_en   EN      VSSD 5f
cin_fast FAST    VSSD 5f
cin_wake WAKE    VSSD 5f

.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
ain [%vd CLK_RAW VSSD %vd EN VSSD %vd FAST VSSD %vd WAKE VSSD]
+   [d_clk_raw d_en d_fast d_wake] seq_in

* santos_seq_cosim: input vector {clk_raw, en, fast, wake}, output vector
* {clk_out, ready, boost, hold}; the first node of each list is the vector's MSB.
.model seq_dig d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/santos_seq_cosim"]
+   delay=200p)
adig [d_clk_raw d_en d_fast d_wake] [d_clk_out d_ready d_boost d_hold] seq_dig

* Outputs at the supply, referred to VSSD; an unknown would show at mid-rail.
* input_load is the digital-side load of the bridge: no XSPICE gate here uses it.
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+   t_rise=100p t_fall=100p)
aout [d_clk_out d_ready d_boost d_hold]
+    [%vd clk_out_i VSSD %vd ready_i VSSD %vd boost_i VSSD %vd hold_i VSSD] seq_out

* Source resistance of each output, so that the analog inputs see a real driver.
* The flow buffers ports with sky130_fd_sc_hd__buf_4 (MIN_BUF_CELL_AND_PORTS); at tt,
* 27 C, 1.8 V it gives 0.36 k (pull-down) and 1.07 k (pull-up) near the rails and
* 0.86 k / 2.05 k at half supply. A kit resistor is unreasonable here: 1 k is half a
* square of res_high_po_0p35, and a drawn resistor's TC and capacitance would not
* model a transistor.
rout_clk   clk_out_i CLK_OUT 1k  $ output resistance of a sky130_fd_sc_hd buffer, estimate
rout_ready ready_i   READY   1k  $ output resistance of a sky130_fd_sc_hd buffer, estimate
rout_boost boost_i   BOOST   1k  $ output resistance of a sky130_fd_sc_hd buffer, estimate
rout_hold  hold_i    HOLD    1k  $ output resistance of a sky130_fd_sc_hd buffer, estimate

* VDDD: the bridge levels follow .param vdd; the logic's supply current is not modelled.
.ends santos_seq_ams
