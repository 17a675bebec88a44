// ===========================================================================
// logic_tb.sv  controller scenarios around the real-number model
// ===========================================================================

`timescale 1ns/1ps

module logic_tb;

  localparam real Period      = 25.0;
  localparam real ReadyLimit  = 4000.0;
  localparam real VoutMin     = 1.10;
  localparam real VoutMax     = 1.30;
  localparam real SampleStep  = 5.0;
  localparam real SettleAfter = 1000.0;
  localparam real SupplyOn    = 3600.0;

  // ---------------------------------------------------------------------------
  // Supplies, clock and load
  // ---------------------------------------------------------------------------
  real vddio = 3.3;
  real vdd   = 1.2;
  real vss   = 0.0;
  real vref  = 0.8;
  real iref  = 1e-6;
  real iload = 0.0;
  real vout, i_vddio, i_vdd;

  // EN starts unknown and falls at 1 ns. The RTL's asynchronous clear acts
  // on the falling edge in simulation, so an EN initialised low, with no
  // edge, would leave the controller's flip-flops unknown.
  logic en = 1'bx;
  logic clk = 1'b0;
  logic ready;
  bit   clock_running = 1'b1;

  initial #1 en = 1'b0;

  initial begin
    #5;
    forever begin
      if (clock_running)
        clk = ~clk;
      #(Period / 2);
    end
  end

  akane_pump_model dut (
    .vddio(vddio), .vdd(vdd), .vss(vss), .vout(vout), .vref(vref), .iref(iref),
    .clk(clk), .en(en), .ready(ready), .iload(iload), .i_vddio(i_vddio), .i_vdd(i_vdd)
  );

  controller_checks monitor (
    .clk   (clk),
    .clkd  (dut.u_controller.clkd),
    .en    (dut.u_controller.en),
    .dec   (dut.u_controller.dec),
    .phase (dut.u_controller.phase),
    .run   (dut.u_controller.run),
    .ready (dut.u_controller.ready),
    .check (dut.u_controller.check)
  );

  // ---------------------------------------------------------------------------
  // Output window after READY
  // ---------------------------------------------------------------------------
  bit      window_on      = 1'b0;
  realtime window_resume  = 0.0;
  real     window_low     = 1e9;
  real     window_high    = -1e9;
  int      window_samples = 0;

  initial forever begin
    #(SampleStep);
    if (window_on && ready === 1'b1 && $realtime >= window_resume) begin
      monitor.evaluate(vout >= VoutMin && vout <= VoutMax,
                       $sformatf("VOUT %0.4f V after READY, load %0.0f uA", vout, iload * 1e6));
      window_samples++;
      if (vout < window_low)  window_low  = vout;
      if (vout > window_high) window_high = vout;
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------
  realtime en_rise    = 0.0;
  bit      ready_seen = 1'b0;
  realtime ready_time = 0.0;

  always @(posedge ready) begin
    ready_seen = 1'b1;
    ready_time = $realtime;
  end

  task automatic enable();
    en      = 1'b1;
    en_rise = $realtime;
  endtask

  // Polls in 1 ns steps, so the limit is a count of steps
  task automatic wait_ready(input real limit, input string what);
    int steps;
    steps = 0;
    while (ready !== 1'b1 && steps < limit) begin
      #1;
      steps++;
    end
    monitor.evaluate(ready === 1'b1,
                     $sformatf("%s: no READY %0.0f ns after EN", what, $realtime - en_rise));
    if (ready === 1'b1)
      $display("%s: READY %0.1f ns after EN", what, $realtime - en_rise);
  endtask

  task automatic set_load(input real target);
    real start;
    start = iload;
    for (int step = 1; step <= 10; step++) begin
      #1;
      iload = start + (target - start) * step / 10.0;
    end
    window_resume = $realtime + SettleAfter;
  endtask

  task automatic stop_clock(input logic level, input real duration);
    while (clk !== level)
      @(clk);
    clock_running = 1'b0;
    window_on     = 1'b0;

    // Restart off the generator's grid to keep the order of events fixed
    #(duration + Period / 4);
    clock_running = 1'b1;
    window_on     = 1'b1;
    window_resume = $realtime + SettleAfter;
  endtask

  task automatic hold_until(input realtime moment);
    if ($realtime < moment)
      #(moment - $realtime);
  endtask

  task automatic wait_edge(input int number);
    while (monitor.edge_number < number) begin
      @(posedge dut.u_controller.clkd);
      #0.1;
    end
  endtask

  task automatic restart(input string what, input real low_time);
    en = 1'b0;
    $display("%s: EN low at %0.1f ns, phase %b run %b", what, $realtime, dut.u_controller.phase,
             dut.u_controller.run);
    #(low_time);
    enable();
  endtask

  // ---------------------------------------------------------------------------
  // Scenarios
  // ---------------------------------------------------------------------------
  task automatic wake(input real load);
    iload     = load;
    window_on = 1'b1;
    #100 enable();
    wait_ready(ReadyLimit, "wake-up");
    hold_until(6000);
  endtask

  task automatic en_toggle();
    iload     = 300e-6;
    window_on = 1'b1;
    #100 enable();
    wait_ready(ReadyLimit, "first wake-up");
    #500;

    @(negedge dut.u_controller.phase);
    #8 restart("phase A", 1000);
    wait_ready(ReadyLimit, "after phase A");
    #500;

    @(posedge dut.u_controller.phase);
    #8 restart("phase B", 1000);
    wait_ready(ReadyLimit, "after phase B");
    #500;

    restart("new wake-up", 500);
    wait_edge(34);
    #3 restart("soft-start", 1000);
    wait_ready(ReadyLimit, "after soft-start");
    #1000;
  endtask

  // The pad supply ramps in 0.5 us as in the transistor bench
  task automatic late_supply();
    vddio     = 0.0;
    iload     = 300e-6;
    window_on = 1'b1;
    #100 enable();
    hold_until(SupplyOn);
    for (int step = 1; step <= 500; step++) begin
      #1;
      vddio = 3.3 * step / 500.0;
    end
    hold_until(9000);
    monitor.evaluate(ready_seen, "late supply: no READY after the pad supply arrived");
    if (ready_seen)
      $display("late supply: READY %0.1f ns after the pad supply started to rise",
               ready_time - SupplyOn);
  endtask

  task automatic dead_output();
    iload = 20e-3;
    #100 enable();
    hold_until(8000);
    monitor.evaluate(!ready_seen, "dead output: READY rose");
  endtask

  task automatic load_steps();
    iload     = 0.0;
    window_on = 1'b1;
    #100 enable();
    wait_ready(ReadyLimit, "wake-up at no load");
    hold_until(3000);
    set_load(500e-6);
    hold_until(5000);
    set_load(0.0);
    hold_until(7000);
  endtask

  task automatic clock_stop();
    iload     = 300e-6;
    window_on = 1'b1;
    #100 enable();
    wait_edge(34);
    #3 stop_clock(1'b0, 3000);
    wait_ready(2 * ReadyLimit, "clock stopped in soft-start");
    #1000;
    stop_clock(1'b1, 3000);
    monitor.evaluate(ready === 1'b1, "READY lost over a stopped clock");
    #2000;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  string scenario;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "logic_tb: no +scenario=NAME");

    if      (scenario == "wake_0")      wake(0.0);
    else if (scenario == "wake_500u")   wake(500e-6);
    else if (scenario == "en_toggle")   en_toggle();
    else if (scenario == "late_supply") late_supply();
    else if (scenario == "dead_output") dead_output();
    else if (scenario == "load_steps")  load_steps();
    else if (scenario == "clock_stop")  clock_stop();
    else
      $fatal(1, "logic_tb: unknown scenario %s", scenario);

    if (window_samples > 0)
      $display("VOUT after READY: %0.4f to %0.4f V in %0d samples", window_low, window_high,
               window_samples);
    $display("logic_tb: scenario %s, %0d checks, %0d failures", scenario, monitor.checks,
             monitor.failures);
    $finish;
  end

endmodule
