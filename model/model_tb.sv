// ===========================================================================
// model_tb.sv  record bench of the real-number model
// ===========================================================================

`timescale 1ns/1ps

module model_tb;

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------
  real   vddio_set  = 3.3;
  real   vdd_set    = 1.2;
  real   iload_set  = 300.0e-6;
  real   t_stop     = 30000.0;   // ns
  real   en_rise    = 50.5;      // ns, as the transistor fixture's EN
  real   trace_step = 0.5;       // ns
  real   t_ramp     = 100000.0;  // ns, pad supply ramp of the vddio_ramp profile
  real   t_step     = 1000.0;    // ns, READY to the 500 uA step of that profile
  string trace_file = "model.dat";
  string profile    = "constant";

  initial begin
    void'($value$plusargs("vddio=%f", vddio_set));
    void'($value$plusargs("vdd=%f", vdd_set));
    void'($value$plusargs("iload=%f", iload_set));
    void'($value$plusargs("t_stop=%f", t_stop));
    void'($value$plusargs("en_rise=%f", en_rise));
    void'($value$plusargs("trace_step=%f", trace_step));
    void'($value$plusargs("trace=%s", trace_file));
    void'($value$plusargs("profile=%s", profile));
    void'($value$plusargs("t_ramp=%f", t_ramp));
    void'($value$plusargs("t_step=%f", t_step));
  end

  // ---------------------------------------------------------------------------
  // Macro and its surroundings
  // ---------------------------------------------------------------------------
  real  vddio, vdd, vss, vref, iref, iload;
  real  vout, i_vddio, i_vdd, q_vddio, q_vdd;
  logic clk = 1'b0;
  logic en;
  logic ready;

  akane_pump_model dut (
    .vddio   (vddio),
    .vdd     (vdd),
    .vss     (vss),
    .vout    (vout),
    .vref    (vref),
    .iref    (iref),
    .clk     (clk),
    .en      (en),
    .ready   (ready),
    .iload   (iload),
    .i_vddio (i_vddio),
    .i_vdd   (i_vdd),
    .q_vddio (q_vddio),
    .q_vdd   (q_vdd)
  );

  // 40 MHz, first rising edge at 5.25 ns as in the transistor fixture
  initial begin
    #5.25;
    forever begin
      clk = 1'b1;
      #12.5;
      clk = 1'b0;
      #12.5;
    end
  end

  initial begin
    vddio = (profile == "vddio_ramp") ? 0.0 : vddio_set;
    vdd   = vdd_set;
    vss   = 0.0;
    vref  = 0.8;
    iref  = 1.0e-6;
    iload = (profile == "steps") ? 0.0 : iload_set;
    // EN leaves X after time zero, so the controller's clear sees an edge
    #0.1 en = 1'b0;
    #(en_rise - 0.1) en = 1'b1;
  end

  // Load steps
  // 0, 50, 300 and 500 uA in turn with 1 ns edges, then the large steps
  // 0 to 500 uA and back
  initial
    if (profile == "steps") begin
      #20000 ramp(50.0e-6);
      #40000 ramp(300.0e-6);
      #40000 ramp(500.0e-6);
      #40000 ramp(0.0);
      #30000 ramp(500.0e-6);
      #30000 ramp(0.0);
    end

  // Pad supply ramp with EN already high
  // VDDIO rises from 0 in 1000 steps while the load draws iload; a 500 uA
  // step follows READY, where the output has the least margin.
  initial
    if (profile == "vddio_ramp") begin
      fork
        for (int k = 1; k <= 1000; k++)
          #(t_ramp / 1000.0) vddio = vddio_set * k / 1000.0;
        begin
          wait (ready === 1'b1);
          #(t_step) ramp(500.0e-6);
        end
      join_none
    end

  task automatic ramp(input real target);
    real start;
    start = iload;
    for (int k = 1; k <= 10; k++) begin
      #0.1 iload = start + (target - start) * k / 10.0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Trace
  // ---------------------------------------------------------------------------
  int trace;

  initial begin
    trace = $fopen(trace_file, "w");
    if (trace == 0) begin
      $display("model_tb: cannot write %s", trace_file);
      $fatal(1);
    end
    $fdisplay(trace, "time vout phase ready iload q_vddio q_vdd vddio");
    forever begin
      $fdisplay(trace, "%.4e %.6e %0d %0d %.4e %.6e %.6e %.4f", $realtime * 1.0e-9, vout,
                dut.phase === 1'b1, ready === 1'b1, iload, q_vddio, q_vdd, vddio);
      #(trace_step);
    end
  end

  initial begin
    #(t_stop);
    $fclose(trace);
    $finish;
  end

endmodule
