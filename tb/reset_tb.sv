// ===========================================================================
// reset_tb.sv  reset test of the mapped controller netlist
// ===========================================================================

`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// Output sampler
// ---------------------------------------------------------------------------
// Samples every output once a nanosecond, off the clock grid, while SAMPLING
// is set. Every output sample is counted, so four per step.
module reset_probe (
  input logic [3:0] outputs
);

  bit sampling  = 1'b0;
  int samples   = 0;
  int unknowns  = 0;
  int uncleared = 0;

  initial begin
    #0.25;
    forever begin
      #1;
      if (sampling)
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
          samples++;
          if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
            unknowns++;
          else if (outputs[bit_index] !== 1'b0)
            uncleared++;
        end
    end
  end

endmodule

module reset_tb;

  localparam real Period       = 25.0;
  localparam real FirstEdge    = 5.0;
  localparam real PowerUpLow   = 40.0;
  localparam real ClockStart   = 250.0;
  localparam real ClearTime    = 3.0;
  localparam int  WindowClocks = 8;

  int cases          = 0;
  int setup_failures = 0;

  // A case whose state before EN falls is not the intended one
  task automatic setup(input bit condition, input string what);
    if (!condition) begin
      setup_failures++;
      $display("reset_tb: setup failed: %s", what);
    end
  endtask

  task automatic report(input string name, input int samples, input int unknowns,
                        input int uncleared);
    cases++;
    if (samples == 0)
      $fatal(1, "reset_tb: case %s took no samples", name);
    $display("reset_tb: case %s, %0d samples, %0d unknowns, %0d not cleared", name, samples,
             unknowns, uncleared);
  endtask

  // ---------------------------------------------------------------------------
  // Power-up instances
  // ---------------------------------------------------------------------------
  // EN and DEC are unknown until PowerUpLow, except for the instance whose EN
  // is low from time zero. The stopped clocks start at ClockStart, while EN
  // is still low.
  logic clock_running = 1'b0;
  logic clock_low     = 1'b0;
  logic clock_high    = 1'b1;
  logic clock_unknown = 1'bx;
  logic en_unknown    = 1'bx;
  logic en_zero       = 1'b0;
  logic dec_unknown   = 1'bx;

  initial begin
    #(FirstEdge);
    forever begin
      clock_running = ~clock_running;
      #(Period / 2);
    end
  end

  initial begin
    #(ClockStart);
    forever begin
      clock_low     = ~clock_low;
      clock_high    = ~clock_high;
      clock_unknown = clock_low;
      #(Period / 2);
    end
  end

  initial #(PowerUpLow) en_unknown = 1'b0;

  logic [3:0] out_running, out_low, out_high, out_unknown, out_zero;

  controller u_running (.clkd(clock_running), .en(en_unknown), .dec(dec_unknown),
                        .phase(out_running[0]), .run(out_running[1]), .ready(out_running[2]),
                        .check(out_running[3]));
  controller u_low     (.clkd(clock_low), .en(en_unknown), .dec(dec_unknown),
                        .phase(out_low[0]), .run(out_low[1]), .ready(out_low[2]),
                        .check(out_low[3]));
  controller u_high    (.clkd(clock_high), .en(en_unknown), .dec(dec_unknown),
                        .phase(out_high[0]), .run(out_high[1]), .ready(out_high[2]),
                        .check(out_high[3]));
  controller u_unknown (.clkd(clock_unknown), .en(en_unknown), .dec(dec_unknown),
                        .phase(out_unknown[0]), .run(out_unknown[1]), .ready(out_unknown[2]),
                        .check(out_unknown[3]));
  controller u_zero    (.clkd(clock_running), .en(en_zero), .dec(dec_unknown),
                        .phase(out_zero[0]), .run(out_zero[1]), .ready(out_zero[2]),
                        .check(out_zero[3]));

  reset_probe probe_running (.outputs(out_running));
  reset_probe probe_low     (.outputs(out_low));
  reset_probe probe_high    (.outputs(out_high));
  reset_probe probe_unknown (.outputs(out_unknown));
  reset_probe probe_zero    (.outputs(out_zero));

  // Storage nodes, every flip-flop by its Q net and every clock gate's latch,
  // listed from the mapped netlist by the bench script
  `include "reset_state.svh"

  // The power-up state must really be unknown, or the test proves nothing
  task automatic expect_unknown(input string name, input logic [`STATE_BITS - 1:0] state,
                                input logic [3:0] outputs);
    for (int bit_index = 0; bit_index < `STATE_BITS; bit_index++)
      if (state[bit_index] !== 1'bx)
        $fatal(1, "reset_tb: %s storage bit %0d is %b before EN is defined", name, bit_index,
               state[bit_index]);
    if (outputs !== 4'bxxxx)
      $fatal(1, "reset_tb: %s outputs are %b before EN is defined", name, outputs);
  endtask

  initial begin
    #(PowerUpLow / 2);
    expect_unknown("running clock", `STATE(u_running), out_running);
    expect_unknown("clock held low", `STATE(u_low), out_low);
    expect_unknown("clock held high", `STATE(u_high), out_high);
    expect_unknown("unknown clock", `STATE(u_unknown), out_unknown);
  end

  initial begin
    #(PowerUpLow + ClearTime);
    probe_running.sampling = 1'b1;
    probe_low.sampling     = 1'b1;
    probe_high.sampling    = 1'b1;
    probe_unknown.sampling = 1'b1;
    probe_zero.sampling    = 1'b1;
    #(ClockStart - PowerUpLow - ClearTime + WindowClocks * Period);
    probe_running.sampling = 1'b0;
    probe_low.sampling     = 1'b0;
    probe_high.sampling    = 1'b0;
    probe_unknown.sampling = 1'b0;
    probe_zero.sampling    = 1'b0;
    report("power-up, clock running", probe_running.samples, probe_running.unknowns,
           probe_running.uncleared);
    report("power-up, clock held low", probe_low.samples, probe_low.unknowns,
           probe_low.uncleared);
    report("power-up, clock held high", probe_high.samples, probe_high.unknowns,
           probe_high.uncleared);
    report("power-up, clock unknown", probe_unknown.samples, probe_unknown.unknowns,
           probe_unknown.uncleared);
    report("power-up, EN low from time zero", probe_zero.samples, probe_zero.unknowns,
           probe_zero.uncleared);
  end

  // ---------------------------------------------------------------------------
  // EN falling after a run
  // ---------------------------------------------------------------------------
  logic       clock_cycle = 1'b0;
  logic       en_cycle    = 1'bx;
  logic       dec_cycle   = 1'bx;
  logic [3:0] out_cycle;
  int         edges = 0;
  bit         regulate = 1'b0;
  logic [15:0] lfsr = 16'hace1;

  controller u_cycle (.clkd(clock_cycle), .en(en_cycle), .dec(dec_cycle),
                      .phase(out_cycle[0]), .run(out_cycle[1]), .ready(out_cycle[2]),
                      .check(out_cycle[3]));

  reset_probe probe_cycle (.outputs(out_cycle));

  initial begin
    #(FirstEdge);
    forever begin
      clock_cycle = ~clock_cycle;
      #(Period / 2);
    end
  end

  always @(posedge clock_cycle)
    if (en_cycle === 1'b1)
      edges++;

  // DEC changes at the falling edge. With REGULATE set it trips three clocks
  // in four after soft-start, from a fixed LFSR sequence.
  always @(negedge clock_cycle) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (en_cycle === 1'b1)
      dec_cycle = !(regulate && edges > 44 && lfsr[0] && lfsr[1]);
  end

  task automatic wake(input bit with_regulation);
    regulate  = with_regulation;
    dec_cycle = 1'b1;
    @(negedge clock_cycle);
    #3 en_cycle = 1'b1;
    edges = 0;
  endtask

  task automatic wait_edges(input int count);
    while (edges < count) begin
      @(posedge clock_cycle);
      #0.1;
    end
  endtask

  // Waits up to 40 clocks for RUN and PHASE
  task automatic wait_state(input logic [1:0] run_phase);
    int count;
    count = 0;
    while (out_cycle[1:0] !== run_phase && count < 40) begin
      @(posedge clock_cycle);
      #0.1;
      count++;
    end
    setup(out_cycle[1:0] === run_phase, $sformatf("RUN and PHASE %b, expected %b",
                                                   out_cycle[1:0], run_phase));
  endtask

  task automatic fall(input string name, input bit ready_state, input real offset);
    int samples, unknowns, uncleared;
    setup(out_cycle[2] === ready_state, $sformatf("%s: READY is %b before EN falls", name,
                                                  out_cycle[2]));
    #(offset) en_cycle = 1'b0;
    samples   = probe_cycle.samples;
    unknowns  = probe_cycle.unknowns;
    uncleared = probe_cycle.uncleared;
    #(ClearTime) probe_cycle.sampling = 1'b1;
    #(WindowClocks * Period) probe_cycle.sampling = 1'b0;
    report(name, probe_cycle.samples - samples, probe_cycle.unknowns - unknowns,
           probe_cycle.uncleared - uncleared);
    #(Period);
  endtask

  initial begin
    #(PowerUpLow) en_cycle = 1'b0;
    #(Period);

    wake(1'b0);
    wait_edges(10);
    fall("EN falls in bias settling", 1'b0, 7.0);

    wake(1'b0);
    wait_edges(34);
    setup(out_cycle[1] === 1'b1, "RUN low in soft-start");
    fall("EN falls in soft-start", 1'b0, 3.0);

    wake(1'b0);
    wait_edges(119);
    #1;
    setup(out_cycle[3] === 1'b1, "no CHECK after edge 119");
    fall("EN falls in a check interval", 1'b0, 5.0);

    wake(1'b1);
    wait_edges(60);
    wait_state(2'b10);
    fall("EN falls in phase A", 1'b1, 1.0);

    wake(1'b1);
    wait_edges(60);
    wait_state(2'b11);
    fall("EN falls in phase B", 1'b1, 1.0);

    // EN falls in the same time step as a clock edge that toggles PHASE
    wake(1'b1);
    wait_edges(60);
    do begin
      @(negedge clock_cycle);
      #1;
    end while (dec_cycle !== 1'b1);
    @(posedge clock_cycle);
    fall("EN falls with a clock edge", 1'b1, 0.0);

    $display("reset_tb: %0d cases, %0d setup failures, %0d samples, %0d unknowns, %0d not cleared",
             cases, setup_failures,
             probe_running.samples + probe_low.samples + probe_high.samples +
             probe_unknown.samples + probe_zero.samples + probe_cycle.samples,
             probe_running.unknowns + probe_low.unknowns + probe_high.unknowns +
             probe_unknown.unknowns + probe_zero.unknowns + probe_cycle.unknowns,
             probe_running.uncleared + probe_low.uncleared + probe_high.uncleared +
             probe_unknown.uncleared + probe_zero.uncleared + probe_cycle.uncleared);
    $finish;
  end

endmodule
