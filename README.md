# santos: 20 MHz one-pin Santos crystal oscillator for SKY130

santos is a 20 MHz crystal oscillator macro for SKY130 microcontrollers (industrial sensor
hubs, body electronics). The quartz is the only part off chip, on one pin (XG, at the gate
of the core's single NMOS). Firmware duty-cycles it: it wakes fast from EN, draws a few nA
when off, and regulates its own swing with a Vittoz asymmetric pair in weak inversion, whose
averaged current is taken from the core's bias. A pin (FAST) boosts the core's bias until
the clock is qualified. A small sequencer counts 256 qualified edges, then raises READY and
opens CLK_OUT glitch-free. 1.8 V devices, 1.62 to 1.98 V, -40 to 125 C; crystal bench model
Ls 6.3 mH, Cs 10 fF, Rs 40 ohm, Cp 5 pF, with 1 pF of pin.

Status: the whole analog circuit drawn. The four analog blocks are Magic scripts placing
the kit's device generators; each is DRC clean (KLayout deck and Magic), matches its
schematic in LVS, and meets its own row extracted at the five corners. The whole-circuit
rows run on the extracted blocks. The Verilog-A model, the sequencer's flow and the
datasheet are not built yet. What is not met or not built stands in `signoff/pending`,
which CI prints.

## Block diagram

```
 EN ---+------------------------------------------------------> [santos_seq] <-- FAST
       |         HOLD (gate open) <---------------------------/  |  |  |  \--> CLK_OUT, READY
       v                                 BOOST <-----------------+  |  |
 [santos_bias]  ENA = EN or (HOLD and EN delayed >= 200 ns)         |  |
   PTAT cell Ip (start-up) -> IREF (+ ramped boost leg), ITAIL, ITH |  |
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
`rtl/santos_seq.sv` (the sequencer), `benches/` (ngspice decks), `tools/` (measurement
module, post scripts, gm/ID tables, command benches, the layout plots),
`signoff/` (configurations, the locked limits, `pending`), `tests/` (pytest, planted
faults in `tests/faults/`), `doc/` (gm/ID tables, design notes, review table
`design_review.rst`, corner crossings, layout plots `layout_santos_*.png`).

## Results

Figures from the CI run of 94f75f8 (`bash .ci/run` on a fresh clone, empty HOME, /usr/bin
first on PATH, 25 min on 8 cores, 2026-12-25): `signoff run signoff/santos.toml` inside
`make test`, which prints the table build/signoff/santos/spec/table.md; a run of the same
sources before (2882669) gave the same figures.
santos_core, santos_bias, santos_reg and santos_buf are simulated from their extracted
layouts (wiring capacitance, no wire resistance); the sequencer is its RTL, co-simulated.
Model and flow rows wait for their parts.

| row | limit | figure (worst; range over corners) | from | bench |
|---|---|---|---|---|
| rneg_normal | >= 120 ohm | 160.9 (ss_cold); 160.9 to 190.7 | extracted | negres, every corner |
| rneg_fast | >= 160 ohm | 198.0 (ff_cold); 198.0 to 214.3 | extracted | negres, every corner |
| osc_tt | >= 100 | 152 gated cycles (tt, both speeds; EN falls 7.5 us after READY, the run ends 0.6 us after EN) | extracted | run, tt, both speeds |
| osc | >= 100 | 152 at every corner | extracted | run, every corner, both speeds |
| duty | 45 to 55 % | 47.7 (ff_cold, fast); 47.7 to 51.3 | extracted | run, every corner, both speeds |
| idd_run | <= 300 uA | 158.1 uA at the regulated 0.464 Vpp | extracted | idd (tools/idd.py), tt |
| ipd | <= 1000 nA | 4.70 nA (ff_hot); 3.80 to 4.70 | extracted | pd, 125 C, 1.98 V |
| buf_start | <= 20 us | 0.98 us (ss_cold) | extracted | wake, every corner |
| bias_start | <= 20 us | 5.19 us (ss_hot) | extracted | wake, every corner |
| seq_bench, seq_reset | 0, 0 | 0, 0 | RTL in Icarus | seq |
| startup_fast, startup_normal, swing, swing_mismatch, loop_settles, agree_normal, agree_fast, drive_level, startup_normal_3ms | | not built | model | pending |
| flow_route, slack_* | | not built | flow | pending |

The project's own rows (same run, extracted): a dead crystal leaves READY and CLK_OUT low;
EN delay 315 ns at ff_cold (>= 200); duty 48.0 % (ss_hot) from the first gated cycle after
re-enabling with the crystal still ringing; the regulated swing on transistors 0.463 to
0.623 Vpp (R15); the buffer's first edge at 0.130 to 0.184 Vpp, no edge below it, its duty
at 1.1 times that swing 50.1 to 53.4 %, at 0.2 and 0.8 Vpp 46.6 to 53.8 %, 32 to 42 fF on
XG, phase margin of its linear stage 110 to 121 degrees (R18); regulation starting at 0.416
to 0.496 Vpp (tt, -40 to 125 C).

Mismatch (16 samples at tt, fixed seeds, extracted): Rneg 177.3 to 186.1 ohm (normal),
212.2 to 215.2 ohm (fast); r = ITH/ITAIL 0.473 to 0.502 at 27 C at 3 sigma (0.586 to 0.651
at -40 C, 0.394 to 0.410 at 125 C); the regulation threshold 0.424 to 0.455 Vpp at
3 sigma; the buffer's qualification swing 0.134 to 0.148 Vpp, its comparator's centre
sigma 0.83 mV at B.

Not met (in `signoff/pending`, with their causes): the buffer's first CLK_RAW pulse after
qualification is shorter than 40 % of the period at four corners (buf_runts: one runt at
each), the slow ramp gives short low pulses just above the opening (buf_duty_runts, up to
33 at ss_cold), and its duty at 1.1 times the qualification swing reaches 55.3 % in one
mismatch sample of 16 (buf_duty_mismatch); XG's mean after the preset (r14_xg_mean, 25.1 mV
against 10 mV). The gated CLK_OUT is not affected by the first three: its duty stays inside
47.7 to 51.3 %. Nine attempts on the buffer are recorded in doc/design-notes.md; the ninth
(a slicer, an amplitude detector and a latch that passes only whole pulses) meets every
buffer row on its schematic and is not drawn yet.

CI time: `make test` 1,443 s and 10,674 core-seconds against the plan's 11,000 (the same
run; tools/bench_times.py prints each bench's wall time and core-seconds).

Each drawn block's own configuration (`signoff run signoff/santos_BLOCK.toml`, extracted,
five corners; the block fed from bench sources through real impedances):

| block | row | limit | figure | area (um2) |
|---|---|---|---|---|
| santos_core | core_rneg_normal | >= 120 ohm | 163.1 (ss_hot) to 201.6 | 19,339 |
| santos_bias | bias_start_block | <= 20 us | 3.44 to 4.40 us (ss_cold) | 19,919 |
| santos_reg | reg_threshold_block | 0.35 to 0.8 Vpp | 0.416 (ss_cold) to 0.510 (ff_hot) | 9,749 |
| santos_buf | buf_qual_block | 0.1 to 0.2 Vpp | 0.129 (ff_cold) to 0.187 (ss_cold) | 9,462 |

Runs outside CI, recorded in doc/corner-crossings.md: each block's shortest bench at the
corner crossings (`make crossings`) and Rneg against M1's gm (`make rneg-sweep`, review R2).

## Set-up and use

The project needs ngspice 45 (with d_cosim and its Icarus bridge), Icarus Verilog, Magic
and netgen, KLayout, Python 3 with its venv module, the SKY130 kit under `$PDK_ROOT` (`$PDK`,
default sky130A), and the sign-off tool **`signoff`**, the project's sign-off (DRC, LVS,
extraction, the rows). make installs numpy, matplotlib and pytest with pip into a virtual
environment, `.venv`, on first use, and puts it first on PATH. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

    make          # builds the sequencer and the layouts from source, then runs the main job:
                  # the whole circuit with the sequencer co-simulated, at tt, both speeds
    make layout   # each block's GDS in build/layout/ (never committed) and its PNG in doc/
    make test     # what CI runs: pytest, the d_cosim bridge check, then signoff run whole on
                  # every configuration in signoff/, printing each table and the benches'
                  # wall time and core-seconds against the CI budget

One bench at one corner: `make negres CORNER=ss_cold` (also run, idd, pd, wake, dead,
endelay, reenable, reg_detect, buf_qual, buf_duty). `make gmid` regenerates the gm/ID tables.
`make crossings` and `make rneg-sweep` are the recorded runs outside CI. A missing kit stops
make and the benches with the name of what is missing.
