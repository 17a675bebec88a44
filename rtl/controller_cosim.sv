// ===========================================================================
// controller_cosim.sv  controller wrapper for ngspice d_cosim
// ===========================================================================

`timescale 1ns/1ps

module controller_cosim (
  input  logic clkd,
  input  logic en,
  input  logic dec,
  output logic phase,
  output logic run,
  output logic ready,
  output logic check
);

  // The flip-flops' clear is level-sensitive in silicon, but d_cosim hands a
  // low EN to Icarus at time zero without an edge, so the RTL would start at X.
  // EN is therefore passed on as X for the first picosecond.
  logic started = 1'b0;
  initial #0.001 started = 1'b1;

  logic en_seen;
  assign en_seen = started ? en : 1'bx;

  controller dut (.clkd(clkd), .en(en_seen), .dec(dec), .phase(phase), .run(run), .ready(ready),
                  .check(check));

endmodule
