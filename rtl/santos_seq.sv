//------------------------------------------------------------------------------
// santos_seq.sv  start-up sequencer: edge count, glitch-free gate, boost
//------------------------------------------------------------------------------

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

  // EN synchroniser: first stage on the rising edge, second on the falling edge.
  // This halves the stop latency: EN falling to HOLD falling is at most
  // T + t_high + t_cq + t_dq, about 76 ns at 20 MHz (81 ns at a 60 % high phase),
  // inside santos_bias's EN delay of at least 200 ns. en_s1 has a whole high phase
  // to resolve metastability before en_s2 samples it.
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
