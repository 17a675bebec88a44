// ===========================================================================
// controller_checks.sv  monitors on the controller's ports
// ===========================================================================

`timescale 1ns/1ps

module controller_checks (
  input logic clk,
  input logic clkd,
  input logic en,
  input logic dec,
  input logic phase,
  input logic run,
  input logic ready,
  input logic check
);

  // ---------------------------------------------------------------------------
  // Wake-up schedule, in CLKD rising edges after EN rises
  // ---------------------------------------------------------------------------
  localparam int  LastSettleEdge  = 24;
  localparam int  LastSoftEdge    = 44;
  localparam int  FirstCheckEdge  = 119;
  localparam int  CheckEvery      = 8;
  localparam real ClearTime       = 5.0;
  localparam int  PrintedFailures = 30;

  int checks   = 0;
  int failures = 0;

  task automatic evaluate(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PrintedFailures)
        $display("FAIL at %0.3f ns: %s", $realtime, what);
      if (failures == PrintedFailures)
        $display("further failures are counted only");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Edge bookkeeping
  // ---------------------------------------------------------------------------
  // Each CLKD rising edge opens an interval that the next rising edge, or EN
  // falling, closes. Output changes while EN is low belong to the clear and
  // are left to the shutdown checks.
  int      edge_number          = 0;
  int      phase_edges          = 0;
  int      transitions          = 0;
  int      previous_transitions = 0;
  realtime edge_time            = 0.0;
  realtime en_fall              = 0.0;
  logic    dec_at_edge, ready_at_edge, check_at_edge, phase_at_edge, run_at_edge;

  function automatic bit check_due(input int number);
    return number >= FirstCheckEdge && (number - FirstCheckEdge) % CheckEvery == 0;
  endfunction

  task automatic close_interval();
    evaluate(phase_edges <= 1,
             $sformatf("%0d PHASE edges after CLKD edge %0d", phase_edges, edge_number));
    if (edge_number <= LastSettleEdge)
      evaluate(transitions == 0,
               $sformatf("transition after CLKD edge %0d, in bias settling", edge_number));
    else if (edge_number <= LastSoftEdge)
      evaluate(transitions <= 1 &&
               !(transitions > 0 && previous_transitions > 0 && edge_number > LastSettleEdge + 1),
               $sformatf("soft-start: %0d transitions after CLKD edge %0d, %0d after edge %0d",
                         transitions, edge_number, previous_transitions, edge_number - 1));
    previous_transitions = transitions;
  endtask

  always @(posedge clkd)
    if (en === 1'b1) begin
      if (edge_number > 0)
        close_interval();
      edge_number++;
      edge_time     = $realtime;
      dec_at_edge   = dec;
      ready_at_edge = ready;
      check_at_edge = check;
      phase_at_edge = phase;
      run_at_edge   = run;
      phase_edges   = 0;
      transitions   = 0;
    end

  always @(negedge en) begin
    if (edge_number > 0)
      close_interval();
    edge_number          = 0;
    previous_transitions = 0;
    en_fall              = $realtime;
  end

  always @(phase)
    if (en === 1'b1) begin
      phase_edges++;
      transitions++;
    end

  always @(run)
    if (en === 1'b1) begin
      if (run === 1'b1)
        transitions++;
      else
        evaluate(1'b0, $sformatf("RUN went to %b with EN high", run));
    end

  // ---------------------------------------------------------------------------
  // Clocked checks, half a CLKD period after each rising edge
  // ---------------------------------------------------------------------------
  bit ready_set;
  bit accepted;

  always @(negedge clkd)
    if (en === 1'b1 && edge_number > 0) begin
      evaluate(^{phase, run, ready, check, dec} !== 1'bx,
               $sformatf("unknown at edge %0d: phase %b run %b ready %b check %b dec %b",
                         edge_number, phase, run, ready, check, dec));

      evaluate(run === 1'b1 || phase === 1'b0,
               $sformatf("PHASE at B with RUN low after edge %0d", edge_number));
      if (run_at_edge === 1'b0 && run === 1'b1) begin
        evaluate(phase === 1'b0, $sformatf("RUN rose at edge %0d with PHASE at B", edge_number));
        evaluate(dec_at_edge === 1'b1 && check_at_edge === 1'b0 && edge_number > LastSettleEdge,
                 $sformatf("RUN rose at edge %0d without a trip after settling", edge_number));
      end

      // Free running: every trip advances the stage by exactly one phase
      if (edge_number > LastSoftEdge && run_at_edge === 1'b1) begin
        accepted = dec_at_edge === 1'b1 && check_at_edge === 1'b0;
        evaluate(phase === (phase_at_edge ^ accepted),
                 $sformatf("PHASE %b after edge %0d from %b, decision %b, check %b", phase,
                           edge_number, phase_at_edge, dec_at_edge, check_at_edge));
      end

      ready_set = edge_number > LastSoftEdge && dec_at_edge === 1'b0;
      if (ready_at_edge === 1'b1)
        evaluate(ready === 1'b1, $sformatf("READY fell after edge %0d", edge_number));
      else
        evaluate(ready === ready_set,
                 $sformatf("READY %b after edge %0d, decision %b, check %b", ready, edge_number,
                           dec_at_edge, check_at_edge));

      if (ready_at_edge === 1'b0)
        evaluate(check === (check_due(edge_number) && !ready_set),
                 $sformatf("CHECK %b after edge %0d", check, edge_number));
      else
        evaluate(check === 1'b0, $sformatf("CHECK %b after READY, edge %0d", check, edge_number));
    end

  // ---------------------------------------------------------------------------
  // READY
  // ---------------------------------------------------------------------------
  always @(posedge ready)
    evaluate(en === 1'b1 && edge_number > LastSoftEdge && dec_at_edge === 1'b0 &&
             $realtime - edge_time < 2.0,
             $sformatf("READY rose %0.3f ns after edge %0d, decision %b, EN %b",
                       $realtime - edge_time, edge_number, dec_at_edge, en));

  always @(negedge ready)
    evaluate(en === 1'b0, "READY fell with EN high");

  // ---------------------------------------------------------------------------
  // Shutdown, on the input clock since CLKD stops with EN low
  // ---------------------------------------------------------------------------
  always @(clk)
    if (en === 1'b0 && $realtime - en_fall >= ClearTime)
      evaluate(ready === 1'b0 && run === 1'b0 && phase === 1'b0 && check === 1'b0,
               $sformatf("EN low: ready %b run %b phase %b check %b", ready, run, phase, check));

endmodule
