# Design notes

Each design failure met while building santos, with its cause and its fix. Figures name
the run that made them; all are schematic (no block is drawn yet) at tt, 1.8 V, 27 C
unless a corner is named.

## Measured at tt (first whole circuit)

| figure | value | run |
|---|---|---|
| Rneg, normal speed (start-up bias) | 184 ohm | signoff sim negres (`make negres`), tt, schematic |
| Rneg, fast-start | 213 ohm | same run |
| regulated swing at XG, on transistors | 0.572 Vpp | idd bench (`make idd`, tools/idd.py: the preset swing where the envelope neither grows nor decays), tt, schematic, in the CI run of 9f064a8 |
| running current, regulated, normal speed | 87.8 uA | same run |
| power-down current, 125 C, 1.98 V | 3.6 nA (tt process), 4.1 nA (ff) | signoff sim pd (`make pd`), schematic |
| qualification swing (first CLK_RAW edge, XG ramped up from 1 mVpp) | 0.158 Vpp | signoff sim buf_qual (`make buf_qual`), tt, schematic |
| gated output, both speeds | 264 cycles, duty 49.4 % (fast = 1), 49.5 % (fast = 0) | run bench, tt, in the CI run of 9f064a8 |

The figures of the last full sign-off run stand in README.md's table.

## Failures and fixes

### Bias (santos_bias)
- **Start-up injector stuck on.** The PTAT cell ran at 2.76 uA whatever RP was: the
  start-up's pull-up (0.42/8 um PMOS with 1.8 V on its gate) matched the sense device, so
  SU sat at 0.67 V and the injector fed VP. Fix: pull-up 0.42/20 um, sense device 4/0.5 um;
  SU now sits near 0 V once the cell runs, and RP sets Ip (1.0 uA at 230 um).
- **Mirror ratios off by 22 % (model bins).** A 20 um PMOS copying a 4 um diode gave 3.9
  instead of 5 uA: the kit's models are binned by width. Fix: every ratio is drawn as units
  of one width (m = 5 of 4 um).
- **Spurious current of the kit's p-well/deep n-well diode.** `sky130_fd_pr__model__parasitic__diode_pw2dn`
  drew about 0.33 uA at 0.5 V in ngspice (a test with an ideal 225 kohm and 2 uA), which
  lifted VGB's replica source from 0.45 to 0.76 V and VGB to 1.47 V. Fix: the junction
  stands as its capacitance (an estimate beside the wire loads) in santos_bias and santos_core.
- **No room for a VGS/R reference.** A Vth-referenced cell stacks VSG(p) + VDS + VGS(n):
  1.19 + 0.1 + 0.62 V at ss, -40 C, 0.1 uA/um (pfet_01v8's |VTH| is about 1.05 to 1.15 V),
  more than 1.62 V. Fix: one self-biased PTAT cell; ITAIL = Ia - VGS(MA)/R0 from a diode and
  resistor in parallel, ITH a copy of Ip/2. r = ITH/ITAIL falls with temperature (0.66, 0.51,
  0.42 at -40, 27, 125 C in a first op run of santos_bias), the resistor corner cancels.
- **EN delay too short at ff_cold.** 207 ns with RD = 500 kohm (signoff sim endelay, ff_cold)
  against the 200 ns that the stop synchroniser needs. Fix: 700 kohm: 283 ns at ff_cold,
  388 ns at tt, 534 ns at ss_hot.
- **Wake timer three times too fast.** A 0.42/8 um PMOS copied 80 nA where W/L against the
  4/2 um diode says 26 nA (narrow-width bin); WAKE came 7.7 us after EN. Fix: two in series,
  WAKE at 12 to 26 us over the corners (signoff sim wake).

### Regulator (santos_reg)
- **PMOS pair did not regulate.** The first cut used a PMOS Vittoz pair (gates on ground,
  for headroom). In a transient from 0.74 Vpp the envelope still grew (sigma +4200 1/s): the
  kit's pfet_01v8 reaches gm/ID of only about 17 (n UT about 60 mV), its peaks left weak
  inversion, and mean I5 reached 0.25 uA against ITH = 0.9 uA. Fix: an NMOS pair (n UT 48 mV
  measured at the operating point), K = 8, gate bias from the IREF node (MD's VGS), averaging
  on a PMOS diode with 4 pF.
- **Attenuation much stronger than planned.** CC 62 fF over CA 30 fF gave alpha 0.37, not 0.6:
  M5's gate and RATT's body add about 80 fF. Fix: no CA, CC 200 fF: alpha 0.71.
- **Ports not connected.** santos_reg's ports ITAIL and ITH were declared but the netlist used
  internal names (VSRC, DTH), so ITH read 0 in the first operating point. Fix: the nodes are
  the ports.
- **Noise filter only 4x faster than the RC node, kept for now.** The plan asks for the
  MD/MS filter (0.15 us) to be at least 10x faster than tau_RC; the averaging node is
  0.6 us (CAV 4 pF on a 6.6 uS diode), kept short for the loop's stability margin and to
  hold CAV's area. The whole-circuit runs regulate with no sign of squegging over 34 us,
  which is far shorter than the loop's settling; the model's loop_settles row will judge it.
- **Known coupling, kept for now:** M4's gate sits on the IREF node; when IDET takes all of
  IREF (swing far above regulation) the node falls, the tail leaves saturation and mean I5
  stops rising (reg_detect: flat at 0.69 uA above 0.74 Vpp). The core is off there anyway.

### Buffer (santos_buf)
- **Gain from R and C spread too much.** A shunt-feedback gain of R_fb w C_c spreads 1.56:1
  over the res/cap corners, and with the supply's +-10 % it would fill the whole 0.1 to
  0.2 Vpp qualification window. Fix: gain Cc/Cf (a MIM ratio, 2; 1.5 to 1.7 after loop
  gain); R_fb (2 Mohm) only self-biases.
- **Edge at enable.** The comparator's output rose with the rails before its input did.
  Fix: an RC (about 0.5 us) holds CLK_RAW low after ENA rises, and A is clamped low in
  power-down so the wake settles into the idle state.
- **Lopsided single-ended Schmitt.** Its thresholds sat off-centre by a share of
  (VD - 2 Vm)/VD that moved 1 to 7 % with temperature: about 600 ns of silence after the
  first edge, and no toggling at all at 1.1 x in some runs. Fix: a differential comparison
  of DP = 0.88 B + 0.12 OUTB against DM = 0.88 R + 0.12 VD/2, R a one-unit replica of the
  inverter: thresholds symmetric about the trip point by construction.
- **B moved with the output state.** The divider's current stepped B's DC 10 to 35 mV with
  each toggle. Fix: a matching resistor from OUT into B cancels it.
- **Half-width replica off by 10 to 17 mV** (the kit's narrow-width threshold shift). Fix:
  identical units as separate instances.
- **A two-stage OTA comparator** was slow and slewed unevenly (extra hysteresis one way).
  Fix: two self-biased complementary (Bazes) stages on the switched rail.
- **Chatter near the gate opening.** Without Cb, 1 ns pulses on a slow ramp at ss_hot; with
  Cb alone, a toggle every 1.5 cycles up to 5 % above the opening at ss_cold. Fix: Cb plus
  the canceller. Still seen: from the opening to about 3 % (ss_cold) or 5 % (ss_hot) above
  it CLK_RAW toggles every 1.5 cycles with whole pulses (74 to 76 ns); the crystal's growth
  over the 256 counted edges (10 % at normal speed) carries the swing out of that band
  before the gate opens.
- **Half a toggle inside a pulse.** Where XG's peak barely crosses a threshold, the
  comparator's output CO swung part way (to 0.75 V from 1.6 V) and back within a few
  nanoseconds, before OUTB's step through Cb could lock it; the plain inverter CO -> E
  passed that on, and CLK_RAW dipped to 0.84 V (vdd/2 + 30 mV) inside its first high pulse
  on the slow ramp at ss_cold: 1 runt (signoff run of 4c05c64; the ngspice census before
  it counted 0). Cause: the hysteresis loop runs through three inverters and Cb, slower
  than the time the input spends beyond a threshold on a marginal cycle. Fix: CO -> E is a
  six-transistor Schmitt inverter (thresholds 0.58 / 1.16 V at ss_cold), so a partial CO
  swing moves nothing unless it passes the local threshold. After it: 0 runts at ss_cold
  (signoff sim buf_duty, ss_cold), qualification unchanged at 0.187 Vpp (signoff sim
  buf_qual, ss_cold). Not fully closed: a probe of six slow-ramp phases (a0 = 0.1200 to
  0.1219 Vpp) at ss_cold, tt and ss_hot (a scratch copy of buf_duty.sp, not in CI)
  still shows E going part way (to 72 % of VD) 8 times in 6 of the 18 runs; OUT filters
  it, and CLK_RAW's worst excursion inside a pulse is 6 % of vdd (ss_hot). A faster lock
  of the loop (hysteresis taken from E, or a latch in the comparator) is open. In the CI
  run of 9f064a8, buf_duty_runts is 0 at every corner.
- Figures of the buffer alone (buf_qual in the CI run of 9f064a8, schematic):
  qualification 0.146 to 0.187 Vpp over the five corners, duty at 1.1 x 49.7 to 52.7 %,
  34 uA at tt (70 uA at ff_hot), 40 to 51 fF on XG, no runts.

### Sequencer (santos_seq)
- **CLK_OUT unknown after reset while CLK_RAW is high.** The gate latch had no reset and is
  transparent only while CLK_RAW is low; the run bench starts with the analog running and
  CLK_RAW high, so CLK_OUT sat at mid-rail (unknown) until CLK_RAW first fell, and the runt
  count failed osc at ss_cold and ss_hot (signoff sim run). Fix: wake low clears the latch
  too. wake falls only after the analog enable falls, when the gate has closed or CLK_RAW
  has stopped, so the clear never cuts a running pulse.
- **A failing logic check read as a crash.** The Icarus bench ended with $fatal, which
  signoff reads as a run that could not be measured, so a planted logic fault was no catch.
  Fix: the bench ends normally and prints failures = N and unknown_outputs = N, which
  signoff judges (rows seq_bench, seq_reset).
- Bench traps of Icarus 13 met while writing the sequencer's bench (not design failures):
  $isunknown returns 1 on a concatenation of known nets (use ^v === 1'bx); a continuous
  assignment with a variable rise delay drops its fall delay; an x on clk_raw counts as a
  rising edge. A mutation of the RTL (EN straight into the latch) passed the first bench
  because wake fell at the same instant; the bench now allows HOLD to change only on a
  falling CLK_RAW edge.

### Benches
- **Preset swing to the wrong level.** vcs0 = 160 V on the motional Cs gave 0.372 Vpp at tt,
  not 0.4: 172 V (run), 225 V for 0.47 Vpp with the analog off (reenable).
- **WAKE too early for the run bench's start.** With the wake timer's capacitor preset to
  0.6 V, WAKE could start above its trip point at some corner and leave the sequencer
  unreset; 0.35 V with EN dropping at 34 us (READY at 25 us at ss_hot).
- Measurement module: the envelope's running mean leaked a frequency offset into the swing,
  its mean was not exact, and repeated time points (wrdata's 9 digits) turned off the peak
  refinement; each fixed and covered by a test in tests/test_measure.py.
- **The buffer benches' own edge census missed glitches.** buf_qual.sp and buf_duty.sp
  counted runts in ngspice's control language, six copies of one census, as (rises past
  10 % less rises past 90 %) plus (falls past 90 % less falls past 10 %): a glitch that
  leaves a rail and comes back adds one to each pair and counts zero. Found on reading the
  decks again, not by a failing run. Fix: the decks write their waveforms and tools/post.py
  takes every figure with tools/measure.py, as the other benches do: runts from
  gated_cycles (which now also counts an excursion before the first edge, with a test), and
  duty as the cycle farthest from 50 % (the mean before), as run.duty_pct. Figures at tt
  after the change: qualification 0.158 Vpp, duty at 1.1 x 51.5 %, 0 runts (signoff sim
  buf_qual, tt); duty 51.1 % at 0.2 Vpp, 50.3 % at 0.8 Vpp, 0 runts on the slow ramp
  (signoff sim buf_duty, tt), schematic.

### Tables and tools
- **pfet_01v8_lvt has no model under L = 0.35 um**; the gm/ID generator stopped on it. Fix:
  lengths per device in tools/gmid.py.
