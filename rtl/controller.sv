// ===========================================================================
// controller.sv  pulse-frequency and wake-up controller
// ===========================================================================

`timescale 1ns/1ps

module controller (
  input  logic clkd,
  input  logic en,
  input  logic dec,
  output logic phase,
  output logic run,
  output logic ready,
  output logic check
);

  // ---------------------------------------------------------------------------
  // Wake-up schedule, in CLKD edges after EN rises
  // ---------------------------------------------------------------------------
  // The wake counter starts two edges late (synchroniser) and counts from the
  // third edge, so each edge number below is the counter value plus three.
  localparam int SettleEdges    = 24;
  localparam int SoftStartEdges = 20;
  localparam int TimeoutEdges   = 120;
  localparam int CheckEvery     = 8;
  localparam int CountOffset    = 3;

  localparam logic [6:0] SoftStartCount = 7'(SettleEdges + 1 - CountOffset);
  localparam logic [6:0] FreeCount      = 7'(SettleEdges + SoftStartEdges + 1 - CountOffset);
  localparam logic [6:0] CheckCount     = 7'(TimeoutEdges - 1 - CountOffset);

  // EN synchroniser
  logic sync_first;
  logic awake;

  always_ff @(posedge clkd or negedge en)
    if (!en) begin
      sync_first <= 1'b0;
      awake      <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      awake      <= sync_first;
    end

  // ---------------------------------------------------------------------------
  // Gated wake-up domain
  // ---------------------------------------------------------------------------
  logic       wake_clock;
  logic [6:0] wake_count;
  logic       last_accept;
  logic       late;

  sg13g2_lgcp_1 u_wake_clock_gate (
    .GCLK (wake_clock),
    .CLK  (clkd),
    .GATE (awake & ~ready)
  );

  logic settling;
  logic soft_start;
  logic check_due;
  logic accept;
  logic ready_set;

  // LATE holds the decode past soft-start once the counter wraps
  assign settling   = ~late & (wake_count < SoftStartCount);
  assign soft_start = ~late & ~settling & (wake_count < FreeCount);
  assign check_due  = (late | (wake_count == CheckCount)) &
                      (wake_count % CheckEvery == CheckCount % CheckEvery);

  // At most one transition every two edges during soft-start. A check edge
  // carries the low trip point's decision, which never trips the stage. The
  // decode reads the frozen counter after READY, which is always past
  // soft-start.
  assign accept = awake & dec & ~check & ~settling & ~(soft_start & last_accept);

  // An above-target decision after soft-start, or from the timeout on, a
  // check that finds VOUT above the low trip point
  assign ready_set = awake & ~dec & ~settling & ~soft_start;

  always_ff @(posedge wake_clock or negedge en)
    if (!en) begin
      wake_count  <= '0;
      last_accept <= 1'b0;
      late        <= 1'b0;
      check       <= 1'b0;
    end else begin
      wake_count  <= wake_count + 7'd1;
      last_accept <= accept;
      late        <= late | (wake_count == CheckCount);
      check       <= awake & check_due & ~ready & ~ready_set;
    end

  // ---------------------------------------------------------------------------
  // Pulse-frequency gating and READY
  // ---------------------------------------------------------------------------
  // PHASE is forced to A while RUN is low, and the first accepted trip only
  // raises RUN, so the first closure after any restart is phase A.
  always_ff @(posedge clkd or negedge en)
    if (!en) begin
      run   <= 1'b0;
      phase <= 1'b0;
      ready <= 1'b0;
    end else begin
      if (accept)
        run <= 1'b1;
      phase <= run & (phase ^ accept);
      if (ready_set)
        ready <= 1'b1;
    end

endmodule
