// ===========================================================================
// controller_tb.sv  self-checking testbench of the controller
// ===========================================================================

`timescale 1ns/1ps

module controller_tb;

  localparam real Period = 25.0;

  logic clkd = 1'b0;
  logic en   = 1'bx;
  logic dec  = 1'b0;
  logic phase, run, ready, check_low;

  controller dut (.clkd(clkd), .en(en), .dec(dec), .phase(phase), .run(run), .ready(ready),
                  .check(check_low));

  always #(Period / 2) clkd = ~clkd;

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reference model, by edge number after EN rises
  // ---------------------------------------------------------------------------
  int edge_count;
  bit model_run, model_phase, model_ready, model_check;
  int last_accept_edge;

  task automatic model_reset();
    edge_count       = 0;
    model_run        = 0;
    model_phase      = 0;
    model_ready      = 0;
    model_check      = 0;
    last_accept_edge = -10;
  endtask

  // A check interval starts at edge 119 and every eighth edge after it until
  // READY; the decision registered at its end is the low trip point's.
  task automatic model_step(input bit decision);
    bit settled, soft_window, free, accept, ready_set, check_due;
    edge_count++;
    settled     = edge_count >= 25;
    soft_window = settled && edge_count <= 44;
    free        = edge_count >= 45;
    accept      = decision && settled && !model_check &&
                  !(soft_window && last_accept_edge == edge_count - 1);
    ready_set   = free && !decision;
    check_due   = edge_count >= 119 && (edge_count - 119) % 8 == 0;
    if (accept) last_accept_edge = edge_count;
    if (accept && model_run) model_phase = !model_phase;
    if (accept) model_run = 1;
    model_check = check_due && !model_ready && !ready_set;
    if (ready_set) model_ready = 1;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------
  // DEC changes at the falling edge, half a period ahead of the CLKD edge that
  // registers it, as the latch does.
  int transitions;
  int soft_pair_violations;
  int previous_transition_edge;

  // TRIP is the decision at the regulation trip point and LOW_TRIP the one at
  // the low trip point, which the latch makes during a check interval.
  task automatic clock_edge(input bit trip, input bit low_trip = 1'b1);
    bit old_phase, old_run, decision;
    @(negedge clkd);
    check(check_low === model_check,
          $sformatf("edge %0d: check %b, expected %b", edge_count, check_low, model_check));
    decision  = model_check ? low_trip : trip;
    dec       = decision;
    old_phase = phase;
    old_run   = run;
    @(posedge clkd);
    model_step(decision);
    #1;
    check(run === model_run && phase === model_phase && ready === model_ready,
          $sformatf("edge %0d: run %b phase %b ready %b, expected %b %b %b", edge_count,
                    run, phase, ready, model_run, model_phase, model_ready));
    if (phase !== old_phase || run !== old_run) begin
      transitions++;
      if (edge_count <= 44 && previous_transition_edge == edge_count - 1)
        soft_pair_violations++;
      previous_transition_edge = edge_count;
    end
  endtask

  task automatic enable();
    @(posedge clkd);
    #3 en = 1'b1;
    model_reset();
    transitions              = 0;
    soft_pair_violations     = 0;
    previous_transition_edge = -10;
  endtask

  task automatic disable_now(input string when);
    #7 en = 1'b0;
    #0.5;
    check(run === 1'b0 && phase === 1'b0 && ready === 1'b0 && check_low === 1'b0,
          $sformatf("%s: EN low must clear at once, run %b phase %b ready %b check %b", when, run,
                    phase, ready, check_low));
  endtask

  // ---------------------------------------------------------------------------
  // Always-on checks
  // ---------------------------------------------------------------------------
  always @(posedge clkd or negedge clkd) begin
    #0.5;
    if ($realtime > 2.5) begin
      check((^{phase, run, ready, check_low}) !== 1'bx, "outputs must never be unknown");
      check(run === 1'b1 || phase === 1'b0, "PHASE must be held at A while RUN is low");
    end
  end

  int gated_edges;
  always @(posedge dut.wake_clock) gated_edges++;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int ready_edge;
  int run_edge;
  int free_toggles;
  int seed = 17;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Shutdown from an unknown EN, clock running
    #2 en = 1'b0;
    #1;
    check(run === 1'b0 && phase === 1'b0 && ready === 1'b0, "outputs low after EN low");
    repeat (4) @(posedge clkd);
    check(gated_edges == 0, "wake clock must stay closed in shutdown");

    // Wake-up with the output dead, every decision below both trip points
    enable();
    run_edge   = 0;
    ready_edge = 0;
    repeat (200) begin
      clock_edge(1'b1, 1'b1);
      if (run_edge == 0 && run === 1'b1) run_edge = edge_count;
      if (ready_edge == 0 && ready === 1'b1) ready_edge = edge_count;
      if (edge_count == 24) check(run === 1'b0, "RUN low through bias settling");
    end
    check(run_edge == 25, $sformatf("RUN rises at edge 25, got %0d", run_edge));
    check(ready_edge == 0, $sformatf("no READY with the output dead, got edge %0d", ready_edge));
    check(soft_pair_violations == 0, "soft-start allows one transition per two clocks");
    disable_now("dead output");

    // Wake-up below target but above the low trip point, READY at the first check
    enable();
    ready_edge = 0;
    repeat (130) begin
      clock_edge(1'b1, 1'b0);
      if (ready_edge == 0 && ready === 1'b1) ready_edge = edge_count;
    end
    check(ready_edge == 120, $sformatf("READY at the first check, edge 120, got %0d", ready_edge));
    gated_edges = 0;
    repeat (10) clock_edge(1'b1);
    check(gated_edges == 0, "wake clock must be closed after READY");
    check(check_low === 1'b0, "no check after READY");

    // Restart with PHASE at B
    while (phase !== 1'b1) clock_edge(1'b1);
    disable_now("restart from phase B");
    repeat (3) @(posedge clkd);
    check(run === 1'b0 && ready === 1'b0 && phase === 1'b0, "outputs stay low while EN is low");

    // Wake-up with trips only after settling, READY by decision
    enable();
    repeat (30) clock_edge(1'b0);
    check(ready === 1'b0, "no READY from decisions before soft-start ends");
    check(run === 1'b0, "no RUN without a trip");
    clock_edge(1'b1);
    check(run === 1'b1 && phase === 1'b0, "first trip raises RUN in phase A");
    repeat (13) clock_edge(1'b1);
    repeat (3) clock_edge(1'b1);
    check(ready === 1'b0, "no READY while every decision trips");
    clock_edge(1'b0);
    check(ready === 1'b1 && edge_count == 48,
          $sformatf("READY at the first above-target decision, edge %0d", edge_count));

    // Free-running trip pattern, seeded
    free_toggles = 0;
    repeat (200) begin
      bit trip, phase_before;
      trip   = ($urandom(seed) % 3) == 0;
      seed   = seed + 1;
      phase_before = phase;
      clock_edge(trip);
      if (phase !== phase_before) free_toggles++;
      check(ready === 1'b1, "READY is sticky");
    end
    check(free_toggles > 40, $sformatf("trip pattern toggles PHASE, %0d toggles", free_toggles));

    // Soft-start under paired trips
    disable_now("restart after trip pattern");
    enable();
    repeat (24) clock_edge(1'b0);
    repeat (10) begin
      clock_edge(1'b1);
      clock_edge(1'b1);
    end
    check(soft_pair_violations == 0, "soft-start rate with paired trips");
    repeat (5) clock_edge(1'b0);
    check(ready === 1'b1, "READY after soft-start on an above-target decision");

    // Output recovers late, READY at a later check
    disable_now("restart before a late recovery");
    enable();
    ready_edge = 0;
    repeat (140) begin
      clock_edge(1'b1, edge_count < 130);
      if (ready_edge == 0 && ready === 1'b1) ready_edge = edge_count;
    end
    check(ready_edge == 136, $sformatf("READY at the check of edge 136, got %0d", ready_edge));

    // EN pulse shorter than the synchroniser
    disable_now("short enable");
    enable();
    clock_edge(1'b1);
    disable_now("EN low after one edge");
    repeat (30) @(posedge clkd);
    check(run === 1'b0 && ready === 1'b0, "a short EN pulse leaves the controller off");

    $display("controller_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "controller_tb failed");
    $finish;
  end

endmodule
