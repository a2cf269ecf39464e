# santos: 20 MHz one-pin Santos crystal oscillator for SKY130

Datasheet. Every figure below comes from one run, the CI run of 072723e (`bash .ci/run` on a
fresh clone, which runs `signoff run` on every configuration), unless a section names
another, and each figure says whether it comes from the extracted layout, the schematic or
the Verilog-A model. The curves are drawn by tools/datasheet_plots.py (`make plots`) from the
same run.

## 1. Description

santos is a crystal oscillator macro for SKY130 microcontrollers in industrial sensor hubs
and body electronics. The quartz is the only external part and uses one pin, XG, at the gate
of the core's single NMOS. The macro wakes from EN in about a millisecond, draws a few nA
when off, and holds the crystal's swing with a Vittoz asymmetric pair in weak inversion,
whose averaged current is taken from the core's bias. FAST boosts the core's bias until the
clock is qualified. A small sequencer counts 256 qualified edges, then raises READY, opens
CLK_OUT without a runt and drops the boost. Every device is a 1.8 V device of sky130A.

## 2. Block diagram

```
 EN ---+------------------------------------------------------> [santos_seq] <-- FAST
       |         HOLD (gate open) <---------------------------/  |  |  |  \--> CLK_OUT, READY
       v                                 BOOST <-----------------+  |  |
 [santos_bias]  ENA = EN or (HOLD and EN delayed >= 200 ns)         |  |
   PTAT cell Ip (start-up) -> IREF (+ ramped boost leg), ITAIL, ITH |  |
   VGB (replica of M1), WAKE (wake timer) --------------------------+  |
   |IREF   |VGB                                                        |
   v       v                                                           |
 [santos_core]  M1 (deep n-well, body on source), C1 5 pF XG-S,        |
   XG o---------+ C2 10 pF S-VSSA, MS:MD 20:1 with RC, RB 500 k        |
   |  crystal   |  IREF node: MD carries IREF - IDET                   |
   +--> [santos_reg]  CC -> M5 (1) | M4 (8), CS on the shared source;  |
   |      mean I5 on CAV at its mirror diode, then - ITH -> IDET (x25) |
   +--> [santos_buf]  self-biased inverter -> comparator with hysteresis -> CLK_RAW
```

## 3. Pin description

The macro's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply and ground, the core logic's |
| XG | analog | crystal pin: the crystal from XG to ground on the board |
| EN | input | high runs the oscillator, low powers it down (asynchronous) |
| FAST | input | high boosts the core's bias until READY (fast start-up) |
| CLK_OUT | output | the 20 MHz clock, low until READY, whole pulses only |
| READY | output | high once 256 qualified edges have been counted |

## 4. Operating conditions

The macro is specified and simulated under the following conditions.

| parameter | value |
|---|---|
| supply VDDA, VDDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| process corners | tt; ss with high resistors and capacitors; ff with low ones |
| crystal bench model | Ls 6.3 mH, Cs 10 fF, Rs 40 ohm, Cp 5 pF (20.05 MHz) |
| pin capacitance on XG | 1 pF |
| load on CLK_OUT, READY | 50 fF, 10 fF |
| EN and FAST drivers | sky130_fd_sc_hd output, about 1 kohm |

## 5. Electrical characteristics

Each row of the specification is listed below with its worst figure over the five corners
(tt 1.8 V 27 C; ss 1.62 V at -40 and 125 C; ff 1.98 V at -40 and 125 C), its margin to the
limit, the corner of the worst figure and the source of the figure. Model figures come from
block simulations of the extracted blocks at the same corner (doc/model.md).

| row | limit | worst figure | margin | corner | source | bench |
|---|---|---|---|---|---|---|
| Rneg at 20 MHz, normal speed | >= 120 ohm | 160.9 ohm | 40.9 ohm | ss_cold | extracted | negres |
| Rneg at 20 MHz, fast start | >= 160 ohm | 198.0 ohm | 38.0 ohm | ff_cold | extracted | negres |
| start-up, EN to 90 % of the swing, fast | <= 2 ms | 1.008 ms | 0.992 ms | ff_cold | model | startup |
| start-up, normal speed | <= 5 ms | 1.371 ms | 3.63 ms | ss_cold | model | startup |
| regulated swing | 0.4 to 0.8 Vpp | 0.481 to 0.595 Vpp | 0.081 Vpp | ff_cold | model | regulate |
| regulated swing, 3 sigma of mismatch | 0.4 to 0.8 Vpp | 0.445 to 0.613 Vpp | 0.045 Vpp | ff_cold | model, 16 samples a corner | regulate |
| output duty cycle | 45 to 55 % | 47.7 to 51.3 % | 2.7 % | ff_cold, fast | extracted | run |
| supply current, regulated, normal speed | <= 300 uA | 105.9 uA | 194 uA | tt | extracted | idd |
| power-down current, 125 C, 1.98 V | <= 1000 nA | 4.7 nA | 995 nA | ff | extracted | pd |
| gated output cycles, tt and every corner | >= 100 | 152 | 52 | every corner, both speeds | extracted | run |
| buffer start-up | <= 20 us | 0.98 us | 19.0 us | ss_cold | extracted | wake |
| bias start-up, PTAT cell included | <= 20 us | 5.19 us | 14.8 us | ss_hot | extracted | wake |
| loop settles (envelope ripple, last quarter) | <= 2 % | 0.18 % | 1.82 % | ss_cold | model | startup |
| model against transistors, Rneg, normal | <= 10 % | 0.71 % | 9.3 % | ss_cold | model and extracted | agree |
| model against transistors, Rneg, fast | <= 10 % | 1.70 % | 8.3 % | ff_cold | model and extracted | agree |
| sequencer self-checking bench, failures | 0 | 0 | | | RTL, Icarus | seq |
| sequencer outputs unknown after reset | 0 | 0 | | | RTL, Icarus | seq |
| violations after detailed routing | 0 | 0 | | | OpenROAD flow, sky130hd | flow |
| setup slack, slow corner, 5 % derate | >= 0 ns | 8.173 ns | 8.173 ns | ss, 1.60 V, -40 C | routed, extracted | flow |
| hold slack, slow corner | >= 0 ns | 0.592 ns | 0.592 ns | ss, 1.60 V, -40 C | routed, extracted | flow |
| setup slack, fast corner | >= 0 ns | 9.603 ns | 9.603 ns | ff, 1.95 V, -40 C | routed, extracted | flow |
| hold slack, fast corner | >= 0 ns | 0.107 ns | 0.107 ns | ff, 1.95 V, -40 C | routed, extracted | flow |
| crystal drive level (stretch) | <= 3 uW | 2.51 uW | 0.49 uW | ss_hot | model | regulate |
| start-up, normal speed (stretch) | <= 3 ms | 1.371 ms | 1.63 ms | ss_cold | model | startup |

The project adds rows of its own, all run at every corner unless the table says otherwise.
The main ones are listed below. Three rows of the buffer alone are not met (section 11).

| row | limit | figure | source |
|---|---|---|---|
| regulated swing on transistors (review R15) | 0.4 to 0.8 Vpp | 0.521 (ff_cold) to 0.628 Vpp (ff_hot) | extracted, idd |
| duty after re-enabling with the crystal ringing | 45 to 55 % | 48.0 to 51.3 % | extracted, reenable |
| a dead crystal leaves READY and CLK_OUT low (tt) | 0 edges | 0 | extracted, dead |
| EN falling to the analog enable falling, HOLD high | >= 200 ns | 315 ns (ff_cold) | extracted, endelay |
| buffer qualification swing | 0.1 to 0.2 Vpp | 0.130 (ff_cold) to 0.184 Vpp (ss_cold) | extracted, buf_qual |
| CLK_RAW duty at 1.1 x the qualification swing | 45 to 55 % | 50.1 to 53.4 % | extracted, buf_qual |
| READY on the 258th CLK_RAW edge on a slow ramp (review R6) | 258 | 258, no edge below qualification | extracted, seq_ramp |
| phase margin of the buffer's linear stage | >= 60 deg | 109.7 deg (ff_cold) | extracted, buf_loop |
| Rneg, 16 mismatch samples at tt | >= 120 and >= 160 ohm | 177.3 and 212.2 ohm | extracted, negres |
| regulation threshold, 3 sigma of 16 samples at tt | 0.4 to 0.8 Vpp | 0.424 to 0.455 Vpp | extracted, reg_detect |

## 6. Modes and sequencing

The macro has three states, set by EN and by the sequencer, as the following table shows.

| state | EN | analog blocks | CLK_OUT | READY | BOOST (internal) |
|---|---|---|---|---|---|
| off | low | off, every node clamped | low | low | low |
| starting | high | on; the counter held in reset until WAKE | low | low | FAST |
| running | high | on, swing regulated | 20 MHz | high | low (ramped off) |

The sequence of a start-up is timed below, from EN rising, at tt unless a range is given.

| event | time | source |
|---|---|---|
| bias settled (IREF within 2 %) | 3.8 to 5.2 us | extracted, wake |
| buffer's input settled at its trip point | 0.15 to 0.98 us | extracted, wake |
| WAKE releases the sequencer's counter | 12.9 to 25.8 us | extracted, wake |
| XG reaches the qualification swing, CLK_RAW starts | 0.13 to 0.19 Vpp | extracted, buf_qual |
| READY, 256 edges later (12.8 us); CLK_OUT opens on a low phase | 0.80 ms fast, 1.01 ms normal | model, startup |
| BOOST falls with READY; the boost leg ramps off | 2.5 us delay, 4.1 us ramp (1.5 to 3.3 and 3.2 to 5.4 us over the corners) | extracted santos_bias, startup |
| swing at 90 % of its final value | 0.94 ms fast, 1.14 ms normal | model, startup |

FAST changes BOOST at once before READY and has no effect after it. When EN falls, the gate
closes on CLK_RAW's next low phase, so the last CLK_OUT pulse is whole (24.0 to 25.4 ns, run,
extracted); HOLD keeps the analog blocks on until then, and an EN delay of at least 315 ns
bounds it if the crystal has stopped. EN falling to HOLD falling takes 74 to 77 ns.

## 7. Start-up

The start-up is simulated with the model (doc/model.md): the crystal's motional current is
preset so that XG starts on its bias with about 1 uV of swing, since a transient is
noiseless, and the sequencer runs co-simulated. The figure shows the envelope at tt in both
speeds.

![Start-up envelope at tt](startup_envelope.png)

The following table gives the start-up at each corner. The time includes the bias settling
that precedes the model's start (3.7 to 4.7 us, santos_bias extracted).

| corner | fast start (ms) | normal (ms) | BOOST falls at (Vpp) | final swing (Vpp) | envelope ripple (%) |
|---|---|---|---|---|---|
| tt | 0.939 | 1.144 | 0.161 | 0.497 | 0.17 |
| ss_cold | 0.992 | 1.371 | 0.211 | 0.491 | 0.18 |
| ss_hot | 0.980 | 1.325 | 0.184 | 0.559 | 0.14 |
| ff_cold | 1.008 | 1.075 | 0.146 | 0.481 | 0.17 |
| ff_hot | 1.004 | 1.078 | 0.173 | 0.594 | 0.14 |

BOOST falls just above the buffer's qualification swing (R12): the crystal grows by about
15 % over the 256 counted edges at fast speed. The model's growth rate while the envelope
rises from 10 uV to 10 mV is compared below with the rate that the transistors' negative
resistance implies, (Rneg - Rs) / (2 Ls), with Rneg from the same run's .ac of the extracted
blocks at start-up bias.

| corner | fast: model (1/ms) | fast: from Rneg (1/ms) | difference | normal: model (1/ms) | normal: from Rneg (1/ms) | difference |
|---|---|---|---|---|---|---|
| tt | 13.96 | 13.83 | +0.9 % | 11.15 | 11.22 | -0.6 % |
| ss_cold | 13.82 | 13.71 | +0.8 % | 9.58 | 9.60 | -0.2 % |
| ss_hot | 13.75 | 13.61 | +1.0 % | 9.75 | 9.77 | -0.2 % |
| ff_cold | 12.71 | 12.54 | +1.4 % | 11.82 | 11.94 | -1.0 % |
| ff_hot | 12.82 | 12.70 | +1.0 % | 11.84 | 11.96 | -1.0 % |

The model grows within -1.0 to +1.4 % of the rate that Rneg implies at every corner and
speed. In the same runs the swing 20 us after the start is 1.1 to 1.5 uVpp, so no start-up
figure leans on a kick of the boost leg or of the enable (R11).

## 8. Regulation

The swing is regulated at normal speed by the amplitude loop. The model's regulated swing
(regulate bench, from the swing where the Vittoz law reaches ITH, 250 us) is compared in the
following table with the transistors' (idd bench: the preset swing at which the envelope of
the extracted circuit neither grows nor decays, fitted 10 to 12 us after the preset).

| corner | model (Vpp) | transistors (Vpp) | model against transistors | supply current, transistors (uA) | drive level, model (uW) |
|---|---|---|---|---|---|
| tt | 0.497 | 0.528 | -5.8 % | 105.8 | 1.83 |
| ss_cold | 0.489 | 0.521 | -6.1 % | 69.6 | 1.92 |
| ss_hot | 0.559 | 0.582 | -3.9 % | 97.0 | 2.51 |
| ff_cold | 0.481 | 0.521 | -7.6 % | 136.3 | 1.57 |
| ff_hot | 0.595 | 0.628 | -5.4 % | 165.2 | 2.40 |

The model regulates 4 to 8 % below the transistors at every corner; its parameters are
measured, none is fitted to the transistor swing (doc/design-notes.md, model). The swing
rises with temperature by 1.14 to 1.24 times from -40 to 125 C, because r = ITH/ITAIL falls
with temperature (review R5). With 16 mismatch samples at each corner (the pair's offset,
the ratio r and the MD:MS ratio of each sample from its own operating points) the swing's
mean plus and minus three sigma stays within 0.445 (ff_cold) and 0.613 Vpp (ff_hot) (model);
the widest spread is at the cold corners, where r's own spread is largest (review R26).

![Regulated swing against temperature](swing_temperature.png)

The drive level stays at or below 2.51 uW (ss_hot), under the 3 uW of the stretch row.

## 9. Power-down

With EN low every path from VDDA to VSSA holds an off device of L >= 0.5 um and every bias
net is clamped. The analog blocks draw 3.8 (ss) to 4.7 nA (ff) at 125 C and 1.98 V (pd
bench, extracted). The sequencer's supply VDDD is not included.

## 10. Layout

The four analog blocks are drawn by Magic scripts (layout/) that place the kit's device
generators; each is DRC clean (the kit's KLayout deck and Magic's rules) and matches its
schematic in LVS. Their areas are listed below.

| block | area (um2) | matching |
|---|---|---|
| santos_core | 19,339 | MD : MS = 1 : 20 units, common centroid with MD at the centre, dummies on the rim; M1 in its own p-well in deep n-well; C1 and C2 as arrays of 24.85 um MIM units |
| santos_bias | 19,919 | MN1 : MN2 = 1 : 8 units, the PMOS mirror units, common centroid, dummies |
| santos_reg | 9,749 | M5 : M4 = 1 : 8 units, 3 x 3 with M5 at the centre and dummies on the rim |
| santos_buf | 9,462 | inverter units and comparator inputs interleaved in one row, dummies |

The blocks take 58,469 um2 in all, against an area budget of 40,000 um2; the 15 pF of C1
and C2 alone take 7,400 um2. The sequencer routes on sky130_fd_sc_hd (flow bench).

![santos_core](layout_santos_core.png) ![santos_bias](layout_santos_bias.png)
![santos_reg](layout_santos_reg.png) ![santos_buf](layout_santos_buf.png)

The negative resistance against M1's gm (santos_core extracted, `make rneg-sweep` on 072723e)
peaks at 209.7 to 234.4 ohm and stays at 167.7 ohm or more over the fast-start bias window of
1.4 to 4.1 mS at tt, ss_hot and ff_cold.

![Rneg against gm](rneg_gm.png)

## 11. Limitations

- The buffer's first CLK_RAW pulse after qualification is shorter than 40 % of the period at
  four corners (one runt each, buf_runts), a slow ramp through the opening gives up to 33
  short pulses at ss_cold (buf_duty_runts), and one of 16 mismatch samples reaches 55.3 %
  duty at 1.1 times its qualification swing (buf_duty_mismatch), all on the extracted
  buffer. The sequencer does not pass them on: CLK_OUT opens 256 edges later, at 1.1 to 1.4
  times the qualification swing, and its duty stays at 47.7 to 51.3 %, and on the slow ramp
  READY still comes on the 258th edge with no edge below qualification. A buffer with a
  slicer and an amplitude detector is planned to close them.
- The duty of CLK_RAW against the swing, for the buffer alone, is shown below (buf_duty,
  extracted).

![Duty against swing](duty_swing.png)

- A crystal that stops after READY freezes CLK_OUT: there is no clock monitor.
- The figures of sections 7 and 8 come from the model, whose limits are listed in
  doc/model.md (section 5).
- The 10 MHz crystal range and the close-in phase-noise estimate are not built yet.
