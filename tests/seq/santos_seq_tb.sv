//------------------------------------------------------------------------------
// santos_seq_tb.sv  self-checking bench of santos_seq around an analog model
//------------------------------------------------------------------------------
// Behavioural analog macro (times shortened where only their order matters)
//   ena      en | (hold & en delayed by T_EN_DELAY, the 200 ns minimum)
//   wake     rises 0.3..3 us after ena (seeded), falls with it
//   clk_raw  20 MHz, high phase 20/25/30 ns, once the crystal is above the
//            qualification swing; rings T_RING after ena falls
// signoff judges the printed figures failures and unknown_outputs.
`timescale 1ns/1ps

module santos_seq_tb;

  localparam integer N_TRIALS   = 200;
  localparam integer SEED       = 20240611;
  localparam real    PERIOD     = 50.0;    // 20 MHz
  localparam real    T_EN_DELAY = 200.0;   // santos_bias EN delay, minimum
  localparam real    T_RING     = 5000.0;  // crystal ringing above qualification after ENA falls
  localparam real    SIM_LIMIT  = 40000.0 * (N_TRIALS + 2);  // watchdog, simulated ns

  integer seed = SEED;
  integer passes = 0, failures = 0, unknown_outputs = 0;

  // ---------------- analog model ----------------
  logic en, fast;
  logic en_dly = 1'b0;          // the EN delay RC starts discharged
  real  t_wake  = 1000.0;       // bias settling time of the next wake-up
  real  t_start = 1000.0;       // crystal growth time of the next start
  real  t_high  = 25.0;         // clk_raw high phase
  logic osc = 1'b0;
  logic osc_run = 1'b1;         // 0: crystal stopped (last trial)
  logic crystal_stopped = 1'b0;

  wire  clk_raw, clk_out, ready, boost, hold;
  wire  ena;
  logic wake = 1'bx;            // bias not yet powered
  logic xtal = 1'b0;            // crystal swing above the qualification swing

  always @(en) en_dly <= #(T_EN_DELAY) en;
  assign ena = en | (hold & en_dly);

  // Procedural delays: Icarus 13 drops the fall delay of a continuous assignment
  // whose rise delay is a variable.
  integer ena_gen = 0;
  task automatic after_ena(input integer g, input real d, input bit is_wake, input bit v);
    #(d);
    if (ena_gen == g) begin
      if (is_wake) wake = v;
      else         xtal = v;
    end
  endtask

  always @(ena) begin
    ena_gen = ena_gen + 1;
    if (ena === 1'b1) begin
      fork
        after_ena(ena_gen, t_wake, 1'b1, 1'b1);    // bias settles
        after_ena(ena_gen, t_start, 1'b0, 1'b1);   // crystal grows (if not still ringing)
      join_none
    end else begin
      wake = (ena === 1'b0) ? 1'b0 : 1'bx;         // analog off: wake low at once
      if (ena === 1'b0)
        fork after_ena(ena_gen, T_RING, 1'b0, 1'b0); join_none   // ringing decays
    end
  end

  assign clk_raw = osc & (ena === 1'b1) & xtal;

  initial begin : oscillator
    #13.777;                                      // arbitrary phase
    forever begin
      if (osc_run) osc = 1'b1;
      #(t_high);
      if (osc_run) osc = 1'b0;
      #(PERIOD - t_high);
    end
  end

  santos_seq dut (
    .clk_raw (clk_raw), .en (en), .fast (fast), .wake (wake),
    .clk_out (clk_out), .ready (ready), .boost (boost), .hold (hold)
  );

  // ---------------- helpers ----------------
  integer shown = 0;
  task automatic fail(input string what);
    failures = failures + 1;
    if (shown < 20) begin
      $display("FAIL at %0.3f ns: %s", $realtime, what);
      shown = shown + 1;
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) passes = passes + 1;
    else    fail(what);
  endtask

  function automatic integer urange(input integer lo, input integer hi);
    integer r;
    r = $random(seed);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  // Icarus 13's $isunknown returns 1 for a concatenation of known nets: use the
  // reduction XOR, which is x when any bit is x or z.
  function automatic bit unknown4(input logic [3:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic real abs_r(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---------------- monitors ----------------
  // Unknown outputs: after the first reset (1 ns), any X or Z is counted.
  logic x_armed = 1'b0;
  always @(clk_out or ready or boost or hold)
    if (x_armed && unknown4({clk_out, ready, boost, hold})) begin
      unknown_outputs = unknown_outputs + 1;
      fail("an output is unknown");
    end

  // After every wake fall: all outputs known and at their reset values.
  always @(negedge wake) begin
    #0.001;
    if (unknown4({clk_out, ready, boost, hold})) begin
      unknown_outputs = unknown_outputs + 1;
      fail("unknown output after wake fell");
    end else begin
      passes = passes + 1;
    end
    check(ready === 1'b0 && boost === fast, "ready/boost not reset by wake");
    if (!crystal_stopped || clk_raw === 1'b0)
      check(clk_out === 1'b0 && (clk_raw === 1'b1 || hold === 1'b0),
            "clk_out/hold not low after wake fell");
  end

  // Edge count from wake to ready.
  integer edges_since_wake = 0;
  real    t_wake_rise = -1.0, t_clk_rise = -1.0, t_clk_fall = -1.0;
  bit     ambiguous = 0;
  integer ready_edges_ok = 0;

  always @(posedge wake) begin
    t_wake_rise = $realtime;
    edges_since_wake = 0;
    ambiguous = (t_clk_rise == $realtime);
  end

  always @(posedge clk_raw) begin
    t_clk_rise = $realtime;
    if (wake === 1'b1) begin
      if ($realtime > t_wake_rise) edges_since_wake = edges_since_wake + 1;
      else                         ambiguous = 1;
    end
  end

  always @(negedge clk_raw) begin
    t_clk_fall = $realtime;
    #0.001;                      // after the reset that may fall with clk_raw
    if (wake === 1'b1) begin
      if (ambiguous)
        check(ready === (edges_since_wake >= 258) || ready === (edges_since_wake >= 257),
              "ready not at 257..258 edges (wake on an edge)");
      else
        check(ready === (edges_since_wake >= 258),
              $sformatf("ready=%b after %0d edges since wake", ready, edges_since_wake));
    end else begin
      check(ready === 1'b0 && clk_out === 1'b0, "ready or clk_out high while wake is low");
    end
  end

  always @(posedge ready) begin
    if (!ambiguous && edges_since_wake == 258) ready_edges_ok = ready_edges_ok + 1;
    check(edges_since_wake == 258 || (ambiguous && edges_since_wake == 257),
          $sformatf("ready rose after %0d edges since wake", edges_since_wake));
  end

  // BOOST: combinational from FAST before ready, no effect after.
  integer boost_follow = 0, boost_blocked = 0;
  always @(fast or ready) begin
    #0.001;
    check(boost === (fast & ~ready), "boost != fast & ~ready 1 ps after a change");
    if (ready === 1'b0 && boost === fast) boost_follow = boost_follow + 1;
    if (ready === 1'b1 && boost === 1'b0) boost_blocked = boost_blocked + 1;
  end

  // CLK_OUT: whole clk_raw high phases only.
  real    t_out_rise = -1.0;
  real    t_en_fall = -1.0;
  integer out_pulses = 0, out_rises = 0;
  always @(posedge clk_out) begin
    real t;
    t = $realtime;
    t_out_rise = t;
    out_rises = out_rises + 1;
    #0.001;
    check(t_clk_rise == t && clk_raw === 1'b1, "clk_out rose inside a clk_raw high phase");
    check(ready === 1'b1 && wake === 1'b1, "clk_out before ready or without wake");
    if (en === 1'b0)
      check(t - t_en_fall <= PERIOD + t_high + 0.001, "clk_out pulse after the stop");
  end

  always @(negedge clk_out) begin
    real t;
    t = $realtime;
    #0.001;
    if (!crystal_stopped) begin
      check(t_clk_fall == t && clk_raw === 1'b0, "clk_out fell inside a clk_raw high phase (runt)");
      check(abs_r((t - t_out_rise) - t_high) < 0.0015,
            $sformatf("clk_out pulse of %0.3f ns, high phase %0.3f ns", t - t_out_rise, t_high));
      out_pulses = out_pulses + 1;
    end
  end

  // Stop latency: EN falling to HOLD falling.
  integer en_gen = 0, stops_measured = 0;
  real    lat_max = 0.0, lat_min = 1.0e9;
  always @(negedge en) begin
    integer g;
    t_en_fall = $realtime;
    en_gen = en_gen + 1;
    g = en_gen;
    fork
      begin
        #(PERIOD + t_high + 0.002);
        if (en_gen == g && en === 1'b0 && !crystal_stopped)
          check(hold === 1'b0, "hold still high T + t_high after en fell");
      end
    join_none
  end
  always @(posedge en) en_gen = en_gen + 1;

  always @(negedge hold) begin
    real lat;
    if (x_armed && !crystal_stopped && t_en_fall >= 0.0) begin
      lat = $realtime - t_en_fall;
      check(lat <= PERIOD + t_high + 0.001 && lat < T_EN_DELAY,
            $sformatf("en to hold %0.3f ns", lat));
      if (lat > lat_max) lat_max = lat;
      if (lat < lat_min) lat_min = lat;
      if (lat < 20.0) $display("short stop latency %0.3f ns at %0.3f ns", lat, $realtime);
      stops_measured = stops_measured + 1;
    end
  end

  // HOLD (the gate latch) changes only on a falling clk_raw edge: no asynchronous
  // path from en to the latch (second review, case 3). In this model wake falls
  // only after hold fell, except with a stopped crystal (the EN delay cuts the
  // analog and the latch passes the reset value when clk_raw drops).
  real t_wake_fall = -1.0;
  always @(negedge wake) t_wake_fall = $realtime;
  always @(hold) begin
    real t;
    bit  armed;
    t = $realtime;
    armed = x_armed;
    #0.001;
    if (armed)
      check(t == t_clk_fall || (crystal_stopped && t == t_wake_fall),
            "hold changed away from a falling clk_raw edge and a wake fall");
  end

  // The analog is never cut while the gate is open (except with a stopped crystal).
  always @(negedge ena)
    if (x_armed && !crystal_stopped) check(hold === 1'b0, "analog cut while hold is high");

  // FAST toggles at random times throughout.
  initial begin : fast_driver
    fast = 1'b0;
    forever begin
      #(urange(100, 3000) * 1.0 + 0.123);
      fast = ~fast;
    end
  end

  // ---------------- stimulus ----------------
  integer trial, ringing_reenables = 0, glitches = 0, gated_opens = 0;
  real    t_off = -1.0;

  task automatic wait_ready_and_open;
    integer rises_before;
    wait (ready === 1'b1);
    rises_before = out_rises;
    repeat (4) @(posedge clk_raw or negedge clk_raw);   // 2 periods
    #0.001;
    check(out_rises > rises_before, "gate did not open within 2 periods of ready");
    if (out_rises > rises_before) gated_opens = gated_opens + 1;
  endtask

  initial begin
    en = 1'bx;                 // pins undriven at power-up
    #1.0 en = 1'b0;            // analog off: wake falls, reset
    #0.001;
    check(!unknown4({clk_out, ready, boost, hold}), "unknown output after the first reset");
    if (unknown4({clk_out, ready, boost, hold})) unknown_outputs = unknown_outputs + 1;
    x_armed = 1'b1;
    #500.0;

    for (trial = 0; trial < N_TRIALS; trial = trial + 1) begin
      // Trial settings, changed only while the analog is off (no gated pulse running).
      t_high  = (trial % 3 == 0) ? 25.0 : ((trial % 3 == 1) ? 20.0 : 30.0);
      t_wake  = urange(300, 3000) * 1.0 + urange(0, 999) * 0.001;
      t_start = urange(100, 2000) * 1.0;
      if (t_off >= 0.0 && xtal) ringing_reenables = ringing_reenables + 1;

      en = 1'b1;
      wait_ready_and_open();
      repeat (urange(2, 20)) @(posedge clk_out);

      if (trial % 10 == 5) begin
        // A short EN glitch, then run on.
        #(urange(0, 49999) * 0.001);
        en = 1'b0;
        #(urange(1, 120) * 1.0);
        en = 1'b1;
        glitches = glitches + 1;
        #(3.0 * PERIOD);
        if (wake === 1'b1) begin
          if (ready !== 1'b1) wait (ready === 1'b1);
          repeat (3) @(posedge clk_out);
        end else begin
          wait_ready_and_open();
        end
      end

      // Stop at a random phase (1 ps resolution over one period).
      #(urange(0, 49999) * 0.001);
      en = 1'b0;
      wait (wake === 1'b0);
      t_off = $realtime;
      // Off for 50 ns .. 8 us: below T_RING the crystal still rings at re-enable.
      #(urange(50, 8000) * 1.0);
    end

    // Last trial: the crystal stops with the gate open.
    t_high = 25.0;
    en = 1'b1;
    wait_ready_and_open();
    repeat (5) @(posedge clk_out);
    #(10.0);                     // inside a high phase
    crystal_stopped = 1'b1;
    osc_run = 1'b0;              // clk_raw frozen high
    #(100.0);
    en = 1'b0;
    #(T_EN_DELAY + 1.0);
    check(wake === 1'b0 && clk_raw === 1'b0, "EN delay did not cut the analog");
    check(!unknown4({clk_out, ready, boost, hold}) && clk_out === 1'b0 && ready === 1'b0
          && hold === 1'b0, "outputs not low after the stopped-crystal stop");
    #(100.0);

    finish_run();
  end

  task automatic finish_run;
    // Coverage: a check that did not run is a failure.
    check(ready_edges_ok >= N_TRIALS - 5, $sformatf("only %0d ready counts checked", ready_edges_ok));
    check(stops_measured >= N_TRIALS, $sformatf("only %0d stops measured", stops_measured));
    check(ringing_reenables >= 20, $sformatf("only %0d re-enables while ringing", ringing_reenables));
    check(boost_follow >= 100 && boost_blocked >= 50,
          $sformatf("boost exercised %0d/%0d times", boost_follow, boost_blocked));
    check(out_pulses >= 1000, $sformatf("only %0d clk_out pulses checked", out_pulses));

    $display("seq_tb: seed %0d, %0d trials (%0d re-enabled while ringing, %0d EN glitches)",
             SEED, N_TRIALS, ringing_reenables, glitches);
    $display("seq_tb: %0d clk_out pulses checked, %0d gate openings, %0d ready counts of 258 edges",
             out_pulses, gated_opens, ready_edges_ok);
    $display("seq_tb: boost followed fast %0d times before ready, stayed low %0d times after",
             boost_follow, boost_blocked);
    $display("en_to_hold_max_ns = %0.3f", lat_max);
    $display("en_to_hold_min_ns = %0.3f", lat_min);
    $display("passes = %0d", passes);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0) begin
      $display("SEQ_TB PASS");
      $finish;
    end else begin
      // A failing check is a figure for signoff (failures, unknown_outputs), not a crash:
      // end normally; signoff judges failures and unknown_outputs.
      $display("SEQ_TB FAIL");
      $finish;
    end
  endtask

  initial begin : watchdog
    #(SIM_LIMIT);
    fail("watchdog: simulation limit reached");
    finish_run();
  end

endmodule
