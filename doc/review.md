# Review table

Every finding of the design review of the plan (R1 to R13, `design-review.md` of the
project's shared plan) and of a second review of the plan (cases S1 to S3), with the test or
run that covers it, its result and the run that made it, and its status. All results are
from the schematic (no block is drawn yet; estimated wire loads); "signoff run" is
`signoff run signoff/santos.toml` (every corner), "signoff sim X" one bench.

| finding | test or run | result (run) | status |
|---|---|---|---|
| R1 body effect caps Rneg | negres at every corner; planted fault `m1_body_to_vssa` (M1's body on VSSA) must fail rneg_fast | rneg_fast 193 to 213 ohm over the corners; with the fault 121 to 155 ohm, every corner under 160 (signoff sim negres in a patched copy) | covered |
| R2 too much gm fails fast-start at ff_cold | negres at every corner | rneg_fast 193 ohm at ff_cold, the lowest corner (the CI run of 9f064a8); IREF from the PTAT cell keeps gm near constant | negres covered; the Rneg-against-gm make target at tt, ss_hot, ff_cold is not built (open) |
| R3 detector ill-conditioned | reg_detect: mean I5 against XG swing in the circuit, at -40, 27, 125 C (own rows reg_ratio, reg_threshold) | regulation starts (mean I5 = ITH) at 0.468, 0.470, 0.522 Vpp at -40, 27, 125 C; d ln I5 / d ln A = 1.31 to 1.45 there; x about 3.9 at the regulated swing (K = 8, alpha 0.71, n UT 48 mV) (signoff sim reg_detect) | covered on transistors; the model's law pending with the model |
| R4 threshold taken before averaging | idd: the regulated swing on transistors (the preset where the envelope neither grows nor decays) | 0.572 Vpp at tt, 87.8 uA (idd, tt, in the CI run of 9f064a8) | transistor half covered; the comparison with the model's swing is open (no model yet) |
| R5 one reference cannot flatten the swing | reg_detect at -40, 27, 125 C: r = ITH/ITAIL and the threshold swing | r = 0.629, 0.488, 0.404 at -40, 27, 125 C; the threshold swing moves 0.468 to 0.522 Vpp, a ratio of 1.12 against the budget's 1.35 (signoff sim reg_detect; rows reg_ratio, reg_threshold) | covered on transistors; the regulate rows at every corner wait for the model |
| R6 counting on runts | buf_qual (the buffer, XG ramped from 1 mVpp; rows buf_qualification, buf_quiet_below, buf_runts) | first edge at 0.146 to 0.187 Vpp over the corners, no edge in the wake or at 0.9 x, no runt; the whole-circuit run counts 258 CLK_RAW edges from WAKE to READY with no runt at every corner (both in the CI run of 9f064a8) | buffer covered; the sequencer inside the same ramp is open (pending r6_seq_ramp) |
| R7 BOOST falls on the gate's edge | run, fast = 1: duty from the first gated cycle | 48.6 to 50.2 % over the corners (run, fast = 1, in the CI run of 9f064a8) | covered |
| R8 falling EN cuts the last pulse | seq bench: EN falls at seeded random phases; run: EN falls 0.3 ns after a CLK_RAW rising edge | seq: 0 failures, EN to HOLD at most 78.5 ns; run: last pulse 24.3 to 25.0 ns (whole), EN to the analog enable 74.4 to 75.7 ns (the CI run of 9f064a8) | covered |
| R9 model leaves out parasitics | agree rows | no model yet | open |
| R10 hot swing overruns drive level | drive_level (model) | no model yet | open |
| R11 start-up measured on the enable kick | wake prints the kick apart (kick_mvpp) | 8 to 15 uVpp over the corners (wake in the CI run of 9f064a8): XG rises through RB (3.3 us), a slow step; no start-up figure uses it | covered for transistors; the model benches' 1 uV start is open |
| R12 model cannot place the boost release | buffer element in the model | no model yet | open |
| R13 CI time has no margin | .ci/run prints each step's wall time; make test prints each bench's (tools/bench_times.py, from the run folders of signoff run) | CI on a fresh clone of 9f064a8: make test 541 s; longest benches reenable (5 runs, up to 214 s each), run (10 runs, up to 172 s), idd (180 s) | covered |
| S1 re-enable while the crystal rings | reenable: EN rises with XG ringing at about 0.47 Vpp around 0 V; the sequencer is held in reset by santos_bias's WAKE (wake timer 12 to 26 us) | 240 to 509 CLK_RAW edges before WAKE; duty from the first gated cycle 48.7 to 49.9 % over the corners, 49.5 % at tt (reenable in the CI run of 9f064a8) | fixed (wake timer, WAKE into the sequencer's reset); row reenable_duty |
| S2 gate opens at 0.11 to 0.22 Vpp, duty measured from 0.4 Vpp | the buffer's thresholds are symmetric about its trip point by construction (a replica-centred differential Schmitt); own rows buf_duty_qual (duty at 1.1 x the qualification swing) and buf_duty_swing_low/high (0.2 and 0.8 Vpp), every corner | duty at 1.1 x (the cycle farthest from 50 %): 49.7 to 52.7 % over the corners (buf_qual in the CI run of 9f064a8) | fixed (row buf_duty_qual); run.duty_pct stays the whole circuit's figure |
| S3 EN falling near a CLK_RAW edge | EN through two CLK_RAW flops (second on the falling edge) before the gate latch; EN delay >= 200 ns (row en_delay); planted fault `en_unsynchronised` must fail seq_bench | EN delay 283 ns at ff_cold, 388 at tt, 534 at ss_hot (signoff sim endelay); the fault gives 126 failures (signoff sim seq in a patched copy) | fixed |
