# santos: 20 MHz one-pin Santos crystal oscillator for SKY130

Datasheet. Every figure below comes from one run, the CI run of 5408cb6 (`bash .ci/run` on a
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
clock is qualified. RANGE selects a second crystal range, 10 MHz, with about half the core's
bias (section 9). A small sequencer counts 256 qualified edges, then raises READY, opens
CLK_OUT without a runt and drops the boost. Every device is a 1.8 V device of sky130A.

## 2. Block diagram

```
 EN ---+------------------------------------------------------> [santos_seq] <-- FAST
       |         HOLD (gate open) <---------------------------/  |  |  |  \--> CLK_OUT, READY
       v                                 BOOST <-----------------+  |  |
 [santos_bias]  ENA = EN or (HOLD and EN delayed >= 200 ns)         |  |
   PTAT cell Ip (start-up) -> IREF (+ ramped boost leg), ITAIL, ITH |  |
   RANGE pin high: 3 of 5 IREF units and 2 of 5 boost units on      |  |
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
| RANGE | input | low: 20 MHz crystal; high: 10 MHz crystal (IREF 3 uA normal, 5 uA fast). Static while EN is high (section 6) |
| CLK_OUT | output | the crystal's clock (20 or 10 MHz), low until READY, whole pulses only |
| READY | output | high once 256 qualified edges have been counted |

## 4. Operating conditions

The macro is specified and simulated under the following conditions.

| parameter | value |
|---|---|
| supply VDDA, VDDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| process corners | tt; ss with high resistors and capacitors; ff with low ones |
| crystal bench model | Ls 6.3 mH, Cs 10 fF, Rs 40 ohm, Cp 5 pF (20.05 MHz) |
| crystal bench model, RANGE high | Ls 25.3 mH, Cs 10 fF, Rs 80 ohm, Cp 5 pF (10.01 MHz) |
| pin capacitance on XG | 1 pF |
| load on CLK_OUT, READY | 50 fF, 10 fF |
| EN, FAST and RANGE drivers | sky130_fd_sc_hd output, about 1 kohm |

## 5. Electrical characteristics

Each row of the specification is listed below with its worst figure over the five corners
(tt 1.8 V 27 C; ss 1.62 V at -40 and 125 C; ff 1.98 V at -40 and 125 C), its margin to the
limit, the corner of the worst figure and the source of the figure. Model figures come from
block simulations of the extracted blocks at the same corner (doc/model.md).

| row | limit | worst figure | margin | corner | source | bench |
|---|---|---|---|---|---|---|
| Rneg at 20 MHz, normal speed | >= 120 ohm | 160.4 ohm | 40.4 ohm | ss_cold | extracted | negres |
| Rneg at 20 MHz, fast start | >= 160 ohm | 198.1 ohm | 38.1 ohm | ff_cold | extracted | negres |
| start-up, EN to 90 % of the swing, fast | <= 2 ms | 1.007 ms | 0.993 ms | ff_cold | model | startup |
| start-up, normal speed | <= 5 ms | 1.378 ms | 3.62 ms | ss_cold | model | startup |
| regulated swing | 0.4 to 0.8 Vpp | 0.481 to 0.594 Vpp | 0.081 Vpp | ff_cold | model | regulate |
| regulated swing, 3 sigma of mismatch | 0.4 to 0.8 Vpp | 0.435 to 0.622 Vpp | 0.035 Vpp | ff_cold | model, 16 samples a corner | regulate |
| output duty cycle | 45 to 55 % | 47.7 to 51.3 % | 2.7 % | ff_cold, fast | extracted | run |
| supply current, regulated, normal speed | <= 300 uA | 105.7 uA | 194 uA | tt | extracted | idd |
| power-down current, 125 C, 1.98 V | <= 1000 nA | 4.7 nA | 995 nA | ff | extracted | pd |
| gated output cycles, tt and every corner | >= 100 | 152 | 52 | every corner, both speeds | extracted | run |
| buffer start-up | <= 20 us | 0.98 us | 19.0 us | ss_cold | extracted | wake |
| bias start-up, PTAT cell included | <= 20 us | 5.19 us | 14.8 us | ss_hot | extracted | wake |
| loop settles (envelope ripple, last quarter) | <= 2 % | 0.19 % | 1.81 % | tt | model | startup |
| model against transistors, Rneg, normal | <= 10 % | 0.71 % | 9.3 % | ss_hot | model and extracted | agree |
| model against transistors, Rneg, fast | <= 10 % | 1.71 % | 8.3 % | ff_cold | model and extracted | agree |
| sequencer self-checking bench, failures | 0 | 0 | | | RTL, Icarus | seq |
| sequencer outputs unknown after reset | 0 | 0 | | | RTL, Icarus | seq |
| violations after detailed routing | 0 | 0 | | | OpenROAD flow, sky130hd | flow |
| setup slack, slow corner, 5 % derate | >= 0 ns | 8.173 ns | 8.173 ns | ss, 1.60 V, -40 C | routed, extracted | flow |
| hold slack, slow corner | >= 0 ns | 0.592 ns | 0.592 ns | ss, 1.60 V, -40 C | routed, extracted | flow |
| setup slack, fast corner | >= 0 ns | 9.603 ns | 9.603 ns | ff, 1.95 V, -40 C | routed, extracted | flow |
| hold slack, fast corner | >= 0 ns | 0.107 ns | 0.107 ns | ff, 1.95 V, -40 C | routed, extracted | flow |
| crystal drive level (stretch) | <= 3 uW | 2.51 uW | 0.49 uW | ss_hot | model | regulate |
| start-up, normal speed (stretch) | <= 3 ms | 1.378 ms | 1.62 ms | ss_cold | model | startup |

The project adds rows of its own, all run at every corner unless the table says otherwise.
The main ones are listed below. Three rows of the buffer alone at 20 MHz and its qualification swing at 10 MHz are not met (section 13).

| row | limit | figure | source |
|---|---|---|---|
| regulated swing on transistors (review R15) | 0.4 to 0.8 Vpp | 0.519 (ss_cold) to 0.629 Vpp (ff_hot) | extracted, idd |
| duty after re-enabling with the crystal ringing | 45 to 55 % | 48.0 to 51.2 % | extracted, reenable |
| a dead crystal leaves READY and CLK_OUT low (tt) | 0 edges | 0 | extracted, dead |
| EN falling to the analog enable falling, HOLD high | >= 200 ns | 315 ns (ff_cold) | extracted, endelay |
| buffer qualification swing | 0.1 to 0.2 Vpp | 0.130 (ff_cold) to 0.184 Vpp (ss_cold) | extracted, buf_qual |
| CLK_RAW duty at 1.1 x the qualification swing | 45 to 55 % | 50.1 to 53.4 % | extracted, buf_qual |
| READY on the 258th CLK_RAW edge on a slow ramp (review R6) | 258 | 258, no edge below qualification | extracted, seq_ramp |
| phase margin of the buffer's linear stage | >= 60 deg | 109.7 deg (ff_cold) | extracted, buf_loop |
| Rneg, 16 mismatch samples at tt | >= 120 and >= 160 ohm | 174.7 and 212.7 ohm | extracted, negres |
| regulation threshold, 3 sigma of 16 samples at tt | 0.4 to 0.8 Vpp | 0.424 to 0.455 Vpp | extracted, reg_detect |

## 6. Modes and sequencing

The macro has three states, set by EN and by the sequencer, as the following table shows.

| state | EN | analog blocks | CLK_OUT | READY | BOOST (internal) |
|---|---|---|---|---|---|
| off | low | off, every node clamped | low | low | low |
| starting | high | on; the counter held in reset until WAKE | low | low | FAST |
| running | high | on, swing regulated | the crystal's clock | high | low (ramped off) |

The sequence of a start-up is timed below, from EN rising, at tt unless a range is given.

| event | time | source |
|---|---|---|
| bias settled (IREF within 2 %) | 3.7 to 5.2 us | extracted, wake |
| buffer's input settled at its trip point | 0.15 to 0.98 us | extracted, wake |
| WAKE releases the sequencer's counter | 12.9 to 25.8 us | extracted, wake |
| XG reaches the qualification swing, CLK_RAW starts | 0.13 to 0.19 Vpp | extracted, buf_qual |
| READY, 256 edges later (12.8 us); CLK_OUT opens on a low phase | 0.80 ms fast, 1.01 ms normal | model, startup |
| BOOST falls with READY; the boost leg ramps off | 2.5 us delay, 4.1 us ramp (1.5 to 3.4 and 3.2 to 5.4 us over the corners) | extracted santos_bias, startup |
| swing at 90 % of its final value | 0.94 ms fast, 1.15 ms normal | model, startup |

FAST changes BOOST at once before READY and has no effect after it. When EN falls, the gate
closes on CLK_RAW's next low phase, so the last CLK_OUT pulse is whole (23.9 to 25.4 ns, run,
extracted); HOLD keeps the analog blocks on until then, and an EN delay of at least 315 ns
bounds it if the crystal has stopped. EN falling to HOLD falling takes 74 to 77 ns.

RANGE must not change while EN is high: set it with EN low. A change with EN high is a mode
change that the datasheet does not allow; the mode-change run (RANGE high 4 us after READY and
low again 8 us later, 20 MHz crystal, tt, extracted, CI run of 5408cb6) shows it harmless on the bench:
no CLK_OUT runt, duty 48.09 % over the cycles around RANGE's edges, and XG's swing 0.448 Vpp
before, 0.444 Vpp while RANGE was high and 0.470 Vpp before EN fell. The same case from RANGE high
with the 10 MHz crystal at the other four corners is recorded in doc/range-10mhz.md.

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
| tt | 0.940 | 1.147 | 0.161 | 0.497 | 0.19 |
| ss_cold | 0.996 | 1.378 | 0.211 | 0.490 | 0.18 |
| ss_hot | 0.983 | 1.330 | 0.183 | 0.559 | 0.13 |
| ff_cold | 1.007 | 1.076 | 0.146 | 0.481 | 0.18 |
| ff_hot | 1.004 | 1.079 | 0.173 | 0.594 | 0.13 |

BOOST falls just above the buffer's qualification swing (R12): the crystal grows by about
15 % over the 256 counted edges at fast speed. The model's growth rate while the envelope
rises from 10 uV to 10 mV is compared below with the rate that the transistors' negative
resistance implies, (Rneg - Rs) / (2 Ls), with Rneg from the same run's .ac of the extracted
blocks at start-up bias.

| corner | fast: model (1/ms) | fast: from Rneg (1/ms) | difference | normal: model (1/ms) | normal: from Rneg (1/ms) | difference |
|---|---|---|---|---|---|---|
| tt | 13.95 | 13.82 | +0.9 % | 11.12 | 11.19 | -0.6 % |
| ss_cold | 13.78 | 13.67 | +0.7 % | 9.53 | 9.56 | -0.3 % |
| ss_hot | 13.71 | 13.57 | +1.1 % | 9.72 | 9.73 | -0.2 % |
| ff_cold | 12.72 | 12.55 | +1.4 % | 11.80 | 11.92 | -1.0 % |
| ff_hot | 12.83 | 12.70 | +1.0 % | 11.83 | 11.94 | -0.9 % |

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
| tt | 0.497 | 0.528 | -5.8 % | 105.7 | 1.82 |
| ss_cold | 0.488 | 0.519 | -6.0 % | 69.8 | 1.92 |
| ss_hot | 0.559 | 0.581 | -3.8 % | 97.4 | 2.51 |
| ff_cold | 0.481 | 0.520 | -7.5 % | 136.4 | 1.57 |
| ff_hot | 0.594 | 0.629 | -5.5 % | 164.6 | 2.40 |

The model regulates 4 to 8 % below the transistors at every corner; its parameters are
measured, none is fitted to the transistor swing (doc/design-notes.md, model). The swing
rises with temperature by 1.14 to 1.24 times from -40 to 125 C, because r = ITH/ITAIL falls
with temperature (review R5). With 16 mismatch samples at each corner (the pair's offset,
the ratio r and the MD:MS ratio of each sample from its own operating points) the swing's
mean plus and minus three sigma stays within 0.435 (ff_cold) and 0.622 Vpp (ff_hot) (model);
the widest spread is at the cold corners, where r's own spread is largest (review R26).

![Regulated swing against temperature](swing_temperature.png)

The drive level stays at or below 2.51 uW (ss_hot), under the 3 uW of the stretch row.

## 9. The 10 MHz range

With RANGE high the macro runs a 10 MHz crystal (bench model Ls 25.3 mH, Cs 10 fF, Rs 80 ohm,
Cp 5 pF, with the same 1 pF of pin). Only santos_bias changes: two switches take two of the
five IREF units and three of the five boost units off, so IREF is 3 uA at normal speed and
5 uA at fast-start (5 and 10 uA at 20 MHz). The ceiling of Rneg grows as 1/w and the gm of its
peak falls as w, so half the bias sits near the peak again (doc/range-10mhz.md, section 4).
The regulator, the buffer and the sequencer are unchanged; the 256 counted edges take 25.6 us.
The range's rows are the project's, at the same ratios to Rs as the specification's 20 MHz
rows. Rneg and the buffer run at every corner in CI, the rest at tt; doc/range-10mhz.md
records the other corners (make run10-corners, idd10-corners, startup10-corners). The idd
search at 10 MHz fits its growth rate from 40 us after the preset; its figures at tt (0.516 Vpp,
81.5 uA) come from the CI run of 416d85d, whose table is otherwise the same as that of
5408cb6. The CI run of 5408cb6 fitted from 10 us, while the amplitude loop still settled, and
gave 0.512 Vpp at tt; make idd10-corners on 5408cb6 gave 0.984 Vpp at ff_hot that way
(doc/design-notes.md, benches).

| row | limit | figure | corner | source | bench |
|---|---|---|---|---|---|
| Rneg at 10 MHz, normal speed (3 Rs) | >= 240 ohm | 379.6 (ss_cold) to 406.6 ohm | every corner | extracted | negres |
| Rneg at 10 MHz, fast start (4 Rs) | >= 320 ohm | 368.5 (ff_cold) to 451.7 ohm | every corner | extracted | negres |
| regulated swing on transistors | 0.4 to 0.8 Vpp | 0.516 Vpp (fit from 40 us, see below) | tt; 0.502 to 0.618 Vpp at the other corners | extracted | idd |
| supply current, regulated, normal speed (no row) | | 81.5 uA | tt; 45.8 to 139.2 uA at the other corners | extracted | idd |
| gated output cycles, both speeds (EN 15 us after READY) | >= 100 | 152, both speeds | tt | extracted | run |
| output duty cycle, both speeds | 45 to 55 % | 47.6 (fast) and 47.7 % (normal) | tt | extracted | run |
| the same at the other corners | >= 100; 45 to 55 % | 152; 46.9 to 48.5 % | ss, ff (doc/range-10mhz.md) | extracted | run |
| buffer qualification swing | 0.1 to 0.2 Vpp | 0.0993 (tt, missed) to 0.117 Vpp | every corner | extracted | buf_qual |
| CLK_RAW duty at 1.1 x the qualification swing | 45 to 55 % | 49.8 to 51.2 % | every corner | extracted | buf_qual |
| start-up, fast (gates nothing) | <= 4 ms | 1.888 ms | tt; 1.846 to 2.245 ms at the other corners | model | startup |
| start-up, normal speed (gates nothing) | <= 10 ms | 2.021 ms | tt; 2.071 to 2.225 ms at the other corners | model | startup |

The buffer qualifies at 0.0993 Vpp at tt, under the window's floor of 0.1 Vpp (section 13).
Fast-start gains little at 10 MHz: at tt Rneg is 406.6 ohm at normal speed and 428.1 ohm
fast, and at the ff corners fast lies past the peak (368.5 ohm at ff_cold). The model's
regulated swing at 10 MHz rises to 0.692 (ss_hot) and 0.753 Vpp (ff_hot), against 0.559 and
0.594 Vpp at 20 MHz; the transistors give 0.565 and 0.618 Vpp there, so at 10 MHz and 125 C
the model sits 22 % above them (doc/model.md, section 5).

## 10. Close-in phase noise (estimate)

The phase noise is estimated, not simulated. ngspice has no periodic noise analysis, so the
running oscillator's cyclostationary noise cannot be computed; the estimate combines .noise at
the regulated bias with two transients of the running oscillator (architecture section 10,
review R28). The figures in this section come from the phase_noise bench in the CI run of
5408cb6, at tt on the extracted blocks; the shares of single devices come from scratch runs on
the schematic, which say so. Each range runs at normal speed with its own bench crystal.

| offset | 20 MHz (dBc/Hz) | 10 MHz (dBc/Hz) | first reference document, 20 MHz (dBc/Hz) |
|---|---|---|---|
| 1 kHz | -103.0 | -105.9 | -121 |
| 10 kHz | -128.7 | -128.9 | -145 |
| 100 kHz | -135.6 | -131.7 | |
| 1 MHz | -135.6 | -131.7 | -165 |

The reference figures are those of A 20 MHz crystal oscillator with amplitude control
(section 2), a circuit in a 0.18 um process. The estimate stays 16 to 29 dB above them at 20
MHz. The curves are shown below.

![Phase noise at tt, estimate](phase_noise.png)

### 10.1 Method

L(f) is the sum in power of three parts.

The flicker-induced FM is L(f) = S_f(f) / (2 f^2), with S_f = (df/dIREF)^2 S_I(f). S_I is
the noise of M1's bias current from .noise of santos_bias, santos_core, santos_reg and
santos_buf between 10 Hz and 1 MHz, referred to MD's current by the mirror's gain of 19.5.
IDET is held at its regulated value by a bench current into M5's gate, which lifts it above
M4's (the operating point with a forced pair input). df/dIREF comes from two transients of
the whole circuit with the crystal, started from a preset motional current and identical
but for a step of IREF of at least 8 % present from the operating point on. IDET is held in
both runs at its operating-point value, so that the amplitude loop does not take the step
back. The second run's IREF is set from the first run's growth rate, so that the two runs
lie either side of the current at which the envelope neither grows nor decays. The
frequency comes from XG's rising zero crossings over 40 cycles (30 at 10 MHz) from 4.5 us
after the preset, read on a time axis corrected for the trapezoidal rule's phase error per
step.

The crystal-filtered white part is the noise voltage S_v in series with the motional arm,
which is the open-circuit noise at XG at the carrier with the motional arm removed, plus
4kT Rs. It falls as 1/f^2 through the arm:

L(f) = S_v / (16 pi^2 Ls^2 Im^2 f^2)

where Im is the motional current's peak. This is the (f0 / (2 Q f))^2 term of D. B.
Leeson, A simple model of feedback oscillator noise spectrum (Proceedings of the IEEE,
1966, a letter without sections, its single expression for the phase spectrum), with the
carrier Im Rs across Rs and Q = w0 Ls / Rs, so that Rs cancels.

The floor is the white noise on XG over the peak swing squared, L = (S_xg + S_buf) / A^2.
S_xg is the open-circuit noise at XG at the carrier. S_buf is santos_buf's input-referred
noise at XG, taken at its linear stage's output B with XG driven.

The kit's poly resistors make their thermal noise in .noise: the bench checks
res_high_po and the fixed-width forms that extraction writes against 4kTR (ratio 1.000)
before it runs, and fails otherwise. Every noise deck sets the Sparse solver and is
checked for it, because KLU breaks .noise.

### 10.2 Intermediate figures

The following table lists the parts and inputs at tt.

| figure | 20 MHz, extracted | 10 MHz, extracted |
|---|---|---|
| df/dIREF, IDET held | 117.5 Hz/uA | 138.7 Hz/uA |
| IREF-referred noise (as MD's current) at 1 kHz | 85 pA/rtHz | 52 pA/rtHz |
| IREF-referred noise (as MD's current) at 100 kHz | 28 pA/rtHz | 20 pA/rtHz |
| regulated MD current (IREF) | 1.55 uA (4.90 uA) | 0.77 uA (2.95 uA) |
| swing at XG | 0.519 Vpp | 0.490 Vpp |
| motional current, peak | 0.314 mA | 0.148 mA |
| open-circuit noise at XG at the carrier | 1.7 nV/rtHz | 2.8 nV/rtHz |
| buffer input noise at XG | 42.8 nV/rtHz | 63.4 nV/rtHz |
| flicker FM at 1 kHz | -103.0 dBc/Hz | -105.9 dBc/Hz |
| crystal-filtered part at 1 kHz | -142.3 dBc/Hz | -143.8 dBc/Hz |
| floor | -135.6 dBc/Hz | -131.7 dBc/Hz |

Below about 20 kHz the flicker FM dominates. At 1 kHz, MX (santos_reg's subtraction
device), whose flicker is copied 25 times into IDET, gives 57 % of the bias path's noise
power, and M5 gives 17 % (schematic, 20 MHz). RN and CN filter the detector's ripple at
1.6 MHz and pass this noise; the reference document places an RC at its core transistor's
gate against the amplitude control's noise (section 1.3). Above about 50 kHz the buffer's
input noise sets the floor: Rfb's strips nearest A give about 60 % of its power, and the
inverter's NMOS about 40 %. It is about twice review R28's figure for Rfb alone.

### 10.3 What the estimate leaves out

- Inside the amplitude loop's bandwidth, about 2.7 kHz, the loop restores Gm and the
  frequency moves through AM-PM only. The FM shown there, and the figure at 1 kHz, are the
  open-loop values.
- Above the loop's bandwidth, the envelope's response to Gm noise moves the frequency
  through the swing. With IDET held, the runs' frequency difference did not follow their
  swing difference (under 1 Hz per mV, schematic), so this path is taken as small.
- Above RB's corner (about 50 kHz), XG's mean follows S through C1. A step of IREF read
  over the 3 us after it gave 1,263 Hz/uA against the slow 157 Hz/uA (20 MHz, schematic,
  scratch runs), so the FM part may be up to 18 dB higher there. At 100 kHz it would then
  reach the floor's level and raise L by up to about 3.5 dB.
- The noise is taken at the mean bias of each device. M1's conduction in pulses and the
  buffer's sampling of its broadband noise at each crossing are not modelled.
- VGB's noise through RB, which moves XG's mean, is not included.

## 11. Power-down

With EN low every path from VDDA to VSSA holds an off device of L >= 0.5 um and every bias
net is clamped. The analog blocks draw 3.8 (ss) to 4.7 nA (ff) at 125 C and 1.98 V (pd
bench, extracted). The sequencer's supply VDDD is not included.

## 12. Layout

The four analog blocks are drawn by Magic scripts (layout/) that place the kit's device
generators; each is DRC clean (the kit's KLayout deck and Magic's rules) and matches its
schematic in LVS. Their areas are listed below.

| block | area (um2) | matching |
|---|---|---|
| santos_core | 19,339 | MD : MS = 1 : 20 units, common centroid with MD at the centre, dummies on the rim; M1 in its own p-well in deep n-well; C1 and C2 as arrays of 24.85 um MIM units |
| santos_bias | 19,919 | MN1 : MN2 = 1 : 8 units, the PMOS mirror units, common centroid, dummies; the two RANGE switches in the outline's free corner |
| santos_reg | 9,749 | M5 : M4 = 1 : 8 units, 3 x 3 with M5 at the centre and dummies on the rim |
| santos_buf | 9,462 | inverter units and comparator inputs interleaved in one row, dummies |

The blocks take 58,469 um2 in all, against an area budget of 40,000 um2; the 15 pF of C1
and C2 alone take 7,400 um2. The sequencer routes on sky130_fd_sc_hd (flow bench).

The plots below are drawn by KLayout from the GDS that `make layout` builds from the scripts
of 5408cb6.

![santos_core](layout_santos_core.png) ![santos_bias](layout_santos_bias.png)
![santos_reg](layout_santos_reg.png) ![santos_buf](layout_santos_buf.png)

The negative resistance against M1's gm (santos_core extracted, `make rneg-sweep` on 5408cb6)
peaks at 209.7 to 234.4 ohm and stays at 167.7 ohm or more over the fast-start bias window of
1.4 to 4.1 mS at tt, ss_hot and ff_cold.

![Rneg against gm](rneg_gm.png)

## 13. Limitations

- The buffer's first CLK_RAW pulse after qualification is shorter than 40 % of the period at
  four corners (one runt each, buf_runts), a slow ramp through the opening gives up to 33
  short pulses at ss_cold (buf_duty_runts), and one of 16 mismatch samples reaches 55.3 %
  duty at 1.1 times its qualification swing (buf_duty_mismatch), all on the extracted
  buffer. Without mismatch the sequencer does not pass them on: CLK_OUT opens 256 edges
  later, at 1.1 to 1.4 times the qualification swing, its duty stays at 47.7 to 51.3 %, and
  on the slow ramp READY still comes on the 258th edge with no edge below qualification. With
  mismatch it can: where CLK_OUT opens, a sample's CLK_RAW duty can still lie outside 45 to
  55 % (buf_duty_mismatch) and the gate passes it unchanged, so at ss_cold the first CLK_OUT
  cycles after READY can lie outside 45 to 55 % as well. A buffer with a slicer and an
  amplitude detector is planned to close them.
- The duty of CLK_RAW against the swing, for the buffer alone, is shown below (buf_duty,
  extracted).

![Duty against swing](duty_swing.png)

- A crystal that stops after READY freezes CLK_OUT: there is no clock monitor.
- The figures of sections 7 and 8 come from the model, whose limits are listed in
  doc/model.md (section 5).
- At 10 MHz the buffer qualifies at 0.0993 Vpp at tt, just under the window's floor of 0.1 Vpp
  (buf_qualification10); the planned buffer sets the qualification swing by its detector's
  step, not by the comparator's window, which follows the frequency.
- The phase-noise estimate (section 10) stays 16 to 29 dB above the first reference
  document's figures, from the regulator's flicker at 1 kHz and the buffer's input noise at
  1 MHz. It is an estimate from .noise and two transients, not a periodic noise analysis.
- RANGE must be static while EN is high (section 6).
