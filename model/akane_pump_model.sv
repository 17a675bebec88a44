// ===========================================================================
// akane_pump_model.sv  real-number model of the step-down macro
// ===========================================================================

`timescale 1ns/1ps

module akane_pump_model (
  input  real  vddio,
  input  real  vdd,
  input  real  vss,
  output real  vout,
  input  real  vref,
  input  real  iref,
  input  logic clk,
  input  logic en,
  output logic ready,
  input  real  iload,
  output real  i_vddio,
  output real  i_vdd,
  output real  q_vddio,
  output real  q_vdd
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Defaults are the block benches at the typical corner. The model bench
  // passes each corner's own figures as plusargs of the same names.
  real r_s1            = 37.75;      // ohm
  real r_s2            = 24.47;
  real r_s3            = 24.47;
  real r_s4            = 33.58;
  real c_fly           = 52.36e-12;  // F
  real bottom_fraction = 8.79e-3;    // bottom-plate parasitic over c_fly
  real top_fraction    = 2.39e-3;
  real c_out           = 1.0e-9;     // the load's decoupling and its ESR
  real r_esr           = 20.0e-3;
  real vout_trip       = 1.2002;     // VOUT at which FB equals VREF
  real vout_check      = 1.1296;     // the same with CHECK high
  real r_divider       = 287.7e3;
  real offset          = -5.84e-3;   // V at FB, DEC high below VREF + offset
  real t_decide        = 0.74;       // ns, GCLK to DEC
  real t_clkd          = 2.74;       // ns, GCLK to CLKD
  real t_logic         = 0.3;        // ns, CLKD to PHASE and RUN at the driver
  real t_open_ab       = 1.50;       // ns, PHASE edge to the old pair open
  real t_close_ab      = 4.61;       // ns, PHASE edge to the new pair closed
  real t_open_ba       = 2.21;
  real t_close_ba      = 4.10;
  real q_drive_a       = 2.39e-12;   // C from VDDIO per transition into A
  real q_drive_b       = 4.25e-12;   // C from VDDIO per transition into B
  real q_drive_vdd     = 0.020e-12;  // C from VDD per transition
  real i_core          = 14.55e-6;   // A from VDD, comparator core at 40 MHz
  real i_controller    = 3.82e-6;    // A from VDD, controller and clock gate
  real vddio_min       = 2.0;        // V, drivers stop below it
  real iref_min        = 0.5e-6;     // A, bias stops below it

  initial begin
    void'($value$plusargs("r_s1=%f", r_s1));
    void'($value$plusargs("r_s2=%f", r_s2));
    void'($value$plusargs("r_s3=%f", r_s3));
    void'($value$plusargs("r_s4=%f", r_s4));
    void'($value$plusargs("c_fly=%f", c_fly));
    void'($value$plusargs("bottom_fraction=%f", bottom_fraction));
    void'($value$plusargs("top_fraction=%f", top_fraction));
    void'($value$plusargs("c_out=%f", c_out));
    void'($value$plusargs("r_esr=%f", r_esr));
    void'($value$plusargs("vout_trip=%f", vout_trip));
    void'($value$plusargs("vout_check=%f", vout_check));
    void'($value$plusargs("r_divider=%f", r_divider));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("t_decide=%f", t_decide));
    void'($value$plusargs("t_clkd=%f", t_clkd));
    void'($value$plusargs("t_logic=%f", t_logic));
    void'($value$plusargs("t_open_ab=%f", t_open_ab));
    void'($value$plusargs("t_close_ab=%f", t_close_ab));
    void'($value$plusargs("t_open_ba=%f", t_open_ba));
    void'($value$plusargs("t_close_ba=%f", t_close_ba));
    void'($value$plusargs("q_drive_a=%f", q_drive_a));
    void'($value$plusargs("q_drive_b=%f", q_drive_b));
    void'($value$plusargs("q_drive_vdd=%f", q_drive_vdd));
    void'($value$plusargs("i_core=%f", i_core));
    void'($value$plusargs("i_controller=%f", i_controller));
    void'($value$plusargs("vddio_min=%f", vddio_min));
    void'($value$plusargs("iref_min=%f", iref_min));
  end

  // ---------------------------------------------------------------------------
  // Analog state
  // ---------------------------------------------------------------------------
  // v_cap is the decoupling capacitor behind its ESR, v_fly the flying
  // capacitor (top minus bottom). The stage is open, in phase A (S1, S2) or
  // in phase B (S3, S4).
  typedef enum logic [1:0] {Open, PhaseA, PhaseB} stage_t;

  real    v_cap   = 0.0;
  real    v_fly   = 0.0;
  stage_t stage   = Open;
  real    t_last  = 0.0;
  real    q_mark_vddio = 0.0;
  real    q_mark_vdd   = 0.0;

  initial begin
    void'($value$plusargs("vout0=%f", v_cap));
    void'($value$plusargs("vfly0=%f", v_fly));
    vout    = v_cap;
    q_vddio = 0.0;
    q_vdd   = 0.0;
    i_vddio = 0.0;
    i_vdd   = 0.0;
  end

  wire enabled = (en === 1'b1);
  wire biased  = enabled && (iref >= iref_min);

  // Load current at the pin, the sink's own compliance included
  function automatic real sink(input real v);
    real drawn;
    drawn = iload * (1.0 - $exp(-((v > 0.0) ? v : 0.0) / 0.05));
    if (enabled)
      drawn += v / r_divider;
    return drawn;
  endfunction

  // Advance the state to now. Over each interval the load is taken as
  // constant, and the loop of switches, flying capacitor and ESR is solved
  // exactly: the driving difference x relaxes with tau = R Cs towards x_end.
  task automatic advance();
    real dt, load, r_loop, c_series, tau, x, x_end, x_next, q, supply;
    dt = ($realtime - t_last) * 1.0e-9;
    if (dt <= 0.0)
      return;
    t_last = $realtime;
    load   = sink(vout);
    supply = vddio - vss;

    if (stage == Open) begin
      q = 0.0;
    end else begin
      c_series = c_fly * c_out / (c_fly + c_out);
      if (stage == PhaseA) begin
        r_loop = r_s1 + r_s2 + r_esr;
        x      = supply - v_fly - v_cap;
      end else begin
        r_loop = r_s3 + r_s4 + r_esr;
        x      = v_fly - v_cap;
      end
      tau    = r_loop * c_series;
      x_end  = load * (tau / c_out - r_esr);
      x_next = x_end + (x - x_end) * $exp(-dt / tau);
      q      = c_series * (x - x_next + load * dt / c_out);
    end

    if (stage == PhaseA)
      v_fly += q / c_fly;
    else if (stage == PhaseB)
      v_fly -= q / c_fly;
    v_cap += (q - load * dt) / c_out;
    vout   = v_cap + r_esr * (q / dt - load);

    if (stage == PhaseA)
      q_vddio += q;
    if (enabled)
      q_vdd += (i_core + i_controller) * dt;
    i_vddio      = (q_vddio - q_mark_vddio) / dt;
    i_vdd        = (q_vdd - q_mark_vdd) / dt;
    q_mark_vddio = q_vddio;
    q_mark_vdd   = q_vdd;
  endtask

  // Integration grid, fine enough for the ripple's shape and the supply
  // current traces; the transfer itself is exact on any grid.
  real t_grid = 0.5;
  initial void'($value$plusargs("t_grid=%f", t_grid));
  always #(t_grid) advance();

  // ---------------------------------------------------------------------------
  // Switch events
  // ---------------------------------------------------------------------------
  // Entering phase A, the bottom plate's parasitic charges to VOUT through
  // the flying capacitor from VDDIO, and the top plate's from VDDIO directly.
  // Entering phase B, the bottom plate's charge goes to ground and the top
  // plate's into VOUT.
  task automatic close(input stage_t next);
    real q_bottom, q_top;
    advance();
    q_bottom = bottom_fraction * c_fly * vout;
    q_top    = top_fraction * c_fly * (vddio - vss - vout);
    if (next == PhaseA) begin
      v_fly   += q_bottom / c_fly;
      q_vddio += q_bottom + q_top + q_drive_a;
    end else begin
      v_cap   += q_top / c_out;
      q_vddio += q_drive_b;
    end
    q_vdd       += q_drive_vdd;
    stage        = next;
  endtask

  task automatic open_stage();
    advance();
    stage = Open;
  endtask

  // ---------------------------------------------------------------------------
  // Comparator and clock
  // ---------------------------------------------------------------------------
  logic gclk, dec, clkd;
  logic phase, run, check;

  sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(clk), .GATE(en));

  initial begin
    dec  = 1'b0;
    clkd = 1'b0;
  end

  // The latch decides on FB at the rising edge and holds DEC through reset.
  // An unbiased preamplifier leaves the last decision standing.
  always @(posedge gclk) begin : decide
    real  fb;
    logic below;
    advance();
    fb    = (vref - vss) * vout / (check === 1'b1 ? vout_check : vout_trip);
    below = (fb - (vref - vss)) < offset;
    if (biased)
      dec <= #(t_decide) below;
  end

  always @(gclk)
    clkd <= #(t_clkd) gclk;

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------
  logic phase_out, run_out, ready_out, check_out;

  controller u_controller (
    .clkd  (clkd),
    .en    (en),
    .dec   (dec),
    .phase (phase_out),
    .run   (run_out),
    .ready (ready_out),
    .check (check_out)
  );

  always @(phase_out) phase <= #(t_logic) phase_out;
  always @(run_out)   run   <= #(t_logic) run_out;
  always @(check_out) check <= #(t_logic) check_out;
  assign ready = ready_out;

  // ---------------------------------------------------------------------------
  // Gate driver
  // ---------------------------------------------------------------------------
  // Break-before-make: every request first opens the stage, then closes
  // the requested pair. Each request is numbered, and an event acts only if
  // no newer request came after it.
  int     request = 0;
  int     open_due, close_due;
  stage_t requested = Open;
  wire    drivers_up = (vddio - vss) >= vddio_min;

  always @(phase or run or drivers_up) begin : driver_request
    stage_t next;
    if (run !== 1'b1 || !drivers_up)
      next = Open;
    else if (phase === 1'b1)
      next = PhaseB;
    else
      next = PhaseA;
    if (next != requested) begin
      requested = next;
      request++;
      if (next == PhaseB) begin
        open_due  <= #(t_open_ab) request;
        close_due <= #(t_close_ab) request;
      end else begin
        open_due  <= #(t_open_ba) request;
        close_due <= #(t_close_ba) request;
      end
    end
  end

  always @(open_due)
    if (open_due == request && stage != Open)
      open_stage();

  always @(close_due)
    if (close_due == request && requested != Open)
      close(requested);

endmodule
