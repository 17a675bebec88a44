akane-pump regulation bench
* ===========================================================================
* regulation.sp  output window over the last 2 us
* ===========================================================================

.include ../cells/power_stage.spice
.include ../cells/gate_driver.spice
.include ../cells/divider.spice
.include ../cells/comparator_core.spice
.include ../cells/akane_pump.spice
.include fixture.inc

* A no-load run must last one trip period, about 12 us, to hold a transition
* in its window.
.param vddio=3.3 tstop={iload < 1u ? 16u : 5u}
.ic v(vout)=1.2
.tran 0.1n {tstop}

.save v(vout) v(xdut.phase) v(vddio) v(xdut.xstage.top) v(xdut.xstage.bot)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(vout)
let phase = v(xdut.phase)
let vddio = v(vddio)
let top = v(xdut.xstage.top)
let bot = v(xdut.xstage.bot)
let g1 = v(xdut.g1)
let g2 = v(xdut.g2)
let g3 = v(xdut.g3)
let g4 = v(xdut.g4)
wrdata regulation.dat vout phase vddio top bot g1 g2 g3 g4
.endc
.end
