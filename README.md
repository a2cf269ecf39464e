# santos: 20 MHz one-pin Santos crystal oscillator for SKY130

santos is a 20 MHz crystal oscillator macro for SKY130 microcontrollers (industrial sensor
hubs, body electronics). The quartz is the only part off chip, on one pin (XG, at the gate
of the core's single NMOS). Firmware duty-cycles it: it wakes fast from EN, draws a few nA
when off, and regulates its own swing with a Vittoz asymmetric pair in weak inversion, whose
averaged current is taken from the core's bias. A pin (FAST) boosts the core's bias until
the clock is qualified. A small sequencer counts 256 qualified edges, then raises READY and
opens CLK_OUT glitch-free. 1.8 V devices, 1.62 to 1.98 V, -40 to 125 C; crystal bench model
Ls 6.3 mH, Cs 10 fF, Rs 40 ohm, Cp 5 pF, with 1 pF of pin.

Status: first whole circuit, schematic only (no block is drawn yet). What is not met or not
built stands in `signoff/pending`, which CI prints.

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
   +--> [santos_buf]  CC -> self-biased inverter (gain Cc/Cf) -> Schmitt (replica-centred)
                        -> CLK_RAW (quiet below about 0.15 Vpp) ----------+
```

Files: `ip/santos_core.spice`, `ip/santos_bias.spice`, `ip/santos_reg.spice`,
`ip/santos_buf.spice` (one block each, sizes and their reasons beside the devices),
`ip/santos_xo.spice` (the analog top, wiring), `rtl/santos_seq.sv` (the sequencer),
`benches/` (ngspice decks), `tools/` (measurement module, post scripts, gm/ID tables,
command benches), `doc/` (gm/ID tables, design notes, review table).

## Results

Schematic simulations (no layout yet; estimated wire loads) from the CI run of 9f064a8 (`bash .ci/run` on a fresh clone, empty HOME, 2026-12-24):
`signoff run signoff/santos.toml` inside `make test`, which prints the run's table
(build/signoff/santos/spec/table.md). Model and flow rows wait for their parts.

| row | limit | figure (worst; range over corners) | from | run |
|---|---|---|---|---|
| rneg_normal | >= 120 ohm | 161.5 (ss_cold); 161.5 to 191.9 | schematic | negres, every corner |
| rneg_fast | >= 160 ohm | 193.5 (ff_cold); 193.5 to 212.7 | schematic | negres, every corner |
| osc_tt | >= 100 | 264 gated cycles, both speeds | schematic | run, tt, fast 0 and 1 |
| osc | >= 100 | 183 (ss_hot); 183 to 307 | schematic | run, every corner, both speeds |
| duty | 45 to 55 % | 48.6 (ss_cold, fast); 48.6 to 50.3 | schematic | run, every corner, both speeds |
| idd_run | <= 300 uA | 87.8 uA at the regulated 0.572 Vpp | schematic | idd (tools/idd.py), tt |
| ipd | <= 1000 nA | 4.06 nA (ff); 3.2 to 4.1 | schematic | pd, 125 C, 1.98 V |
| buf_start | <= 20 us | 0.22 us (ss_hot) | schematic | wake, every corner |
| bias_start | <= 20 us | 0.76 us (ss_cold) | schematic | wake, every corner |
| seq_bench, seq_reset | 0, 0 | 0, 0 | RTL in Icarus | seq |
| startup_fast, startup_normal, swing, swing_mismatch, loop_settles, agree_normal, agree_fast, drive_level, startup_normal_3ms | | not built | model | pending |
| flow_route, slack_* | | not built | flow | pending |

The project's own rows (same run): a dead crystal leaves READY and CLK_OUT low (0 edges);
EN delay 283 ns at ff_cold (>= 200); duty 48.7 % (ss_cold) from the first gated cycle after
re-enabling with the crystal still ringing; the buffer's first edge at 0.146 to 0.187 Vpp,
its duty (the cycle farthest from 50 %) at 1.1 times that swing 49.7 to 52.7 %, at 0.2 and
0.8 Vpp 49.7 to 52.2 %, no runt (slow ramp included), 40 to 51 fF on XG; r = ITH/ITAIL 0.63, 0.49, 0.40 at -40, 27, 125 C, regulation starting at
0.47 to 0.52 Vpp.

## Set-up and use

The project needs ngspice 45 (with d_cosim and its Icarus bridge), Icarus Verilog, Python 3
with numpy and pytest, the SKY130 kit under `$PDK_ROOT` (`$PDK`, default sky130A), and the
sign-off tool **`signoff`**, the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

    make          # builds everything from source and runs the main job: the whole circuit
                  # with the sequencer co-simulated, at tt, both speeds, with its figures
    make test     # what CI runs: pytest, the d_cosim bridge check, then signoff run whole
                  # (which runs the sequencer's Icarus bench), printing its table

One bench at one corner: `make negres CORNER=ss_cold` (also run, idd, pd, wake, dead,
endelay, reenable, reg_detect, buf_qual, buf_duty). `make gmid` regenerates the gm/ID tables. A
missing kit stops make and the benches with the name of what is missing.
