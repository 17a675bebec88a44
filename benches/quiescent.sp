akane-pump quiescent bench
* ===========================================================================
* quiescent.sp  macro share of the no-load supply current
* ===========================================================================

.include ../cells/power_stage.spice
.include ../cells/gate_driver.spice
.include ../cells/divider.spice
.include ../cells/comparator_core.spice
.include ../cells/akane_pump.spice
.include fixture.inc

* One trip period at no load is about 12 us, and the average is taken
* between the last two trips.
.param vddio=3.3 iload=0
.ic v(vout)=1.2
.tran 0.1n 16u

.save v(xdut.phase) i(vvddio) i(vvdd)

.control
set wr_singlescale
set wr_vecnames
run
let ivddio = -i(vvddio)
let ivdd = -i(vvdd)
let phase = v(xdut.phase)
wrdata quiescent.dat ivddio ivdd phase
.endc
.end
