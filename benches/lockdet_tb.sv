// ----------------------------------------------------------------------------
// lockdet_tb.sv    lock detector against the model's detector
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lockdet_tb;

  // ------------------------------------------------------------------ timing
  // Compares within W less the reset pulse (4 ns) agree. Stimuli keep 2 ns
  // or more on either side of that limit. After a missing FB edge UP is
  // still high, so the next FB edge must lag REFI to agree.
  localparam real HALF_NS   = 125.0;      // REFI at 4 MHz
  localparam real FB_HIGH   = 100.0;      // FB edges move by up to 60 ns
  localparam real RESET_NS  = 1.0;
  localparam real WINDOW_NS = 5.0;
  localparam real AGREE_NS  = WINDOW_NS - RESET_NS;
  localparam real NO_FB     = 1.0e6;      // offset of a missing FB edge

  logic refi = 1'b0;
  logic fb   = 1'b0;
  logic run  = 1'b0;
  logic up, dn, slip;
  logic clk_ready;

  dubramp_model_pfd pfd (
    .refi (refi),
    .fb   (fb),
    .run  (run),
    .up   (up),
    .dn   (dn),
    .slip (slip)
  );

  dubramp_lockdet dut (
    .clk       (refi),
    .run       (run),
    .slip      (slip),
    .clk_ready (clk_ready)
  );

  initial begin
    pfd.reset_ns  = RESET_NS;
    pfd.window_ns = WINDOW_NS;
  end

  // ------------------------------------------------------------------ bookkeeping
  int  checks   = 0;
  int  failures = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ------------------------------------------------------------------ scoreboard
  // Expected detector state, from the offsets the bench chose, never from
  // the model's SLIP.
  int  edge_index    = 0;
  real edge_time     = -1.0;
  int  expect_count  = 0;
  bit  expect_ready  = 0;
  bit  pending_slip  = 1;
  bit  run_was_low   = 1;
  int  ready_edge    = -1;

  always @(negedge run) begin
    run_was_low  = 1;
    expect_count = 0;
    expect_ready = 0;
    #0.5;
    check(clk_ready === 1'b0, "CLK_READY not cleared 0.5 ns after RUN fell");
  end

  // CLK_READY may move only on a rising REFI edge or a falling RUN.
  always @(clk_ready) begin
    if (clk_ready === 1'b1 && ready_edge < 0)
      ready_edge = edge_index;
    check(($realtime == edge_time && run) || !run,
          $sformatf("CLK_READY moved to %b away from a REFI edge", clk_ready));
  end

  // ------------------------------------------------------------------ one compare
  // Runs one reference period from the falling REFI edge before it. FB rises
  // offset_ns after the rising edge (negative: before it), or not at all.
  task automatic cycle(input real offset_ns);
    bit fb_edge;
    bit agree;
    bit early;

    fb_edge = (offset_ns != NO_FB);
    agree   = fb_edge && offset_ns <= AGREE_NS - 2.0 && offset_ns >= -(AGREE_NS - 2.0);
    if (fb_edge && !agree && offset_ns < AGREE_NS + 2.0 && offset_ns > -(AGREE_NS + 2.0))
      $fatal(1, "offset %0.1f ns is too close to the window's edge", offset_ns);

    // An FB edge that leads by more than W clocks its window flop before
    // the REFI edge, so its slip is sampled one edge early as well.
    early = fb_edge && offset_ns < -WINDOW_NS;

    // Scheduled as future updates, because a thread forked here would be
    // lost when the next call starts before it ends.
    if (fb_edge) begin
      fb <= #(HALF_NS + offset_ns)           1'b1;
      fb <= #(HALF_NS + offset_ns + FB_HIGH) 1'b0;
    end

    #(HALF_NS);
    if (run) begin
      pending_slip |= run_was_low | early;
      check(slip === pending_slip,
            $sformatf("SLIP %b at edge %0d against %b", slip, edge_index + 1, pending_slip));
    end
    refi = 1'b1;
    edge_index++;
    edge_time = $realtime;

    if (run) begin
      if (!expect_ready) begin
        if (pending_slip)
          expect_count = 0;
        else if (expect_count == 3)
          expect_ready = 1;
        else
          expect_count++;
      end
      pending_slip = !agree;
      run_was_low  = 0;
    end else begin
      pending_slip = 1;
    end

    #1.0;
    check(clk_ready === expect_ready,
          $sformatf("CLK_READY %b at edge %0d against %b", clk_ready, edge_index, expect_ready));
    #(HALF_NS - 1.0) refi = 1'b0;
  endtask

  task automatic cycles(input int count, input real offset_ns);
    repeat (count) cycle(offset_ns);
  endtask

  // RUN moves at_ns after this cycle's rising edge. No FB edge may follow a
  // rising RUN in the same cycle, or the detector pairs it with no REFI edge.
  task automatic cycle_with_run(input real offset_ns, input bit level, input real at_ns);
    run <= #(HALF_NS + at_ns) level;
    cycle(offset_ns);
  endtask

  // Clears the detector and releases it again, between edges or 1 ns after
  // an edge as the release flop does. Returns the edge R0 of that cycle.
  task automatic restart(output int r0, input bit after_edge = 0);
    cycle_with_run(1.0, 1'b0, 150.0);
    cycles(2, 1.0);
    if (after_edge)
      cycle_with_run(-20.0, 1'b1, 1.0);
    else
      cycle_with_run(1.0, 1'b1, 100.0);
    r0         = edge_index;
    ready_edge = -1;
  endtask

  task automatic expect_ready_at(input int edge_number, input string what);
    check(ready_edge == edge_number,
          $sformatf("%s: CLK_READY rose at edge %0d, not %0d", what, ready_edge, edge_number));
  endtask

  // ------------------------------------------------------------------ scenarios
  int r0;
  real slip_offsets [4] = '{10.0, -10.0, NO_FB, 40.0};

  initial begin
    #(HALF_NS);

    // four agreeing compares
    cycles(2, 1.0);
    cycle_with_run(1.0, 1'b1, 100.0);
    r0 = edge_index;
    ready_edge = -1;
    cycle(1.0);
    cycle(-1.0);
    cycle(2.0);
    cycle(-2.0);
    check(ready_edge < 0, "four agreeing compares: CLK_READY before the fifth edge");
    cycles(3, 0.0);
    expect_ready_at(r0 + 5, "four agreeing compares");

    // slip after 0, 1, 2 and 3 agreeing compares
    for (int agreed = 0; agreed < 4; agreed++) begin
      restart(r0);
      cycles(agreed, 1.0);
      cycle(slip_offsets[agreed]);
      cycles(6, 1.0);
      expect_ready_at(r0 + agreed + 6, $sformatf("slip after %0d agreeing", agreed));
    end

    // slip on the fourth compare, just outside each side of the window
    restart(r0);
    cycles(3, 0.0);
    cycle(AGREE_NS + 2.0);
    cycles(3, 0.0);
    check(ready_edge < 0, "slip late on the fourth compare: CLK_READY too early");
    cycles(3, 0.0);
    expect_ready_at(r0 + 9, "slip late on the fourth compare");

    restart(r0);
    cycles(3, 0.0);
    cycle(-(AGREE_NS + 2.0));
    cycles(6, 0.0);
    expect_ready_at(r0 + 9, "slip early on the fourth compare");

    // RUN low mid-count, across an edge
    restart(r0);
    cycles(2, 1.0);
    cycle_with_run(1.0, 1'b0, 150.0);
    cycle_with_run(1.0, 1'b1, 100.0);
    r0 = edge_index;
    cycles(6, 1.0);
    expect_ready_at(r0 + 5, "RUN low mid-count");

    // RUN low for 5 ns between edges, mid-count
    restart(r0);
    cycles(1, 1.0);
    fork
      begin
        #(HALF_NS + 150.0) run = 1'b0;
        #5.0               run = 1'b1;
      end
    join_none
    cycle(1.0);
    cycles(6, 1.0);
    expect_ready_at(r0 + 2 + 5, "RUN glitch mid-count");

    // RUN low after CLK_READY, between edges, then held low over compares
    restart(r0);
    cycles(6, 0.0);
    expect_ready_at(r0 + 5, "ready before RUN falls");
    fork
      begin
        #(HALF_NS + 170.0) run = 1'b0;
        #1.0;
        check(clk_ready === 1'b0 && $realtime - edge_time > 100.0,
              "CLK_READY not cleared between edges");
      end
    join_none
    cycle(0.0);
    cycles(4, 0.0);
    check(clk_ready === 1'b0, "CLK_READY with RUN held low");
    cycle_with_run(0.0, 1'b1, 100.0);
    r0 = edge_index;
    ready_edge = -1;
    cycles(6, 0.0);
    expect_ready_at(r0 + 5, "count after RUN low");

    // CLK_READY holds through later slips
    foreach (slip_offsets[i])
      cycle(slip_offsets[i]);
    cycles(3, NO_FB);
    cycles(2, 60.0);
    cycles(2, -60.0);
    check(clk_ready === 1'b1, "CLK_READY dropped on a slip");
    cycle_with_run(0.0, 1'b0, 80.0);
    check(clk_ready === 1'b0, "CLK_READY held after RUN fell");

    // enable during a slip, RUN just after the edge as the release flop sets it
    cycles(2, 30.0);
    restart(r0, 1'b1);
    cycle(30.0);
    cycle(-20.0);
    cycle(AGREE_NS + 2.0);
    cycles(2, 1.0);
    check(ready_edge < 0, "enable during a slip: CLK_READY too early");
    cycles(4, 1.0);
    expect_ready_at(r0 + 8, "enable during a slip");

    // enable during a slip, RUN between edges
    cycle_with_run(1.0, 1'b0, 150.0);
    cycles(2, -40.0);
    cycle_with_run(-40.0, 1'b1, 100.0);
    r0 = edge_index;
    ready_edge = -1;
    cycles(2, -40.0);
    cycles(6, 2.0);
    expect_ready_at(r0 + 7, "enable during a slip between edges");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("lockdet_tb complete");
    $finish;
  end

  // A hang must not pass.
  initial begin
    #1ms;
    $display("lockdet_tb timed out");
    $finish;
  end

endmodule
