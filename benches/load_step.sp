akane-pump load-step bench
* ===========================================================================
* load_step.sp  0 to 500 uA and back, 10 ns edges
* ===========================================================================

.include ../cells/power_stage.spice
.include ../cells/gate_driver.spice
.include ../cells/divider.spice
.include ../cells/comparator_core.spice
.include ../cells/akane_pump.spice
.include fixture.inc

* The fixture's constant sink is replaced by the step.
.param vddio=3.3 iload=0
istep vout 0 pwl(0 0 3u 0 3.01u 500u 5u 500u 5.01u 0)
* The flying capacitor starts as phase A leaves it. With every switch open,
* only leakage holds its plates, and the operating point fails when cold.
.ic v(vout)=1.2 v(xdut.xstage.top)={vddio} v(xdut.xstage.bot)=1.2
.tran 0.1n 7u

.save v(vout)

.control
* With event-driven nodes ngspice tightens trtol to 1. The usual 7 gives the
* same figures within a millivolt in about two thirds of the time. Together
* with a print step of 1 ns it stopped on time steps at some corners.
set xtrtol=7
run
meas tran vout_min min v(vout) from=2.9u to=7u
meas tran vout_max max v(vout) from=2.9u to=7u
rusage totalcputime
.endc

.end
