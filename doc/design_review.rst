santos design review
====================

1. Findings
-----------

Every finding of the design reviews of the plan (R1 to R13), of the first whole circuit
(R14 to R21), of the layout and model plan (R22 to R26), of the drawn circuit and the plan's
new parts (R27 to R31), of the documents (R32) and of the second review (S1 to S3) is listed below with its failing case, its
severity, the fix, the test or run that covers it and its result. "signoff run" is ``signoff run signoff/santos.toml`` at every
corner and "signoff sim X" one bench; each result says whether it is schematic or
extracted. High severity breaks a binding row, medium a project row or a later part,
low the method.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 20 18 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
     - Status
   * - R1
     - M1's body on VSSA: gmb = 0.25 gm at S caps Rneg at 142 ohm, under rneg_fast's 160.
     - High
     - M1 in its own p-well in deep n-well, body on S, drawn so.
     - negres at every corner; fault m1_body_to_vssa (layout and schematic without the deep n-well) must fail rneg_fast.
     - rneg_fast 193 to 213 ohm (schematic, first circuit); with the fault 144 ohm at tt (signoff sim negres in a patched copy, core extracted).
     - Covered
   * - R2
     - Too much gm at ff_cold puts fast start past the peak of Re(Zc): 153 ohm.
     - High
     - Fast gm centred near the optimum; IREF from the PTAT cell.
     - negres at every corner; ``make rneg-sweep`` (Rneg against gm at tt, ss_hot, ff_cold), doc/corner-crossings.md.
     - Rneg >= 167.7 ohm over the gm window of 1.4 to 4.1 mS at all three corners; peak 209.7 to 234.4 ohm (core extracted).
     - Covered
   * - R3
     - Detector driven at 8 to 11 n UT is ill-conditioned.
     - High
     - Attenuator CC (alpha 0.7), NMOS pair K = 8, source capacitor CS.
     - reg_detect at -40, 27, 125 C (row reg_threshold); santos_reg's own row reg_threshold_block at five corners, extracted.
     - Threshold 0.416 to 0.496 Vpp at tt over temperature; 0.416 to 0.510 Vpp over the five corners; slope 1.45 to 1.59 (extracted). The model's pair, with K, n UT and the offset from operating points, gives 0.390 to 0.483 Vpp by the Vittoz law at the five corners (CI run of 072723e, regulate's threshold_vpp).
     - Covered
   * - R4
     - Threshold taken before averaging rectifies M5's pulses.
     - High
     - I5 averaged on CAV at its mirror diode, ITH subtracted after.
     - idd: the regulated swing on transistors at every corner (row swing_transistors); regulate: the model's (rows swing, swing_mismatch).
     - Transistors 0.521 to 0.628 Vpp, model 0.481 to 0.595 Vpp over the five corners; the model sits 3.9 to 7.6 % below at each corner (CI run of 072723e, extracted blocks; doc/datasheet.md section 8).
     - Covered
   * - R5
     - One reference cannot flatten the swing over temperature.
     - High
     - ITAIL from the PTAT cell, ITH from the resistor-biased path: r falls with temperature.
     - bias_ratio at -40, 27, 125 C (rows bias_r_mismatch, _cold, _hot).
     - r = 0.619, 0.487, 0.402 at tt; -3.8 % from 1.62 to 1.98 V (santos_bias extracted). The model's swing rises 1.14 to 1.24 times from -40 to 125 C (CI run of 072723e, regulate).
     - Covered
   * - R6
     - A high-gain chain toggles from a few mVpp and qualifies the clock on runts.
     - High
     - A Schmitt comparator after the linear stage; quiet below 0.1 to 0.2 Vpp.
     - buf_qual (rows buf_qualification, buf_quiet_below, buf_runts); seq_ramp: the sequencer co-simulated inside a ramp from 1 mVpp, slow through the opening (rows seq_ramp_ready_edge, seq_ramp_below_qual, seq_ramp_ready_vpp, seq_ramp_clk_out_runts).
     - Qualification 0.130 to 0.184 Vpp over the corners, no edge below (extracted); a short first pulse at four corners and up to 33 short pulses on the slow ramp at ss_cold (rows buf_runts, buf_duty_runts, extracted). On the slow ramp READY comes on the 258th CLK_RAW edge at every corner, no counted edge lies below the qualification swing, and CLK_OUT has no runt (CI run of 072723e, seq_ramp, extracted).
     - Sequencer covered; the buffer's runts open (pending buf_runts, buf_duty_runts): a slicer with an amplitude detector and a whole-pulse latch met them on its schematic (design notes, attempt 9), not drawn yet
   * - R7
     - BOOST falls on the gate's edge and steps XG's DC.
     - Medium
     - The boost leg turns off through an RC ramp.
     - run, fast = 1: duty from the first gated cycle (row duty).
     - duty 47.7 to 51.3 % from the first gated cycle, both speeds, every corner (signoff run signoff/santos.toml, extracted).
     - Covered
   * - R8
     - A falling EN cuts the last CLK_OUT pulse.
     - Medium
     - The gate closes through its latch; HOLD and the EN delay keep the analog on.
     - seq bench with EN at seeded random phases; run drops EN while CLK_RAW is high.
     - seq: 0 failures; run: the last pulse whole (see README's table).
     - Covered
   * - R9
     - The model leaves out C_XG, C_S, G_S and reads 12 to 16 % high.
     - High
     - Take them from the core's netlist at each corner.
     - agree: the model's .ac against the transistors' at start-up bias, both speeds, every corner (rows agree_normal, agree_fast).
     - C_XG, C_S, G_S and RB come from the core's two-port admittance at XG and S (gm taken out), gm from two operating points: Rneg within 0.03 to 0.71 % (normal) and 1.41 to 1.70 % (fast) of the transistors' (CI run of 072723e).
     - Covered
   * - R10
     - The hot swing overruns the 3 uW drive level.
     - Low (stretch row)
     - Swing flattened over temperature (R5).
     - drive_level (model, regulate bench, every corner).
     - 1.57 to 2.51 uW (ss_hot) against 3 uW (CI run of 072723e).
     - Covered
   * - R11
     - Start-up measured on the enable kick.
     - Medium
     - Model start-up benches begin at XG's bias; wake reports the kick apart.
     - wake prints kick_mvpp; the model's start-up begins with XG on its bias and 1 uV of motional swing.
     - Kick 9 to 69 uVpp over the crossings and corners (doc/corner-crossings.md); 3.6 to 139 uVpp over the five corners (CI run of 072723e, wake). The model starts with the bias settled and adds the bias settling from the santos_bias run; its operating point takes BOOST at FAST's level, and the startup bench fails a swing over twice the preset 20 us in: 1.1 to 1.5 uVpp at every corner and speed (CI run of 072723e, startup). A kick of the boost leg at t = 0 had shortened the fast start-up by 36 us at tt before (design notes).
     - Covered
   * - R12
     - The model cannot place the boost release.
     - High
     - A buffer element with the qualification swing and delay of santos_buf.
     - startup at fast speed: the XG swing where BOOST falls, against the buffer's qualification swing from the same run.
     - BOOST falls at 0.146 to 0.211 Vpp, 1.13 to 1.15 times the qualification swing of 0.129 to 0.187 Vpp, 256 edges after it (CI run of 072723e, startup, model with santos_buf extracted).
     - Covered
   * - R13
     - CI time has no margin.
     - Medium
     - Budgets per bench; make test prints each bench's wall time and core-seconds.
     - tools/bench_times.py after every signoff run of make test.
     - 11,218 core-seconds against 14,000, make test 1,575 s, CI 27 min (fresh-clone CI of 072723e, extracted); 9,656 and 1,353 s in the run before (a4810b2).
     - Met; the 10 MHz range's share is for the later work
   * - R14
     - The voltage preset in series with Cs left XG 0.26 V above its bias for 15 us.
     - Medium
     - The motional current is preset by a current source across Ls, released with a 0.1 ns edge.
     - run prints XG's operating point, its mean over the first microsecond and its mean over 10 to 11 us (R30).
     - Over the first microsecond XG sits 25.0 mV (normal) and 15.6 mV (fast) above its operating point of 1142.5 mV at 0.39 and 0.43 Vpp, against 260 mV with the voltage preset (signoff sim run, tt, extracted). The rest is M1's rectification at that swing, not the bench (R30).
     - Covered; judged against the settled mean (R30)
   * - R15
     - The regulated swing on transistors is known at tt only.
     - Medium
     - idd's swing as a row at every corner.
     - Row swing_transistors (0.4 to 0.8 Vpp).
     - 0.521 (ff_cold) to 0.628 Vpp over the five corners, fitted from 10 us after the preset (R30; CI run of 072723e, extracted).
     - Covered
   * - R16
     - A note blamed the kit's deep n-well diode for 0.33 uA.
     - Low
     - Cause found: ngspice 45 adds a -24 uS conductance to the instance in um units; the junction now comes from the extracted layout.
     - Operating points of the pw2dn instance (doc/design-notes.md); LVS of santos_core and santos_bias with no ideal element.
     - 0.33 uA reproduced; no ideal junction capacitor left.
     - Closed
   * - R17
     - Copies made with m share one mismatch draw.
     - Medium
     - One instance a unit: MS (20), MDET (25), the IREF, boost and r-path units, MA.
     - LVS of each drawn block; mismatch rows.
     - Rneg sigma 1.8 % normal, 0.3 % fast (16 samples, tt).
     - Covered
   * - R18
     - The buffer's feedback stage has no stability result.
     - Medium
     - Loop gain from a loop break at the inverter's gates (tools/buf_loop.py).
     - Row buf_loop_margin (>= 60 degrees) at every corner.
     - Phase margin 110 to 121 degrees, loop gain at 20 MHz 4.9 to 8.2 dB (extracted).
     - Covered
   * - R19
     - CI stops where python3 is externally managed.
     - Medium
     - .ci/run makes a virtual environment, first on PATH.
     - CI on a fresh clone with /usr/bin first on PATH.
     - Fresh-clone CI of 94f75f8 with /usr/bin first on PATH and an empty HOME passed (25 min); an earlier one (c3afb51) failed on an older Icarus standing first (design notes), fixed in mk/seq.mk.
     - Covered
   * - R20
     - The review table was not where the specification puts it.
     - Low
     - One folder doc/, this table in doc/design_review.rst.
     - This file.
     - Moved.
     - Closed
   * - R21
     - Files opened with summaries.
     - Low
     - One ruled banner a file; reasons beside the devices.
     - Reading the sources.
     - Banners in every source file.
     - Closed
   * - R22
     - The comparator's 19 mV offset swamps the +-123 mV window.
     - High
     - AC-coupled comparator input about B's own mean; 3/1 um input units.
     - Rows buf_offset_sigma (<= 4 mV), buf_qual_mismatch, buf_duty_mismatch (16 samples, tt).
     - Offset sigma 0.83 mV; qualification 0.134 to 0.148 Vpp; duty at 1.1 x 48.1 to 55.3 %, one sample over 55 % (extracted).
     - Offset covered; duty at 1.1 x open on the extracted buffer (pending buf_duty_mismatch)
   * - R23
     - CI time after the drawn circuit and the model is 1.5 to 3 times the aim.
     - Medium
     - Mismatch decks of 30 s or less; ngspice's default reltol of 1e-3 (the run bench's figures within 0.1 % of duty and 0.3 % of swing of 1e-4 at tt); run and reenable end a fixed time after READY (run: WAKE's timer preset nearer its trip point, EN falls 7.5 us after READY); idd and reenable lead the project's rows, since signoff starts runs in row order.
     - tools/bench_times.py in make test.
     - 10,674 core-seconds in all against 11,000 (17,387 before), make test 1,443 s, CI 25 min (fresh-clone CI of 94f75f8); run 3,395, idd 2,029, reenable 1,759 the largest; mismatch samples up to 28 s (reg_detect) and 40 s (buf_mismatch, over the 30 s asked) (extracted). With the model: its 85 regulate runs take their parameters from operating points of about 4 s and run 250 us of model at a 2 ns step, 616 core-seconds in all; startup 864, agree 27 (fresh-clone CI of 072723e).
     - Met; buf_mismatch's samples still take up to 37 s
   * - R24
     - The MIM generator clamps CAV and Cx.
     - Medium
     - CAV as three 20.6 um units; the buffer's small MIMs at 2 um or more.
     - LVS of santos_reg (and of santos_buf once drawn).
     - santos_reg LVS match.
     - Covered for santos_reg; santos_buf open with its layout
   * - R25
     - Device-name probes vanish in extracted netlists.
     - Medium
     - Benches read currents at ports and named nets.
     - reg_detect, bias_ratio, core_negres, rneg_sweep on extracted blocks.
     - All run extracted.
     - Covered
   * - R26
     - The bias ratio r, not the pair, sets the swing's mismatch (sigma 7 %).
     - High
     - Fewer, larger mirrors in moderate inversion; one mirror after the subtraction.
     - Rows bias_r_mismatch (three temperatures) and reg_threshold_mismatch (16 samples, tt).
     - sigma(r) 1.0 % at 27 C, 1.8 % at -40 C, 0.6 % at 125 C; threshold 0.424 to 0.455 Vpp at 3 sigma (extracted).
     - Covered; each of the model's 80 mismatch samples takes its own r, pair offset and MD:MS ratio from operating points (swing_mismatch)
   * - R27
     - DONE was READY delayed by t_gate + t_tail through an inertial d_buffer; READY fell with EN first, the edge was cancelled, and every run went on to t_stop (34.6 us) with the analog off.
     - Medium
     - DONE is EN's own fall (the EN flop's inverted output, which stays high) delayed by t_tail. The deck prints t_gate and t_tail; the post script fails a waveform that ends more than 1 us after READY + t_gate + t_tail. reenable's DONE (READY delayed by t_tail) fires, because READY stays high there.
     - run prints end_late_us; tests/test_post.py feeds the post script a waveform ending at 34.6 us, which must fail. signoff sim reenable, tt.
     - The waveform ends 0.029 us after READY + t_gate + t_tail (26.14 us against 34.60 us), both speeds, with the same gated_cycles (152) and duty_pct (48.06 and 47.85 %) as before (signoff sim run, tt, extracted). reenable's ends 0.0001 us after READY + t_tail (signoff sim reenable, tt, extracted). A run takes 292 s against 327 s (old and new deck at the same time, tt, fast = 0), so the saving is about 35 s a run, 350 core-seconds over the ten runs, not the 900 estimated: the analog-off tail was cheap.
     - Covered
   * - R28
     - The phase-noise estimate would take M1's small-signal gm at start-up bias (about 1.7 mS) where the running oscillator's fundamental Gm is about 0.29 mS (df/d ln gm 2,130 against 110 Hz, about 24 dB too high), leave out the regulator's pair, ITH mirror and MX (about 4 dB), and put Leeson's flat floor where the motional arm filters every noise in series with it; the real floor is the buffer's input stage.
     - Low
     - tools/phase_noise.py: df/dIREF from two transients of the whole circuit at the regulated swing, identical but for IREF, with IDET held at its operating-point value so that the amplitude loop does not take the step back, the frequency read from XG's zero crossings on a time axis corrected for the trapezoidal rule's phase error; .noise of santos_bias, santos_core, santos_reg and santos_buf with IDET held by a bench current (10 Hz to 1 MHz), referred to MD's current; the crystal-filtered part from the open-circuit noise at XG in series with the motional arm; the floor from santos_buf's input-referred noise and the core's noise at XG over the peak swing squared. The parts add in power (tools/phase_noise_math.py). The bench checks that res_high_po makes 4kTR in .noise and that no KLU reaches it. doc/datasheet.md section 10 states what is left out (AM-PM inside the loop's 2.7 kHz, the faster response of XG's mean above RB's corner, VGB's noise through RB, M1's conduction in pulses).
     - phase_noise (stretch rows phase_noise_*, tt, both ranges); tests/test_phase_noise.py (known answers; a factor of 2, a peak-for-Vpp slip, a swapped sign and missing or non-positive inputs fail).
     - At 20 MHz: df/dIREF 117.5 Hz/uA at 1.55 uA in MD (about 182 Hz a unit of ln gm, against R28's 110), IREF-referred noise 85 pA/rtHz at 1 kHz, of which MX gives 57 % of the power and M5 17 % (schematic, scratch runs); the buffer's input noise 42.8 nV/rtHz at XG, twice R28's figure for Rfb alone (Rfb about 60 %, the inverter's NMOS about 40 %, schematic); L = -103.0, -128.7, -135.6 and -135.6 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz; at 10 MHz -105.9, -128.9, -131.7 and -131.7 dBc/Hz (CI run of 5408cb6, phase_noise, tt, extracted). The poly resistors make 4kTR (ratio 1.000).
     - Covered; the estimate stays 16 to 29 dB above the first reference document's figures at 20 MHz (signoff/pending, phase_noise_reference)
   * - R29
     - The CI plan summed to 14,000 core-seconds, over 30 minutes at 7.4 busy cores; today's benches took 10,905 (run 3,343, idd 2,156, reenable 1,970, buf_duty 952).
     - Medium
     - run ends at its marker (R27). idd searches with a first bracket of 0.50 and 0.74 Vpp (preset), inside the stretch where the growth rate falls near-linearly with the swing, and one regula falsi step: three runs of 12 us a corner against eight of 7 us, and at most two more if the bracket misses. buf_duty's slow ramp ends at 0.235 Vpp, 1.25 x the highest opening (27.9 us against 30 us); its start stays at 0.12 Vpp (design notes). The model's parameters come from operating points and ac runs, with no stepped transient a run; the start-up runs stop on the envelope and save only it. make test prints the bench total against 14,000.
     - tools/bench_times.py on the run folders of signoff sim at tt (run, idd) and ss_cold (buf_duty), old and new; the whole make test on a fresh clone.
     - run 327 to 292 s a run; idd 337 to 239 s at tt (36 us simulated against 56 us), 1,322 core-seconds over the five corners; buf_duty 165 to 150 s at ss_cold and 189 to 159 s at ff_cold under different loads, of which the shorter ramp is about 5 s (same figures: runts_slow 33, slow_first_vpp 0.1835 Vpp at ss_cold; 1 and 0.1281 Vpp at ff_cold). Scaled to the CI run of 5b2abef: run about 2,990, idd about 1,530, buf_duty about 925, so today's benches come to about 9,900 core-seconds (extracted). The whole make test with the model and the flow: 11,218 core-seconds, 1,575 s, CI 27 min (fresh-clone CI of 072723e, /usr/bin first on PATH, empty HOME); 9,656 and 1,353 s in the run before (a4810b2).
     - Met at 072723e: 27 min with the model and the flow in. With the 10 MHz range (about 2,200 core-seconds, not 1,200: its buf_qual at every corner and the mode-change run were not in the plan) and the phase-noise estimate (208): make test 1,844 s and 12,825 core-seconds, CI 32 min (fresh-clone CI of 5408cb6), over the 30 min aim and under the 14,000 budget; with idd's 10 MHz fit from 40 us (about 430 more), make test 2,076 s and 14,237 core-seconds, CI 37 min (fresh-clone CI of 416d85d, the same benches 5 to 20 % slower than in the run before): over both. Open: the places to cut are the 10 MHz idd search (three runs of 44 us at tt), the run bench (4,174) and reenable (1,859)
   * - R30
     - r14_xg_mean compared XG's early mean with the operating point; the swing is applied at once, so M1's rectification lifts XG and relaxes through RB, and idd fitted its growth rate over 2 to 7 us inside that transient.
     - Medium
     - Every bench that presets the motional current takes its figures at least 10 us after the preset or after WAKE (run: the period from 10 us, the gated figures after READY; reenable: after READY, 13 us after WAKE; idd: the fit over 10 to 12 us). run compares XG's mean over the first microsecond with its mean over 10 to 11 us. r14_xg_mean left the pending list.
     - run (xg_mean_first_mv, xg_mean_settled_mv, xg_mean_settle_mv); idd at every corner (rows swing_transistors, idd_run).
     - XG's mean is 1167.5 mV over 0 to 1 us at 0.387 Vpp and 1147.6 mV over 10 to 11 us at 0.418 Vpp (normal), 1158.1 and 1152.2 mV at 0.426 and 0.465 Vpp (fast); the settled means are 5.1 and 9.7 mV above the operating point (1142.5 mV), the rectification a slow start-up shows too (signoff sim run, tt, extracted). The early window had biased idd: the regulated swing at tt is 0.529 Vpp and 105.4 uA with the fit from 10 us, against 0.464 Vpp and 158.1 uA over 2 to 7 us; over the corners 0.520 (ss_cold), 0.582 (ss_hot), 0.522 (ff_cold) and 0.628 Vpp (ff_hot), 70.1 to 165.4 uA (signoff sim idd, every corner, extracted).
     - Covered
   * - R31
     - On a fresh clone, make stopped at once (no layout built for the cells of signoff/santos.toml), and make test lacked pytest and matplotlib, which only .ci/run installed.
     - Medium
     - make all builds the sequencer and every cell's GDS; make creates .venv (python3 -m venv, then pip install pytest numpy matplotlib) when it is missing, and exports PATH with .venv/bin first to every recipe. .ci/run calls make venv.
     - A fresh clone with an empty HOME and PATH=/usr/bin:/bin:/usr/local/bin: make, then make pytest; a second fresh clone: make pytest alone.
     - make built the sequencer, four GDS and .venv, then ran the run bench at tt (both speeds, same figures as above); make pytest passed 49 tests, and in the second clone made .venv first (29 s in all).
     - Covered; make test whole passed on a fresh clone (CI of 072723e)
   * - R32
     - Documents said CLK_OUT's duty right after READY stays centred; with mismatch, CLK_RAW's off-centre duty (buf_duty_mismatch) passes the gate.
     - Low
     - The claim narrowed to the case without mismatch.
     - None: no bench runs CLK_OUT with mismatch.
     - None
     - Open with buf_duty_mismatch
   * - S1
     - Re-enable while the crystal rings counts edges of a wrong bias.
     - Medium
     - The wake timer holds the sequencer's counter in reset.
     - reenable (row reenable_duty).
     - 47.9 (ss_hot) to 51.2 % (signoff run signoff/santos.toml, extracted).
     - Covered
   * - S2
     - The gate opens at 0.11 to 0.22 Vpp but duty was measured at 0.4 Vpp.
     - Medium
     - Thresholds symmetric about the stage's own mean; duty at 1.1 x the qualification swing.
     - Rows buf_duty_qual, buf_duty_mismatch.
     - 50.1 to 53.4 % over the corners; 48.1 to 55.3 % over 16 mismatch samples at tt (extracted).
     - Corners covered; mismatch open (pending buf_duty_mismatch)
   * - S3
     - EN falling near a CLK_RAW edge.
     - Medium
     - EN through two CLK_RAW flops; EN delay >= 200 ns.
     - Row en_delay; fault en_unsynchronised must fail seq_bench.
     - 315 ns at ff_cold (signoff sim endelay, santos_bias extracted).
     - Covered
