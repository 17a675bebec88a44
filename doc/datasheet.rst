.. ===========================================================================
.. datasheet.rst  akane-pump macro datasheet
.. ===========================================================================

====================
akane-pump datasheet
====================

1. Description
==============

akane-pump is a 2:1 switched-capacitor step-down hard macro in IHP SG13G2. It
converts the 2.7 to 3.6 V pad supply (VDDIO) into a regulated 1.2 V rail
(VOUT) of up to 500 uA for a switchable core domain, and its control runs from
the always-on rail (VDD). It draws less than 2 uA from both rails while
disabled and reaches regulation within 4 us of EN.

One flying capacitor (CF, 52 pF of MIM) is switched between a series phase A
(VDDIO, CF, VOUT) and a parallel phase B (CF across VOUT). A clocked
comparator, a preamplifier ahead of a StrongARM latch, compares the divided
output FB with VREF on every rising edge of the 40 MHz clock. Each trip
advances the stage by one phase, so one transition moves half the charge of a
full cycle. The controller registers the decision on CLKD, which follows the
latch's own decision by a margin delay, and the switches change before the
next decision, which therefore sees the transition complete.

After EN rises, the controller waits 24 clocks for the bias, then allows at
most one transition in two clocks for 20 clocks, and then runs free. READY
rises at the first decision after soft-start that finds VOUT above target, or
from 120 clocks after EN at a check of a lower trip point near 1.13 V
(section 8). EN low opens all four switches, the divider and the IREF path,
and stops the latch clock.

The blocks and their connections are shown below.

::

   VDDIO --S1--+--TOP           BOT--+--S2-- VOUT --+-- divider -- FB --+
               |     CF (MIM)        |              |                   |
   VOUT --S3---+                     +--S4-- VSS    |   VREF --+        |
                                                    |       preamp -- StrongARM -- DEC
   G1..G4 <-- gate_driver <-- PHASE, RUN            |          ^        +-- CLKD (decision + margin)
                (VDDIO)         ^                   |    bias_mirror <-- IREF
                                +-- controller <----+-- DEC, CLKD, EN --> READY, CHECK
   CLK -- clock gate (EN) -- GCLK --> StrongARM

2. Pins
=======

The pins of the macro are listed below.

=======  =========  ==============  ====================================================
Pin      Direction  Domain          Function
=======  =========  ==============  ====================================================
VDDIO    supply     2.7 to 3.6 V    power stage and gate drivers
VDD      supply     1.08 to 1.32 V  comparator, bias, controller and interface cells
VSS      ground
VOUT     output     1.10 to 1.30 V  regulated rail, 0 to 500 uA, 1 nF outside the macro
VREF     input      0.8 V           reference of the comparator
IREF     input      1 uA            bias current into the macro, opened while EN is low
CLK      input      VDD             40 MHz clock, high for at least 7 ns
EN       input      VDD             enable, asynchronous, active high
READY    output     VDD             VOUT has reached regulation after wake-up
=======  =========  ==============  ====================================================

EN is the only clear of the controller's flip-flops. It must be held low while
VDD ramps and until VDD is within its range, because an EN that is already
high when VDD arrives can leave READY high or skip the soft-start. EN must
also be held low until VDDIO is within its range. The macro has no VDDIO
monitor, so with EN high during a slow pad-supply ramp READY rises as soon as
the stage can lift VOUT past the check point, near 2.4 V of VDDIO, where a
load step can take VOUT out of the window (section 5.5). IREF may stay on in
shutdown, since a switch at the pin opens its path while EN is low.

A first enable after power-up finds CF discharged. If VOUT is then still
held near 1.2 V at light load, by another supply or by charge left on the
output capacitor, the first closure lifts VOUT above 1.30 V and READY rises
with VOUT above the window, so this case fails.

The comparator's delayed clock CLKD rises only while GCLK is high, so CLK
must be high for at least 7 ns at half VDD. CLKD follows the latch's own
decision by a margin delay, and a timeout gives it when the latch stays
undecided near its trip point. Over 30 mismatch samples of the extracted
core at the slow corner the timeout comes 5.02 to 6.38 ns after the edge
(section 6). A regulation run at the slow corner, 2.7 V and 500 uA with
that high time (``make clock-high``, run build/clock_high, extracted core)
holds VOUT between 1.1824 and 1.2030 V.

3. Operating conditions
=======================

The macro is specified over the conditions below.

===========================  =======  =======  =======  =====
Parameter                    Min      Typ      Max      Unit
===========================  =======  =======  =======  =====
Pad supply VDDIO             2.7      3.3      3.6      V
Always-on supply VDD         1.08     1.2      1.32     V
Temperature                  -40      27       85       C
Load current                 0                 500      uA
Output capacitor                      1                 nF
Reference VREF                        0.8               V
Bias current IREF                     1                 uA
Clock CLK                             40                MHz
Clock high time              7                          ns
===========================  =======  =======  =======  =====

The output capacitor is placed outside the macro, and EN must be held low
until both VDD and VDDIO are within their ranges (section 2).

4. Electrical characteristics
=============================

4.1 Corners
-----------

Every sign-off figure is taken at the three corners below. The slow corner
pairs the smallest flying capacitance with the 2.7 V pad supply, where the
stage can deliver least, and the fast corner pairs the largest with 3.6 V,
where each transition carries the most charge.

======  =======  =======  =========  ===========  =========  ==========
Corner  Process  VDD (V)  VDDIO (V)  Temperature  Resistors  Capacitors
======  =======  =======  =========  ===========  =========  ==========
typ     tt       1.2      3.3        27 C         typical    typical
slow    ss       1.08     2.7        -40 C        wcs        bcs
fast    ff       1.32     3.6        85 C         bcs        wcs
======  =======  =======  =========  ===========  =========  ==========

A row that names its own VDDIO (efficiency at 3.0 V, regulation at 3.6 V at
the slow corner) replaces the corner's pad supply and keeps the rest.

4.2 Whole macro
---------------

The typ, slow and fast columns below are the hand-drawn comparator core,
extracted, inside the macro, whose other blocks are schematics with junction
areas and estimated wire loads, from the ``signoff run`` of ``make test`` on
a clean clone of commit 2434287. The last column is the worst over the row's
corners on the schematic core without wire loads, from
``signoff sim signoff/akane_pump.toml regulation load_step wakeup restart late_supply efficiency quiescent shutdown --schematic``
on the sources of commit 815286c. That schematic still had the margin delay
that the first layout needed and the replica's CLKD (section 6), and its
decks ran at ngspice's tightened trtol of 1 and with the averages and
windows of their time. It was not run again after the decision clock was
redesigned, so the column only shows where the schematic stood. The schematic offset comes from
``signoff sim signoff/comparator_core.toml offset --corner typ,slow,fast --schematic``
on the same sources. A row is run only at the corners that carry a figure,
and each regulation figure is the worst over the loads that the row names.
No figure comes from the model.

=====================================================  ============  ========  ========  ========  =========
Parameter                                              Limit         typ       slow      fast      Schematic
=====================================================  ============  ========  ========  ========  =========
Regulation, lowest VOUT, 0 and 500 uA (V)              1.10 min      1.1808    1.1825    1.1806    1.1744
Regulation, highest VOUT, 0 and 500 uA (V)             1.30 max      1.2430    1.2130    1.2633    1.2561
Regulation at 300 uA, lowest VOUT (V)                  1.10 min      1.1873                        1.1837
Regulation at 300 uA, highest VOUT (V)                 1.30 max      1.2351                        1.2319
Regulation at VDDIO 3.6 V, 500 uA, lowest VOUT (V)     1.10 min                1.1817              1.1824
Regulation at VDDIO 3.6 V, 500 uA, highest VOUT (V)    1.30 max                1.2422              1.2430
Load step 0 to 500 uA and back, lowest VOUT (V)        1.10 min      1.1805    1.1825    1.1802    1.1740
Load step 0 to 500 uA and back, highest VOUT (V)       1.30 max      1.2429    1.2093    1.2499    1.2509
Wake-up at 300 uA, EN to READY (us)                    4 max         1.234     1.661     1.133     1.684
Wake-up at 300 uA, lowest VOUT after READY (V)         1.10 min      1.1875    1.1886    1.1869    1.1805
Wake-up at 300 uA, highest VOUT after READY (V)        1.30 max      1.2356    1.2072    1.2555    1.2494
Wake-up at 500 uA, EN to READY (us)                    4 max                   2.036               2.034
Wake-up at 500 uA, lowest VOUT after READY (V)         1.10 min                1.1825              1.1812
Wake-up at 500 uA, highest VOUT after READY (V)        1.30 max                1.2029              1.2011
Efficiency at 500 uA, VDDIO 3.0 V, both rails (%)      45 min        64.50     64.28     63.51     63.32
Quiescent current, no load, both rails (uA)            40 max        27.50                         21.01
Shutdown current, both rails (uA)                      2 max                             1.445     1.463
Shutdown current with IREF left on (uA)                2 max                             1.445     1.463
Comparator offset, lower 3-sigma bound (mV)            -15 min                 -9.51               -8.20
Comparator offset, upper 3-sigma bound (mV)            15 max                  +7.47               +5.06
Restart 1 us after a phase A transition, highest (V)   1.30 max                          1.2650    1.2650
Restart with CF charged to VDDIO, lowest VOUT (V)      1.10 min                          1.1214    1.1214
Restart with CF charged to VDDIO, highest VOUT (V)     1.30 max                          1.2615    1.2562
Restart with CF charged, S3 gate-drain (V)             3.6 max                           4.225
Late pad supply, READY after the supply arrives (us)   0 min         0.684     0.886     0.608     0.608
Late pad supply, VOUT when READY rises (V)             1.10 min      1.2365    1.1420    1.2461    1.1577
Late pad supply, lowest VOUT after READY (V)           1.10 min      1.2256    1.1418    1.2289    1.1576
Late pad supply, highest VOUT after READY (V)          1.30 max      1.2366    1.2075    1.2462    1.2478
=====================================================  ============  ========  ========  ========  =========

The regulation rows hold VOUT over the last 2 us of a run started at 1.2 V
with CF as phase A leaves it (TOP at VDDIO, BOT at VOUT). A run ends 0.5 us
after the first transition that comes 2 us or more after READY, so even at
no load its window holds a transition. The load step has 10 ns edges. In
the restart rows, at no load, EN falls for 1 us, once right after a phase A
transition and once with CF charged to VDDIO by leakage. In the late supply
rows the pad supply is absent until 3.5 us after EN, and READY must not rise
before it arrives.

Efficiency, quiescent and shutdown currents count both rails. The
controller's share in each comes from its mapped netlist simulated as
transistors at the activity of the run (bench controller_supply), and is
added to the whole-macro figure. In the same run these shares are as
follows.

* Efficiency at typ: 64.98 % for the analog blocks alone, with 5.68 uA of
  controller current (5.71 uA slow, 7.42 uA fast).
* Quiescent: 23.68 uA analog and 3.82 uA controller, and 2.43 uA of the
  total comes from VDDIO.
* Shutdown: 0.956 uA analog and 0.489 uA controller.

Both averages run over whole switching cycles, from one PHASE edge to the
last edge of the same direction, because only an entry into phase A draws
from VDDIO (doc/failures.rst 4.7). The quiescent window is one cycle of
about 22.5 us from 0.3 us after READY. The efficiency windows hold 20 to 25
cycles between 3 and 6 us.

The offset row is specified at the slow corner only. Its 30 seeded samples of
the extracted core give a mean of -1.02 mV and three standard deviations of
8.49 mV, and the row judges the mean plus or minus them. The drawn core alone
(row core_offset of ``signoff run signoff/comparator_core.toml`` in the same
clean-clone run) gives the same -9.51 and +7.47 mV. Both bounds now meet
the stretch target of 10 mV at 3 sigma (row offset_stretch), which the
previous core missed at +10.81 mV, and the efficiency stretch target of 60 %
at typ is met.

The restart row on S3's gate-drain voltage is missed and open (section 7).

4.3 Block rows
--------------

The block rows below come from block benches on schematics, in the same
sign-off run. The divider row draws 30 seeded mismatch samples.

=====================================================  ============  ========  ========  ========
Parameter                                              Limit         typ       slow      fast
=====================================================  ============  ========  ========  ========
Divider trip at VOUT, lower 3-sigma bound (mV)         -15 min                 -4.07
Divider trip at VOUT, upper 3-sigma bound (mV)         15 max                  +4.38
Shifter and driver delay, VDDIO 3.6 V (ns)             6 max                   4.349
Bias start-up from EN, NBIAS and NCAS at 0 V (ns)      1000 max      84        132       127
Bias start-up from EN, NCAS at VDD (ns)                1000 max      87        126       123
NBIAS overshoot after a 10 % IREF step (%)             20 max        0.04      3.50      0.00
NBIAS settling to 1 % after the step (ns)              500 max       97        115       136
=====================================================  ============  ========  ========  ========

The shifter and driver delay at the sf crossing (VDD 1.08 V, VDDIO 3.6 V,
-40 C) is 3.676 ns on the schematic, from
``signoff run signoff/shifter_crossing.toml`` in the same run. The bottom-plate row is
missed and described in section 9. The bias start-up rows
measure the time to within 1 % of the final values. The sign-off of
2434287 ended in SIGNOFF OPEN, with that row, the restart stress row, the
core's wiring budget (section 6) and the driver's floating stack node
(section 7) on the list of open items, so no figure in this datasheet is
signed off.

5. Typical curves
=================

5.1 Wake-up
-----------

.. figure:: img/wakeup_typ_300u.png

   Wake-up from VOUT = 0 V at the typical corner, VDDIO 3.3 V and 300 uA.
   Extracted comparator core with schematic blocks, drawn by ``make plots``
   from the run build/plots/wakeup
   (``signoff sim signoff/akane_pump.toml wakeup --corner typ --at iload=300e-6 --at vddio=3.3``),
   committed with 815286c, on the first drawn core. READY rises 1.261 us
   after EN in that run, and 1.258 us with the hand-drawn core (section 4).

5.2 Output ripple
-----------------

.. figure:: img/ripple_typ_300u.png

   VOUT and PHASE over the last 2 us of a regulation run at the typical
   corner, VDDIO 3.3 V and 300 uA. Extracted comparator core with schematic
   blocks, drawn by ``make plots`` from the run build/plots/regulation
   (``signoff sim signoff/akane_pump.toml regulation --corner typ --at iload=300e-6 --at vddio=3.3``),
   committed with 815286c, on the first drawn core. VOUT spans 1.1808 to
   1.2291 V in that run, and 1.1899 to 1.2364 V with the hand-drawn core
   (section 4).

5.3 Efficiency against load and pad supply
------------------------------------------

The curves below come from the model (section 11), with its parameters from
the block benches at each corner and pad supply. Both rails are counted, and
the divider's current is not counted as output.

.. figure:: img/model_efficiency.png

   Efficiency against load at VDDIO 2.7, 3.0, 3.3 and 3.6 V. Model, from
   ``make records`` (build/records/model), collected with its CSV files in
   model/records/efficiency.csv.

The model was checked against the transistor efficiency bench at 3.0 V and
500 uA at each corner (model/records/efficiency_check.csv). The transistor
figures are those of the efficiency row, from the same ``make records``
(``signoff sim signoff/akane_pump.toml efficiency --corner typ,slow,fast --at vddio=3.0 --at iload=500e-6``,
extracted core). Both averages run over whole switching cycles, from one
PHASE edge to the last edge of the same direction (doc/failures.rst 4.7).

========  ===========  =================  ==========
Corner    Model (%)    Transistors (%)    Difference
========  ===========  =================  ==========
typ       65.09        64.36              +0.73
slow      64.96        64.36              +0.60
fast      64.77        63.98              +0.79
========  ===========  =================  ==========

The model reads high by 0.6 to 0.8 of a point. Before the averages were taken over
whole cycles, the transistor figures at slow and fast counted part of a phase
A entry too few, and the gap looked like one to two points. About 0.15 of
a point of what is left is the controller, which the model charges at its
idle current (3.8 uA at typ) where the transistor bench counts it at the
activity of each run (5.7 uA at typ), 2.2 uW of 936 uW. The model also has
no crowbar current in the level shifters beyond their measured charge per
transition, which was not measured apart. A window of whole cycles can
still hold part of a longer pattern: at typ the stage of the earlier core
repeated three cycles of unequal length, and a window that ended inside
that pattern read about 0.2 of a point off. At no load and 3.3 V the model
draws 20.82 uA at typ from both rails, against 25.55 uA from the
transistors (section 4).

5.4 Load step
-------------

The load-step record runs the model through 0, 50, 300 and 500 uA with 1 ns
edges, then from 0 to 500 uA and back, over 240 us.

.. figure:: img/model_load_step.png

   Load and VOUT envelope at the typical corner and VDDIO 3.3 V, in 250 ns
   bins. Model, from ``make records`` (build/records/model), with the records
   of every corner in model/records/load_step_*.csv.

After READY, VOUT stays between 1.1838 and 1.2444 V at typ, 1.1844 and
1.2138 V at slow (2.7 V) and 1.1865 and 1.2647 V at fast (3.6 V). The
transistor bench load_step (0 to 500 uA and back with 10 ns edges) gives
1.1818 to 1.2518 V at the fast corner (section 4).

5.5 Pad supply ramp with EN high
--------------------------------

The record below ramps VDDIO from 0 to 3.3 V in 100 us with EN already high
and 300 uA drawn, and steps the load to 500 uA 1 us after READY rises. It
shows why EN must stay low until VDDIO is within its range (section 2).

.. figure:: img/model_vddio_ramp.png

   Pad supply and VOUT envelope at the typical corner, in 250 ns bins, with
   READY marked. Model, from ``make records`` (build/records/model), collected
   in model/records/vddio_ramp_typ.csv.

The drivers start near 2 V of VDDIO, and the stage then lifts VOUT as fast as
the pad supply allows. READY rises at 73.6 us, when the check point is
first passed, with VDDIO at only 2.43 V and VOUT at 1.129 V. A 2:1 stage
at that pad supply has almost no headroom left, so the 500 uA step takes VOUT
down to 1.115 V before VDDIO has risen far enough to hold it. The
records bench prints the same four figures at every corner and pad supply
of ``make records``. READY comes with VDDIO between 2.42 and 2.45 V in every
one of them, and the step's lowest VOUT is 1.1090 V, at slow with a ramp to
2.7 V.

6. Comparator
=============

The comparator is a five-transistor preamplifier (NMOS pair, PMOS mirror load,
cascoded NMOS tail of 8 uA) ahead of a StrongARM latch with a NOR set-reset
hold. It was sized by hand at the slow corner, where its common-mode range is
narrowest. doc/preamp.rst gives the design, the device figures and every
testbench.

The hand figures are set against ngspice below. The preamplifier rows come
from the schematic, printed by ``make preamp``
(``signoff sim signoff/akane_pump.toml preamp_dc preamp_ac preamp_psr --corner typ,slow``).
The offset rows come from the whole core over 30 seeded samples, printed by
``signoff sim signoff/comparator_core.toml offset --corner typ,slow,fast``
with and without ``--schematic``.

===========================================  =========  ===========  ============
Figure                                       Hand slow  ngspice typ  ngspice slow
===========================================  =========  ===========  ============
Differential gain (V/V)                      28         17.7         18.6
Input range minimum (V)                      0.66       0.505        0.555
Input range maximum (V)                      0.95       0.915        0.875
Output pole (MHz)                            70         67.6         77.6
Mirror pole (MHz)                            390        282          324
CMRR (dB)                                               78.6         77.5
Rejection of VDD at OUT (dB)                 30         25.0         25.4
Rejection of VDD, difference, 40 MHz (dB)               51.2         53.7
Rejection of VSS, difference, 40 MHz (dB)               48.5         50.3
Offset, 3 sigma, schematic (mV)              9.0        7.3          6.6
Offset, 3 sigma, extracted (mV)              9.0        8.4          8.5
Offset, mean, extracted (mV)                            -1.95        -1.02
===========================================  =========  ===========  ============

The hand gain is high because the pair runs near an inversion coefficient of
1, where gm / ID is 23 per volt rather than the 37 per volt of deep weak
inversion. The mirror makes OUT follow VDD, but the latch reads OUT against
the mirror's diode node, which follows VDD with it, so the difference is the
rejection that counts. The upper end of the input range misses its 0.90 V
target at the slow corner but still lies 75 mV above VREF.

The first drawn core showed a mean offset of -2.3 mV at slow and -9.9 mV at
fast, latch kickback that landed harder on the high-impedance preamplifier
output than on the diode node. The hand-drawn core runs OUT and OUTREF on
straps of equal length and load. With the latch's input pair widened to
0.8 um (section 6, below) its kickback moved the mean to -1.95, -1.02 and
-2.21 mV at typ, slow and fast, with three sigma of 8.4, 8.5 and 8.5 mV.
The schematic row above predates that change. The extracted offsets come
from the sign-off run of section 4 at slow and from
``signoff sim signoff/comparator_core.toml offset --corner typ,fast`` (run
build/sim-main/offset_tf, same sources) at typ and fast. Referred to VOUT
through the divider's ratio of 1.5 and added in full to the divider's own
error (section 4.3), the slow-corner bound of -9.51 to +7.47 mV gives -18.3
to +15.6 mV, and the fast one of -10.69 to +6.27 mV gives -20.1 to
+13.8 mV. The regulation rows leave 80.6 mV below the lowest output
(1.1806 V, fast, 500 uA) and 36.7 mV above the highest (1.2633 V, fast, no
load), and they already contain the mean offset, because every whole-macro
bench simulates the extracted core.

CLKD is taken from the decision latch itself. A completion gate pulls the
margin stage's node down through three bias units only when a buffered latch
output agrees with the set-reset hold (outmb with DEC, outpb with decb), so
CLKD cannot start before DEC has switched, and the margin stage then adds
about 1.5 to 2 ns set by IREF. The replica latch, whose inputs both sit on
NCAS with one device at half width, decides firmly in every cycle and gives
CLKD through one starved unit as a timeout, when the latch stays undecided
near its trip point. The latch's input pair is 0.8 um wide and its
cross-coupled NMOS 0.3 um long, so that it regenerates quickly at slow and
its decision time spreads little over mismatch (doc/failures.rst 5.5).

The decision time and the delayed clock were measured with the kit's clock
gate driving GCLK at 40 MHz, are listed below and were printed by
``signoff sim signoff/akane_pump.toml latch_delay --corner typ,slow,fast``,
once on the extracted core (the sign-off run of section 4) and once with
``--schematic --at core_wires=1`` (build/sim-main/ld_sch_wires, sources of
the same commit), which places beside the schematic core the wire loads
taken from its extraction. The first rows use 10 mV at FB, and CLKD is the
one after the decision that trips the controller. The trip-point rows
bisect FB to the trip point (``--at trip_search=1``) and apply 0.1 mV
either side of it, or the trip point itself.

================================================  =======  =======  =======  ===========
Figure                                            typ      slow     fast     Target
================================================  =======  =======  =======  ===========
GCLK to DEC, schematic with wire loads (ns)       0.88     2.22     0.66     4 or less
GCLK to DEC, extracted (ns)                       0.78     2.02     0.58     4 or less
GCLK to CLKD, schematic with wire loads (ns)      2.60     3.74     2.22
GCLK to CLKD, extracted (ns)                      2.46     3.48     2.10     4.5 or less at slow
CLKD after DEC, schematic with wire loads (ns)    1.72     2.24     1.56
CLKD after DEC, extracted (ns)                    1.68     2.12     1.52     1 or more
CLKD after DEC, 0.1 mV from trip, extracted (ns)           2.08              1 or more
GCLK to CLKD on the trip point, extracted (ns)             5.50              7 or less
Core current, extracted (uA)                      16.6     15.4     19.6
================================================  =======  =======  =======  ===========

The schematic with wire loads gives 1.72, 2.18 and 1.56 ns of margin at
0.1 mV from the trip point, within 0.12 ns of the extracted figures. Thirty
mismatch samples of the extracted core at slow (a copy of the configuration
with ``samples = 30`` on the two trip-point rows, kept outside CI) gave DEC
2.82 to 3.18 ns after GCLK at 0.1 mV from the trip point, a margin of 1.90
to 2.24 ns and a timeout of 5.02 to 6.38 ns, so both rows hold in every
sample. The timeout's spread (0.31 ns sigma) comes from the mismatch of
NBIAS and NCAS in the bias mirror.

The core is drawn by hand (section 10), with 154.6 fF of extracted wiring
against 259.4 fF for the first layout. The layouts are set side by side
below, from the 30cada3 sign-off for the first, the sign-off of 09e3adf for
the hand-drawn core with the replica's CLKD, and the sign-off of section 4
for the present core, all extracted.

==========================================  ==============  ==============  ==============
Figure                                      First layout    Replica CLKD    Present
==========================================  ==============  ==============  ==============
Wiring capacitance, all nets (fF)           259.4           127.8           154.6
Outline (um2)                               2650.7          1799.9          2144.5
GCLK to DEC at slow (ns)                    3.44            2.88            2.02
GCLK to CLKD at slow (ns)                   7.12            4.12            3.48
CLKD after DEC at slow, 10 mV (ns)                          1.24            2.12
Core current at typ (uA)                    15.8            14.6            16.6
Offset at slow, 3-sigma bounds (mV)         -10.87, 6.20    -10.02, 10.81   -9.51, 7.47
==========================================  ==============  ==============  ==============

The first layout routed every net through channels and Metal4 columns that
its script computed. The hand-drawn one places each group at written
coordinates and draws each strap by hand. The wiring budget of 120 fF was
met only by a version of the replica-clocked core (118.98 fF) that was not
used because whole-circuit runs with it stopped on a time step
(doc/failures.rst 4.11 and 5.3). The completion gate, the timeout and the
wider latch added about 27 fF, so the budget stays open.

7. HV stress
============

Every whole-circuit bench (regulation, wakeup, late_supply and restart)
saves the plates, the four switch gates and the gate driver's nodes on
them, and prints for each switch and each driver device with a terminal on
a switch gate its largest gate-source, gate-drain and drain-source voltage.
For each device it also prints the time spent more than 5 mV above 3.6 V
and above 3.9 V, per PHASE transition of the record and in the longest
single excursion. The 5 mV keep the solver's error at a 3.6 V rail out of
the count. The runs at 3.6 V are listed below, from the extracted core in
the sign-off run of section 4. The switch columns give the largest voltage
over S1 to S4, the driver columns the largest over the 22 driver devices.

=========================================  =======  =======  =======  ========  ========  ===========  ===========
Run                                        VGS (V)  VGD (V)  VDS (V)  BOT (V)   S2 (V)    Driver VGS,  S4 above
                                                                                          VDS (V)      3.9 V (ns)
=========================================  =======  =======  =======  ========  ========  ===========  ===========
regulation, fast, 0 uA                     3.65     4.01     2.59     -0.412    0.411     3.71, 3.89   1.52
regulation, fast, 500 uA                   3.65     4.24     2.85     -0.640    0.639     3.71, 3.89   1.78
regulation, slow with VDDIO 3.6 V, 500 uA  3.66     4.19     2.87     -0.595    0.593     3.72, 3.99   1.03
wakeup, fast, 300 uA, from VOUT = 0        3.66     4.65     3.66     -1.055    1.052     3.71, 3.89   2.04
late_supply, fast                          3.65     4.14     2.87     -0.547    0.547     3.71, 3.88   0.06
restart after a transition, fast           3.62     4.01     2.44     -0.411    0.410     3.71, 3.88   3.03
restart with CF at VDDIO, fast             3.64     4.22     3.04     -0.465    0.463     3.71, 3.90   1.83
=========================================  =======  =======  =======  ========  ========  ===========  ===========

The S2 column is the largest gate-to-BOT voltage of S2 in phase B, while
S2 is meant to be open and BOT lies below VOUT. It equals the depth of BOT
below ground, because G2 is then at 0 V, so S2 conducts from VOUT into the
bottom plate during each dump that pulls BOT more than a threshold below
ground. From VOUT = 0 at fast that is 1.05 V of gate drive.

The kit rates its HV gate oxide to 3.3 V at lengths of 0.6 um (NMOS) and
0.5 um (PMOS), and every switch and driver device uses those lengths or
longer. The level shifters' HV pull-downs are the exception: they use
0.45 um, as the pull-downs of the kit's own I/O level shifter do, and their
gates see VDD only. Up to 3.6 V, the usual 10 % over 3.3 V, is accepted
because the kit's own I/O cell library is characterised on the same HV
devices with its pad supply at 3.6 V.

The pad supply does not bound the driver. Its output stages swing their
switch gates past the rails on each edge (G1 and G4 to 3.66 V, G3 to
-0.11 V in the wake-up at fast), and the inputs of those stages overshoot
VDDIO by up to 0.10 V, so the output devices see up to 3.71 V for 0.3 to
2.9 ns an edge. The sense inverters and dead-time gates on the switch gates
reach 3.75 V, and the two NMOS on node off_a 3.82 V drain-source. None of
these reaches 3.9 V. The upper PMOS (xoff_apb) of the series pair that
makes off_a from G2 and G1_ON does: when both its gates rise together the
middle node (off_a_s) is pushed up to 0.29 V above VDDIO and then floats. The device then holds
up to 3.89 V drain-source at fast, above 3.6 V for 50 to 80 ns a
transition and for up to 1.7 us in the restart with CF charged, and
3.99 V at slow with VDDIO 3.6 V, above 3.9 V for 49 ns a transition and up
to 122 ns. It is drain-source stress, not gate oxide, and it is listed as
open in signoff/pending.

Two gate-drain figures of the switches exceed 3.6 V by more. The gate-drain
voltage of S4 reaches 4.65 V in the wake-up from VOUT = 0 at fast, with G4
at VDDIO while the charge dump through S3 pulls BOT to -1.06 V, and exceeds
4 V in every run at 3.6 V, above 3.9 V for 1 to 3 ns a transition and up
to 6.9 ns in one dump. It belongs to the open bottom-plate row of
section 9. In the restart with CF charged to VDDIO at fast, the first
phase A closure lifts TOP to about 0.62 V above VDDIO, which puts 4.22 V
across S3's gate and drain and 4.21 V across S1's, above 3.9 V for 1.2 ns
and above 3.6 V for 7.4 ns a transition, while about 64 pC flows from VOUT
back into VDDIO. The row restart_cf_charged_vgd_max (3.6 V at most) judges
it and is open in signoff/pending, for the first-closure limit of the
bottom-plate design.

8. READY behaviour
==================

READY rises at the first decision after soft-start that finds VOUT above
target. At 2.7 V and full load the output can settle inside the window but
below target, so from 120 clocks after EN the divider puts a lower trip point
on the comparator for one clock in eight (CHECK), and READY also rises when a
check finds VOUT above it. The trip point is 1.1296 V at the slow corner on
the schematic divider without mismatch, from
``signoff sim benches/crossings.toml divider_trip --samples 0``
(doc/crossings.rst gives the whole command). A check decision
never trips the stage. A dead output never raises READY, so with a late pad
supply READY rises 0.585 to 0.937 us after the supply arrives (section 4).

READY is sticky. Once high, it stays high until EN falls, whatever VOUT does,
and it needs the clock. EN low clears it at once without a clock. With CLK
stopped and EN high, no decision is made and no transition follows, so READY
stays high while the load discharges the output capacitor. At 500 uA with
1 nF, VOUT leaves the window in about 0.2 us. That figure is a hand
calculation of the design review (doc/design_review.rst, M4). The logic
bench stops the clock for 3 us after READY around the model and checks that
READY stays high and that the stage resumes when the clock returns
(section 12). The circuit has no fix for it, because one comparator cannot tell
a collapse from the normal 1.19 V at 2.7 V and full load. A system that may
stop CLK while EN is high should not rely on READY until EN has been cycled.

9. Open bottom-plate row
========================

Row bot_undershoot_fast_min holds the bottom plate (BOT) at -0.3 V or above
through the transitions from VOUT = 0 V at the fast corner. The block bench
gives -1.047 V there and -0.444 V near regulation, on the schematic stage in
the sign-off run of section 4, so the row is missed and listed as open. The
schematic crossings run ``signoff sim benches/crossings.toml bot_undershoot``
gives -0.72 to -0.76 V from 0 V at 2.7 V and -1.02 V at the fast corner with
slow passives (doc/crossings.rst). In the whole macro BOT reaches -1.056 V in
the wake-up from VOUT = 0 at fast, and -0.638 V on the first transitions of a
regulation run started at 1.2 V at fast and 500 uA (section 7).

On each A to B transition the charge dump through S3 pulls BOT below ground
by the dump current times the resistance of S4. Closing S4 before S3 and
turning S3 on softly brought the figure to its present value. A doubled S4
in a scratch copy of the schematic gave -0.66 V from 0 V, broke the 1.0 pF
gate budget and still missed the row (doc/failures.rst, 1.6).

For a user this means the following.

* BOT falls below the substrate by up to 1.05 V during wake-up from 0 V and
  by about 0.44 V on transitions near regulation at 3.6 V. The n+ drains of
  S2 and S4 then inject current into the substrate, which nearby circuits can
  collect (doc/design_review.rst, S1). No bench of this project measures that
  current or its effect outside the macro.
* S4 sees up to 4.65 V gate to drain during the wake-up at fast (section 7),
  above the 3.6 V accepted for the HV devices, and S2 conducts from VOUT
  into the bottom plate while BOT is more than a threshold below ground.
* The remaining remedies are a guard ring and deep isolation for S2 and S4,
  or a slower first transition while VOUT is low. Both wait for the drawn
  power stage (doc/failures.rst, 1.6).

10. Area
========

Only the comparator core is drawn. Its area is the outline of the layout that
``make layout`` draws, 47.54 by 45.11 um, which the LVS step of
``signoff run signoff/comparator_core.toml`` reports as 2144.5 um2 in the
sign-off run of section 4. The first layout of the core, which routed its
nets through computed channels, took 2650.7 um2. Every other block is an estimate from the devices of its
netlist, by the method given in the table. Box areas are the bounding boxes
of the kit's PCells at the netlist's W, L and ng.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Block
     - Area (um2)
     - Basis
   * - Comparator core (drawn)
     - 2145
     - measured outline of the drawn core (preamplifier, latch, bias mirror, CLKD margin delay and timeout)
   * - Flying capacitor CF
     - 36130
     - estimated, 8 MIM units of 66 by 66 um, each 67.2 by 67.2 um with its 0.6 um Metal5 enclosure, abutted on a shared bottom plate
   * - Switches S1 to S4
     - 1040
     - estimated, PCell boxes of S1 (156/0.5 um, 24 fingers), S2 and S3 (136/0.6 um, 20 fingers) and S4 (56/0.6 um, 8 fingers), each with a 2 um band all round for its tap ring and spacing
   * - Gate drivers and level shifters
     - 7400
     - estimated, 716 um2 of PCell boxes (66 driver devices and two shifters of 12) times 10.3, the ratio of outline to device boxes in the drawn core
   * - Divider
     - 2580
     - estimated, rhigh units of 2 um width and 405.6 um total length as three strips of about 137 um at a 3.4 um pitch (1400 um2), feed-forward MIM of 26 and 16.1 um squares with enclosure (1040 um2), and the LV switches at the core's ratio (140 um2)
   * - Clock gate
     - 27
     - kit cell sg13g2_lgcp_1, 7.2 by 3.78 um
   * - Controller (routed)
     - 3745
     - routed core of the controller's stock OpenROAD flow at 30 % utilisation, 1348 um2 of cells (79 cells), bench flow (``signoff sim signoff/akane_pump.toml flow``)
   * - Sum without the controller
     - 49324
     - estimated, without the spacing between blocks, power straps and pins
   * - Macro
     - 53069
     - the sum with the routed controller, about 0.053 mm2 before the spacing between blocks, power straps and pins; the flying capacitor takes two thirds of it

The drawn core is shown below.

.. figure:: img/comparator_core_layout.png

   The comparator core as drawn by ``make layout`` and rendered by
   ``make layout-png`` from the sources of the sign-off run of section 4.
   The latch band with the replica latch mirrored beside it lies at the
   top, the input pair and the mirror load in two-row common-centroid
   groups (ABBA over BAAB) in the middle, and the bias mirror with the
   tail units at the bottom. The completion gate and the margin stage extend
   the latch band to the right, with the margin stage's three foot units
   under the band's VSS rail, and the timeout and output stage sit at its
   left end.

11. Model
=========

The real-number model (model/akane_pump_model.sv) serves the chip's
simulations and the long records of section 5. It runs in Icarus, has the
pins of section 2 with VOUT, the supplies and the references as reals, and
adds the load sink (iload) and the supply currents (i_vddio, i_vdd) with
their running charges (q_vddio, q_vdd). The real controller
(rtl/controller.sv) and the kit's clock gate model sit inside it.

11.1 Equations
--------------

The stage is open, in phase A (VDDIO, S1, CF, S2, VOUT) or in phase B (CF
across VOUT through S3 and S4). With the load taken as constant over each
step, the loop is solved exactly. The driving difference x (VDDIO - VCF -
VC in phase A, VCF - VC in phase B, VC being the decoupling capacitor behind
its ESR) relaxes as

.. code-block:: text

   Cs     = CF Cout / (CF + Cout)
   tau    = (Ra + Rb + Resr) Cs          Ra, Rb: the two closed switches
   x_end  = Iload (tau / Cout - Resr)
   x(t+h) = x_end + (x(t) - x_end) exp(-h / tau)
   q      = Cs (x(t) - x(t+h) + Iload h / Cout)

and q moves through the closed switches, so VCF rises (A) or falls (B) by
q/CF and VC by (q - Iload h)/Cout. Iload includes the divider's VOUT/Rdiv
while EN is high, and the sink fades below 0.1 V as the transistor fixture's
does. Each transition into phase A charges the bottom-plate parasitic to
VOUT through CF from VDDIO (VCF rises by the bottom fraction times VOUT), and
each transition into phase B dumps it to ground. The top plate's parasitic
is charged from VDDIO into phase A and returns its charge to VOUT into
phase B.

The comparator samples FB = VREF VOUT / Vtrip at each rising edge of GCLK
(Vcheck in place of Vtrip while CHECK is high) and sets DEC when FB - VREF
is below its offset, t_decide later. CLKD is GCLK delayed by t_clkd, and
the controller acts on it. Each PHASE or RUN edge opens the closed pair
t_open later and closes the new pair t_close later, as the break-before-make
drivers do; the drivers stop below 2.0 V of VDDIO. VDDIO supplies the phase A
transfer, the plate charges and the drivers' charge per transition. VDD
supplies the comparator core and the controller continuously while EN is
high, and the drivers' VDD charge per transition.

11.2 Parameters
---------------

Every parameter comes from a block bench at the same corner and pad supply,
run through the sign-off netlist (extracted comparator core, schematic
blocks) by tools/model_bench.py each time the model runs. Nothing is cached
between benches. The values below are those of ``make records`` at each
corner's own pad supply (build/records/model, model_parameters.txt of runs
typ_vddio_3.3, slow_vddio_2.7 and fast_vddio_3.6).

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Parameter
     - Block bench
     - typ
     - slow
     - fast
   * - S1, S2, S3, S4 (ohm)
     - switch_resistance, 1 mA through the closed switch
     - 37.8, 24.5, 24.5, 33.6
     - 47.3, 48.4, 48.4, 30.8
     - 33.3, 23.3, 23.3, 36.3
   * - CF (pF)
     - plate, the bottom plate's charge for a top step
     - 52.36
     - 47.12
     - 57.60
   * - Bottom and top fraction (%)
     - plate, each plate's charge for a common step
     - 0.879, 0.239
     - 0.978, 0.273
     - 0.799, 0.214
   * - Vtrip, Vcheck (V)
     - divider_trip, DC ratio
     - 1.2002, 1.1296
     - 1.2001, 1.1297
     - 1.2002, 1.1295
   * - Rdiv (kohm)
     - divider_trip, current at 1.2 V
     - 287.7
     - 418.3
     - 188.6
   * - Offset at FB (mV)
     - offset, bisection, nominal device
     - -0.49
     - +0.06
     - -0.61
   * - t_decide, t_clkd (ns)
     - latch_delay, 10 mV at FB
     - 0.74, 2.74
     - 2.88, 4.12
     - 0.50, 2.40
   * - t_open, t_close into B (ns)
     - transition, PHASE edge to gates at half swing
     - 1.50, 4.61
     - 1.77, 5.39
     - 1.41, 4.40
   * - t_open, t_close into A (ns)
     - transition
     - 2.21, 4.10
     - 2.57, 4.64
     - 2.11, 4.01
   * - Driver charge into A, into B (pC)
     - transition, the drivers' own VDDIO source
     - 2.39, 4.25
     - 1.61, 3.01
     - 2.94, 5.08
   * - Driver charge from VDD (fC)
     - transition
     - 20.3
     - 17.0
     - 24.8
   * - Comparator core current (uA)
     - latch_delay, VDD at 40 MHz
     - 14.55
     - 13.81
     - 16.10
   * - Controller current (uA)
     - controller_supply, mapped netlist, awake
     - 3.82
     - 3.38
     - 5.10

The controller's clock-to-output in the model is 0.3 ns, the delay of the
d_cosim bridges and buffers of the transistor benches, so that the two are
compared on the same timing. The routed controller takes 1.3 ns at the slow
Liberty corner (section 12).

The model was also run with the controller's clock-to-output at 1.3 ns, the
routed figure at the slow Liberty corner, using the slow parameters of
``make records`` at 2.7 and 3.6 V with the plusarg t_logic=1.3 (model.vvp run
alone, not a bench). VOUT after READY moved by less than 0.1 mV at 0 and
500 uA, so the 0.3 ns of the transistor benches hides no timing margin.

11.3 Agreement and run time
---------------------------

Row model_agreement compares the mean VOUT of the model with that of the
transistor regulation bench (extracted core) over the same window, the last
2 us of a run that ends 0.5 us after the first transition 2 us past READY,
at the typical corner and 300 uA. Both come from one run of the agreement
bench.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Model
     - Transistors
   * - Mean VOUT (V)
     - 1.2149
     - 1.2123
   * - Difference (limit 10 mV)
     - 2.59 mV
     -
   * - CPU time for the record
     - 0.75 s for 30 us
     - 108 s for 3.75 us

These are the figures of the sign-off run of section 4 (row
model_agreement). The model's time is the CPU time of its Icarus run of
30 us, and the transistors' is the child CPU time of the ngspice run for its
3.75 us record. Per microsecond of record the model is about 1150 times
faster. The model's parameters at typ now carry the hand-drawn core's
shorter CLKD (2.74 ns against 5.46 ns), which raised both means by about
8 mV against the first drawn core. The core with the wider latch moved
the transistors' mean down by 1.9 mV and brought a mean offset of -1.95 mV
at typ (section 6), which the model's comparator does not carry, and the
difference grew from 0.64 to 2.59 mV.

11.4 Offset tolerance
---------------------

Rows offset_tolerance_min and offset_tolerance_max run the model at the slow
corner (2.7 V, 1.08 V, -40 C) and 300 uA, started at 1.2 V, with the
comparator offset at the mean plus and minus three sigma, and take VOUT's
extremes from READY to the end of a 30 us record. The bench measures that
offset itself. It runs the offset deck on the extracted core 30 times with
the kit's mismatch sections at the sign-off's seeds 1 to 30, so it draws the
samples of the offset row. It found a mean of -1.02 mV and three sigma of
8.49 mV, which is -9.51 and +7.47 mV at FB, the offset row's figures, in
the sign-off run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset at FB
     - VOUT min (V)
     - VOUT max (V)
     - Limit (V)
   * - +7.47 mV
     - 1.2023
     - 1.2168
     - 1.10 to 1.30
   * - -9.51 mV
     - 1.1763
     - 1.1942
     - 1.10 to 1.30

An earlier form of the bench applied the
offset row's limit of 15 mV at either sign and gave 1.1668 to 1.2273 V.

The loop holds the window with wide margins against most slips of a block.
With the slow parameters of this bench, -15 mV of offset and one parameter
changed (model.vvp run alone, not a bench), S2 at 8 times its resistance or
CF at half its value still held VOUT above 1.16 V, because a slower transfer
only keeps the stage longer in each phase. S2 at 33 times its resistance
(1.6 kohm) was needed to take VOUT below the window. The divider's trip
point moves VOUT one for one, so the planted circuit fault
(tests/faults/divider_digit_swap.patch, the foot unit typed at 315.2 um in
place of 135.2 um) takes the trip point to 1.04 V and VOUT to 1.016 V in
this bench, and row offset_tolerance_min catches it (faults check of the
``make test`` sign-off on the clean clones of 0344516 and later).

12. Controller
==============

The controller (rtl/controller.sv) is mapped to the kit's standard cells by
Yosys for the supply benches and the reset test, and placed and routed by the
stock OpenROAD flow (flow/, bench flow). The flow times the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a derate of 5 % on
both, and keeps the clock gate sg13g2_lgcp_1 that the RTL instantiates by
name. The platform lists that cell as dont_use, which only stops the tools
from choosing it. The instance passes synthesis as a Liberty cell and no
other cell shares its footprint, so the resizer keeps it, and the bench
checks that exactly one is left in the routed netlist.

The figures below are those of one run of the bench
(``signoff sim signoff/akane_pump.toml flow``), on the routed layout with the
flow's own parasitics.

==========================  ==========  ==========  =====
Figure                      slow        fast        Limit
==========================  ==========  ==========  =====
Setup slack (ns)            0.348       0.757       0 min
Hold slack (ns)             0.281       0.119       0 min
Route and antenna errors    0                       0 max
Clock to PHASE, RUN (ns)    1.23-1.30   0.53
==========================  ==========  ==========  =====

DEC is constrained to arrive 1 ns before CLKD at the controller's pins. The
comparator gives it 3.7 to 4.4 ns (section 11.2).

The logic bench (tb/logic_tb.sv, bench logic) runs seven scenarios around
the model at its typical defaults: wake-up from 0 V at 0 and 500 uA, EN
dropped in phase A, in phase B and during soft-start, the pad supply arriving
3.5 us after EN, a dead output at 20 mA, load steps and the clock stopped for
3 us. Its monitors check that PHASE moves at most once per CLKD edge, that
soft-start allows one transition in two clocks, that PHASE stays at A while
RUN is low, that READY rises only after an above-target decision or a passed
check and stays high until EN falls. The reset test (tb/reset_tb.sv) runs the
mapped netlist on the kit's Verilog cells from unknown registers with EN low,
and after EN falls in each state of the wake-up. The run
``signoff sim signoff/akane_pump.toml logic`` gave 0 failures and 0 unknown
outputs over 29200 checks.
