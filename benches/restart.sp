akane-pump restart bench
* ===========================================================================
* restart.sp  EN low for 1 us with the stage charged
* ===========================================================================

.include ../cells/power_stage.spice
.include ../cells/gate_driver.spice
.include ../cells/divider.spice
.include ../cells/comparator_core.spice
.include ../cells/akane_pump.spice
.include fixture.inc

* The run starts with EN low and the flying capacitor and output as a
* transition left them; EN rises after 1 us.
.param vddio=3.6 en_rise=1u vout0=1.265 top0=3.6 bot0=1.265
.ic v(vout)={vout0} v(xdut.xstage.top)={top0} v(xdut.xstage.bot)={bot0}
.tran 0.1n 3.5u

.save v(vout)

.control
* With event-driven nodes ngspice tightens trtol to 1. The usual 7 gives the
* same figures within a millivolt in about two thirds of the time. Together
* with a print step of 1 ns it stopped on time steps at some corners.
set xtrtol=7
run
meas tran vout_max max v(vout) from=0.9u to=3.5u
meas tran vout_min min v(vout) from=0.9u to=3.5u
rusage totalcputime
.endc

.end
