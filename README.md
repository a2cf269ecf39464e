# santos: 20 MHz one-pin Santos crystal oscillator for SKY130

santos is a 20 MHz crystal oscillator macro for SKY130 microcontrollers (industrial sensor
hubs, body electronics). The quartz is the only part off chip, on one pin (XG, at the gate
of the core's single NMOS). Firmware duty-cycles it: it wakes fast from EN, draws a few nA
when off, and regulates its own swing with a Vittoz asymmetric pair in weak inversion, whose
averaged current is taken from the core's bias. A pin (FAST) boosts the core's bias until
the clock is qualified. A small sequencer counts 256 qualified edges, then raises READY and
opens CLK_OUT glitch-free. 1.8 V devices, 1.62 to 1.98 V, -40 to 125 C; crystal bench model
Ls 6.3 mH, Cs 10 fF, Rs 40 ohm, Cp 5 pF, with 1 pF of pin. A pin RANGE selects a second
crystal range, 10 MHz (Ls 25.3 mH, Cs 10 fF, Rs 80 ohm, Cp 5 pF), with about half the core's
bias.

Status: every part of the specification is built, its later work too: the 10 MHz range and
an estimate of close-in phase noise from .noise. The four analog
blocks are drawn (Magic scripts placing the kit's device generators), DRC clean and LVS
matched, and every whole-circuit row runs on their extracted netlists; a Verilog-A model of
the core, its loop and the boost release takes its parameters from those blocks'
simulations and gives the start-up and regulation rows; the sequencer goes through the
kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`. Three rows of the buffer
alone at 20 MHz and its qualification swing at 10 MHz are not met, and the phase-noise
estimate stays above the first reference document's figures: `signoff/pending`, which CI
prints, lists them with their causes.

## Block diagram

```
 EN ---+------------------------------------------------------> [santos_seq] <-- FAST
       |         HOLD (gate open) <---------------------------/  |  |  |  \--> CLK_OUT, READY
       v                                 BOOST <-----------------+  |  |
 [santos_bias]  ENA = EN or (HOLD and EN delayed >= 200 ns)         |  |
   PTAT cell Ip (start-up) -> IREF (+ ramped boost leg), ITAIL, ITH |  |
   RANGE pin high (10 MHz): 3 of 5 IREF units, 2 of 5 boost units   |  |
   VGB (replica of M1 on a PTAT source level), WAKE (wake timer) ---+  | WAKE: count held
   |IREF   |VGB                                                        |   in reset until
   v       v                                                           |   the bias settled
 [santos_core]  M1 (deep n-well, body on source), C1 5 pF XG-S,        |
   XG o---------+ C2 10 pF S-VSSA, MS:MD 20:1 with RC, RB 500 k        |
   |  crystal   |  IREF node: MD carries IREF - IDET                   |
   |  to ground |                                                      |
   +--> [santos_reg]  CC -> M5 (1) | M4 (8), CS on the shared source;  |
   |      mean I5 on CAV at its mirror diode, then - ITH -> IDET (x25) |
   +--> [santos_buf]  CC -> self-biased inverter (gain Cc/Cf) -> Cin -> comparator with
                        hysteresis about B's mean -> Schmitt -> CLK_RAW (quiet below
                        0.13 to 0.18 Vpp) ------------------------------------+
```

Files: `ip/santos_core.spice`, `ip/santos_bias.spice`, `ip/santos_reg.spice`,
`ip/santos_buf.spice` (one block each, sizes and their reasons beside the devices),
`ip/santos_xo.spice` (the analog top, wiring and inter-block wire loads),
`layout/santos_*.tcl` (one Magic script a block, `layout/common.tcl` shared),
`rtl/santos_seq.sv` (the sequencer), `model/santos_xo.va` (the Verilog-A model), `flow/`
(the sequencer's OpenROAD flow: configuration, constraints, script), `benches/` (ngspice
decks), `tools/` (measurement module, post scripts, command benches, the model's benches
and parameter extraction, gm/ID tables, plots), `signoff/` (configurations, the locked
limits, `pending`), `tests/` (pytest, planted faults in `tests/faults/`), `doc/` (datasheet,
model, design notes, review table `design_review.rst`, corner crossings, gm/ID tables, the
datasheet's plots).

## Results

Figures from the CI run of 5408cb6 (`bash .ci/run` on a fresh clone, empty HOME, /usr/bin
first on PATH, 32 min on 8 cores): `signoff run signoff/santos.toml` inside `make test`,
which prints the table build/signoff/santos/spec/table.md. doc/datasheet.md cites the same
run, with the margins, the project's own rows and the curves. santos_core, santos_bias,
santos_reg and santos_buf are simulated from their extracted layouts (wiring capacitance,
no wire resistance); the model takes its parameters from the same extracted blocks at each
corner and sample; the sequencer is its RTL, co-simulated.

| row | limit | figure (worst; range over corners) | from | bench |
|---|---|---|---|---|
| rneg_normal | >= 120 ohm | 160.4 (ss_cold); 160.4 to 190.5 | extracted | negres |
| rneg_fast | >= 160 ohm | 198.1 (ff_cold); 198.1 to 214.1 | extracted | negres |
| startup_fast | <= 2 ms | 1.007 (ff_cold); 0.940 to 1.007 | model | startup |
| startup_normal | <= 5 ms | 1.378 (ss_cold); 1.076 to 1.378 | model | startup |
| swing | 0.4 to 0.8 Vpp | 0.481 (ff_cold) to 0.594 (ff_hot) | model | regulate |
| swing_mismatch | 0.4 to 0.8 Vpp | 0.435 (ff_cold) to 0.622 (ff_hot), mean +- 3 sigma | model | regulate, 16 samples a corner |
| duty | 45 to 55 % | 47.7 (ff_cold, fast); 47.7 to 51.3 | extracted | run, both speeds |
| idd_run | <= 300 uA | 105.7 uA at the regulated 0.528 Vpp (tt) | extracted | idd |
| ipd | <= 1000 nA | 4.70 nA (ff_hot); 3.80 to 4.70 | extracted | pd, 125 C, 1.98 V |
| osc_tt, osc | >= 100 | 152 gated cycles at every corner, both speeds (EN falls 7.5 us after READY, the run ends 0.6 us after EN) | extracted | run |
| buf_start | <= 20 us | 0.98 us (ss_cold) | extracted | wake |
| bias_start | <= 20 us | 5.19 us (ss_hot) | extracted | wake |
| loop_settles | <= 2 % | 0.19 % (tt) | model | startup |
| agree_normal, agree_fast | <= 10 % | 0.71 % (ss_hot), 1.71 % (ff_cold) | model and extracted | agree |
| seq_bench, seq_reset | 0, 0 | 0, 0 | RTL in Icarus | seq |
| flow_route | 0 | 0 | routed, sky130hd | flow |
| slack_setup_slow, _hold_slow, _setup_fast, _hold_fast | >= 0 ns | 8.173, 0.592, 9.603, 0.107 ns | routed, 5 % derate | flow |
| drive_level (stretch) | <= 3 uW | 2.51 uW (ss_hot) | model | regulate |
| startup_normal_3ms (stretch) | <= 3 ms | 1.378 ms (ss_cold) | model | startup |

The 10 MHz range's rows are the project's (architecture section 9; doc/datasheet.md section
9): Rneg 379.6 (ss_cold) to 406.6 ohm at normal speed (>= 240) and 368.5 (ff_cold) to
451.7 ohm fast (>= 320), extracted, every corner; at tt the regulated swing on transistors
0.516 Vpp (with the fit from 40 us, CI run of 416d85d; 0.502 to 0.618 Vpp at the other
corners, doc/range-10mhz.md), 152 gated cycles and duty 47.6 to 47.7 % in both speeds, the model's start-up
1.888 ms fast and 2.021 ms normal (against 4 and 10 ms, gating nothing); the buffer's duty
at 1.1 times its qualification swing 49.8 to 51.2 % at every corner, and its qualification
swing 0.0993 Vpp at tt, under the floor of 0.1 Vpp (0.100 to 0.117 Vpp elsewhere). RANGE
toggled with EN high leaves no CLK_OUT runt (tt). The phase-noise estimate at tt (rows that
gate nothing; doc/datasheet.md section 10): -103.0, -128.7 and -135.6 dBc/Hz at 1 kHz,
10 kHz and 1 MHz from 20 MHz, -105.9, -128.9 and -131.7 dBc/Hz from 10 MHz.

Not met (in `signoff/pending`, with their causes): at 10 MHz the buffer qualifies at 0.0993
Vpp at tt (buf_qualification10); the phase-noise estimate stays 16 to 29 dB above the first
reference document's figures at 20 MHz (phase_noise_reference); the buffer's first CLK_RAW pulse after
qualification is shorter than 40 % of the period at four corners (buf_runts: one runt at
each), the slow ramp gives short low pulses just above the opening (buf_duty_runts, up to
33 at ss_cold), and its duty at 1.1 times the qualification swing reaches 55.3 % in one
mismatch sample of 16 (buf_duty_mismatch). Without mismatch the gated CLK_OUT is not
affected: its duty stays inside 47.7 to 51.3 %, and on a slow ramp the sequencer counts no
edge below the qualification swing (seq_ramp). With mismatch it is affected: CLK_OUT opens at
1.1 to 1.4 times the qualification swing, where a sample's CLK_RAW duty can lie outside 45 to
55 % (buf_duty_mismatch), so at ss_cold the first CLK_OUT cycles after READY can lie outside
45 to 55 % too. Nine attempts on the buffer are recorded in doc/design-notes.md; the ninth
(a slicer, an amplitude detector and a latch that passes only whole pulses) met every buffer
row on its schematic and is not drawn yet.

Planted faults, each caught in the same run: M1's body on VSSA (rneg_fast), santos_reg's CC
drawn at 5 um (the model's swing), MD's strap flipped in the layout (santos_core's LVS), EN
straight into the gate latch (seq_bench).

CI time: `make test` 1,844 s and 12,825 core-seconds against the plan's 14,000, of which
the model's benches take 1,719 (startup 1,068 with the 10 MHz start-up at tt, regulate 628,
agree 23), the phase-noise estimate 208 and the flow 101 s of wall time (the same run;
tools/bench_times.py prints each bench's wall time and core-seconds). Against the CI of
36e0c14 (9,894 core-seconds), the 10 MHz range's runs add about 2,200: the whole circuit at
tt in both speeds and the mode change about 1,400, buf_qual 430, the model's start-up 240,
idd 170, negres 20. The whole CI took 32 min, against the aim of 30. The CI run of 416d85d,
whose table differs only in the 10 MHz idd search (its fit from 40 us, about 430 more
core-seconds), took 37 min: make test 2,076 s and 14,237 core-seconds, over the budget of
14,000; the same benches ran 5 to 20 % longer than in the run of 5408cb6 (run 4,174 against
3,756, regulate 755 against 628), the spread that identical runs have shown before (9,656 to
11,218 on the same sources, review R29).

Each drawn block's own configuration (`signoff run signoff/santos_BLOCK.toml`, extracted,
five corners; the block fed from bench sources through real impedances):

| block | row | limit | figure | area (um2) |
|---|---|---|---|---|
| santos_core | core_rneg_normal | >= 120 ohm | 163.1 (ss_hot) to 201.6 | 19,339 |
| santos_bias | bias_start_block | <= 20 us | 3.40 to 4.41 us (ss_cold) | 19,919 |
| santos_reg | reg_threshold_block | 0.35 to 0.8 Vpp | 0.416 (ss_cold) to 0.510 (ff_hot) | 9,749 |
| santos_buf | buf_qual_block | 0.1 to 0.2 Vpp | 0.129 (ff_cold) to 0.187 (ss_cold) | 9,462 |

Runs outside CI, recorded in doc/corner-crossings.md: each block's shortest bench at the
corner crossings (`make crossings`) and Rneg against M1's gm (`make rneg-sweep`, review R2).
The self-checking sequencer bench runs around a behavioural stand-in of the analog macro
only: around the Verilog-A model each of its 200 trials would be a start-up of about a
millisecond of simulated time, which CI cannot afford; the startup bench co-simulates the
sequencer with the model instead.

## Set-up and use

The project needs ngspice 45 (with d_cosim and its Icarus bridge), Icarus Verilog,
Verilator (the sequencer inside the model's benches), OpenVAF (the Verilog-A model), Magic
and netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), Python
3 with its venv module, the SKY130 kit under `$PDK_ROOT` (`$PDK`, default sky130A), and the
sign-off tool **`signoff`**, the project's sign-off (DRC, LVS, extraction, the rows). make
installs numpy, matplotlib and pytest with pip into a virtual environment, `.venv`, on first
use, and puts it first on PATH. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

    make          # builds the sequencer and the layouts from source, then runs the main job:
                  # the whole circuit with the sequencer co-simulated, at tt, both speeds
    make layout   # each block's GDS in build/layout/ (never committed) and its PNG in doc/
    make model    # the model (build/model/santos_xo.osdi) and the sequencer for its benches
    make test     # what CI runs: pytest, the d_cosim bridge check, then signoff run whole on
                  # every configuration in signoff/, printing each table and the benches'
                  # wall time and core-seconds against the CI budget

One bench at one corner: `make negres CORNER=ss_cold` (also run, idd, pd, wake, dead,
endelay, reenable, reg_detect, buf_qual, buf_duty, seq_ramp, and the model's startup,
regulate and agree); a bench in the 10 MHz range: `signoff sim signoff/santos.toml run
--corner tt --at range=1`. `make flow` runs the sequencer's flow alone. `make gmid`
regenerates the gm/ID tables. `make crossings`, `make rneg-sweep`, `make rneg-sweep10` and
the 10 MHz range's `make run10-corners`, `idd10-corners` and `startup10-corners`
(doc/range-10mhz.md) are the recorded runs outside CI,
and `make plots RUN=... LABEL=...` draws the datasheet's curves from a whole run. A missing
kit stops make and the benches with the name of what is missing.
