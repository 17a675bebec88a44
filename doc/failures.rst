.. ===========================================================================
.. failures.rst  design failures met and how they were fixed
.. ===========================================================================

=========================
akane-pump design failures
=========================

Each failure below was seen in a simulation of this project, with its cause
and the fix now in the sources. They are grouped by block.

1. Power stage and gate driver
==============================

1.1 Internal nets named like ports
   The gate driver's internal nets run and phase were the ports RUN and
   PHASE, since SPICE names are not case-sensitive. The shifter output was
   shorted onto the input buffer and sat at 1.99 V. The nets are now run_h
   and phase_h.

1.2 Slow shifter edges
   The driver waited on the falling output of a shifter, which rises through
   a weak pull-up. Requests are now withdrawn only by rising shifter outputs,
   which brought the driver delay at slow, VDDIO 3.6 V from 4.06 to 2.86 ns
   before the later changes.

1.3 Dead time too short
   The first break-before-make gave 0.7 to 0.8 ns, and an inverter pair of
   normal length added only 0.1 ns. Delay inverters with L = 1.5 um give 1.3
   to 1.95 ns across the corners.

1.4 Operating point of an open stage
   With all switches open, top and bot are held only by leakage, and the
   operating point failed at the slow corner. The block benches set them
   with .nodeset or .ic.

1.5 Plate kick on B to A
   G4 fell before G3, and the remaining swing of the S3 gate coupled into the
   floating plates, taking bot to -0.38 V on every B to A transition. S4 is
   now held closed until G3 reads low, which leaves about -0.2 V.

1.6 Bottom plate below the substrate on A to B
   The charge dump through S3 pulls bot to -I R4. Closing S4 first and
   softening the S3 turn-on brought it from -0.61 to -0.44 V near 1.2 V at
   the fast corner, and to -1.05 V on the first transitions from VOUT = 0.
   The row bot_undershoot_fast_min (-0.3 V) is still missed, because a
   stronger S4 breaks the 1.0 pF gate budget. It is listed in
   signoff/pending.

2. Comparator
=============

2.1 Gain resistor counted twice
   A resistor from OUT to OUTREF, meant to set gain and time constant, acted
   as R/2 because its current is mirrored. Gain fell to 3.7 to 5.7. It was
   removed, and the gain now comes from the output conductance of the long
   pair.

2.2 Cascode bias too high
   The NCAS diode at W/L 1/20 left the tail units at 0.20 V, which pushed the
   input range minimum to about 0.70 V. At W/L 0.5/4 they sit at 0.11 V.

2.3 Kickback offset
   Latch kickback lands harder on the high-impedance OUT than on the diode
   node OUTREF and gave -3.3 mV of systematic offset at the slow corner. A
   smaller latch input pair (0.4/0.4 um) reduced it to -1.4 mV.

2.4 CLKD too late
   CLKD first came 9.0 ns after GCLK at the slow corner. Matching the
   replica to the latch and resizing the starved node's MOS capacitor gave
   5.8 ns.

2.5 Pole-zero analysis unusable
   .pz with the PSP models gave right-half-plane poles that do not exist.
   Poles and zero are taken from AC magnitudes instead.

3. Controller and its simulation
================================

3.1 Clock edges counted twice
   An input bridge with an unknown band between in_low and in_high turns
   each edge into 0, X, 1, and Icarus counts both steps as rising edges.
   Wake-up ran at half the clock count. The bridges now have one threshold
   at VDD/2.

3.2 No reset at time zero
   In the whole macro, GCLK is gated by EN, so the controller sees no clock
   while EN is low, and d_cosim hands a low EN to Icarus at time zero without
   an edge. The flip-flops were never cleared, and RUN never rose. The cosim
   wrapper rtl/controller_cosim.sv passes EN on as X for the first
   picosecond, which models the level-sensitive clear of the kit flip-flops.

3.3 DEC racing the clock in the supply bench
   The bench's DEC edge fell on the CLKD rising edge. DEC now changes on the
   falling edge, as the latch output does.

3.4 Testbench reset never fired
   A declaration with an initial value of 0 gives no falling edge, so the
   asynchronous clear did not run and the outputs stayed X. The testbench
   starts EN at X and drives it low at 2 ns, which is also its reset test.

4. Whole-macro simulation
=========================

4.1 Simulation time
   With reltol = 1e-4 the whole macro ran at about 100 s of CPU for each
   microsecond. reltol = 1e-3 gave the same output voltage within 1 uV over
   0.3 us in 40 % of the time, and is used for every bench.
