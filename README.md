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
command benches), `docs/` (gm/ID tables, design notes, review table).

## Results

Schematic simulations (no layout yet) of the last full sign-off run, `signoff run
signoff/santos.toml` (CI's run of the same commit prints the same table in
build/signoff/santos/spec/table.md). Model rows wait for the Verilog-A model.

| row | limit | figure | from | run |
|---|---|---|---|---|
| rneg_normal | >= 120 ohm | 162 (ss_cold) to 192 ohm | schematic | signoff run, negres, every corner |
| rneg_fast | >= 160 ohm | 193 (ff_cold) to 213 ohm | schematic | signoff run, negres, every corner |
| osc_tt | >= 100 gated cycles | see table.md | schematic | signoff run, run, tt, fast 0 and 1 |
| osc | >= 100 gated cycles | see table.md | schematic | signoff run, run, every corner, both speeds |
| duty | 45 to 55 % | see table.md | schematic | signoff run, run, every corner, both speeds |
| idd_run | <= 300 uA | 86.6 uA at 0.573 Vpp | schematic | signoff run, idd (tools/idd.py), tt |
| ipd | <= 1000 nA | 3.2 to 4.1 nA | schematic | signoff run, pd, 125 C, 1.98 V |
| buf_start | <= 20 us | 0.11 to 0.22 us | schematic | signoff run, wake |
| bias_start | <= 20 us | 0.46 to 0.76 us | schematic | signoff run, wake |
| seq_bench, seq_reset | 0 | 0, 0 | RTL (Icarus) | signoff run, seq |
| startup_*, swing*, loop_settles, agree_*, drive_level | | not built | model | pending |
| flow_route, slack_* | | not built | flow | pending |

## Set-up and use

The project needs ngspice 45 (with d_cosim and its Icarus bridge), Icarus Verilog, Python 3
with numpy and pytest, the SKY130 kit under `$PDK_ROOT` (`$PDK`, default sky130A), and the
sign-off tool **`signoff`**, the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

    make          # builds everything from source and runs the main job: the whole circuit
                  # with the sequencer co-simulated, at tt, both speeds, with its figures
    make test     # what CI runs: pytest, the sequencer's checks, then signoff run whole

One bench at one corner: `make negres CORNER=ss_cold` (also run, idd, pd, wake, dead,
endelay, reenable, reg_detect, buf_qual). `make gmid` regenerates the gm/ID tables. A
missing kit stops make and the benches with the name of what is missing.
