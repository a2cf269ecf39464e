// santos_seq: start-up sequencer of the santos 20 MHz crystal oscillator macro
// (architecture section 4; review findings R6, R8).
//
//  - wake low (the analog is off, or its bias has not settled) resets everything
//    asynchronously; its release is synchronised by two flops on rising clk_raw.
//  - After the release, 256 rising clk_raw edges are counted; then ready rises and
//    stays high until reset. Seen from wake: ready rises on the 258th rising edge
//    after wake rose (2 synchroniser edges + 256 counted edges).
//  - boost = fast & ~ready, combinational from the pin.
//  - clk_out = clk_raw AND a latch transparent while clk_raw is low (glitch-free
//    gate): the gate opens and closes only on a low phase, so every clk_out pulse
//    is a whole clk_raw high phase. It opens once ready and the synchronised en
//    are both high.
//  - en is asynchronous to clk_raw and reaches the gate latch only through two
//    clk_raw flops (first on the rising edge, second on the falling edge): no
//    asynchronous path from en to the latch or to clk_out.
//  - hold = the latch's output: high while the gate is open. santos_bias keeps
//    the analog on while hold is high, for at most its EN delay (>= 200 ns).
//
// Worst case from en falling to hold falling, clock period T, high phase t_high:
//   en falls just after the aperture of a rising edge -> en_s1 takes it on the
//   next rising edge (<= T later); en_s2 takes it on the following falling edge
//   (+ t_high); the latch is transparent from that same falling edge, so hold
//   falls t_cq(en_s2) + t_dq(latch) later:
//     t_en_hold <= T + t_high + t_cq + t_dq = 50 + 25 + ~1 = ~76 ns at 20 MHz and
//     50 % duty (~81 ns at a 60 % high phase), against the >= 200 ns EN delay.
//   Best case about t_high (25 ns). en_s1 has the high phase (>= 20 ns at 20 MHz)
//   to resolve metastability before en_s2 samples it: ample for sky130 flops.
//
// Reset: wake low clears the latch as well as the flops (see the latch below).
//
// Size: 2 + 9 + 2 flip-flops, one latch, a 9-bit incrementer and three gates.

module santos_seq (
  input  logic clk_raw,  // santos_buf output; toggles only above the qualification swing
  input  logic en,       // EN pin, asynchronous to clk_raw
  input  logic fast,     // FAST pin: boost the start-up until ready
  input  logic wake,     // santos_bias: high once the bias settled, low (async) when the analog is off
  output logic clk_out,  // CLK_OUT pin: gated clk_raw, whole pulses only
  output logic ready,    // READY pin: 256 edges counted
  output logic boost,    // to santos_bias: boost leg on
  output logic hold      // to santos_bias: gate open, keep the analog on
);

  // Reset release synchroniser: run rises on the 2nd rising clk_raw edge after wake.
  logic [1:0] rst_sync;
  always_ff @(posedge clk_raw or negedge wake)
    if (!wake) rst_sync <= 2'b00;
    else       rst_sync <= {rst_sync[0], 1'b1};

  logic run;
  assign run = rst_sync[1];

  // Edge counter; cnt[8] is ready. Held at 0 while run is low: its reset is wake
  // alone, and with run low its input equals its reset value, so an asynchronous
  // wake release cannot disturb it.
  logic [8:0] cnt;
  always_ff @(posedge clk_raw or negedge wake)
    if (!wake)                cnt <= '0;
    else if (run && !cnt[8])  cnt <= cnt + 9'd1;

  assign ready = cnt[8];

  // FAST moves BOOST at once before ready; no effect after.
  assign boost = fast & ~ready;

  // EN synchroniser: first stage on the rising edge, second on the falling edge
  // (halves the stop latency; a high phase of resolution time is ample at 20 MHz).
  logic en_s1, en_s2;
  always_ff @(posedge clk_raw or negedge wake)
    if (!wake) en_s1 <= 1'b0;
    else       en_s1 <= en;

  always_ff @(negedge clk_raw or negedge wake)
    if (!wake) en_s2 <= 1'b0;
    else       en_s2 <= en_s1;

  // Glitch-free gate: latch transparent while clk_raw is low, AND with clk_raw.
  // en_s2 changes just after a falling edge, inside the transparent phase, and has
  // the whole low phase to settle before the latch closes on the rising edge.
  // Non-blocking, as for the flip-flops (Verilator's COMBDLY note does not apply).
  // wake low clears the latch too: wake falls only when the analog enable falls, that is
  // after the gate has closed (HOLD low) or, with HOLD high, after the EN delay when
  // CLK_RAW has stopped; so the clear never cuts a running pulse, and no output is left
  // unknown while CLK_RAW is high after a reset (a bench that starts with the analog
  // already running, CLK_RAW high, showed CLK_OUT unknown until CLK_RAW first fell).
  logic gate_q;
  /* verilator lint_off COMBDLY */
  always_latch
    if (!wake)         gate_q <= 1'b0;
    else if (!clk_raw) gate_q <= ready & en_s2;
  /* verilator lint_on COMBDLY */

  assign clk_out = clk_raw & gate_q;
  assign hold    = gate_q;

endmodule
