.. ===========================================================================
.. preamp.rst  comparator preamplifier datasheet section
.. ===========================================================================

====================================
Comparator preamplifier and latch
====================================

.. sectnum::

Design
======

The comparator decides once per clock whether FB is below VREF. A five-transistor
preamplifier (NMOS pair, PMOS current-mirror load, cascoded NMOS tail of 8 uA) drives a
StrongARM latch, which compares the preamplifier output OUT against the mirror's diode
node OUTREF. Each latch output drives one inverter, and a NOR set-reset latch behind
them holds DEC through the reset phase. DEC is high when FB is below VREF. CLKD is GCLK
delayed by a replica of the latch followed by a margin stage starved to two bias units,
so the controller registers DEC after the decision has settled.

The preamplifier was sized by hand at the slow corner (ss, 1.08 V, -40 C), where its
common-mode range is narrowest. Its gain is held between 10 and 20 so that the output
time constant stays near 2 ns and the amplifier recovers from the previous decision well
within one clock period. The gain comes from the output conductance of the long input
pair, which is high at the 0.2 V drain-source voltage that the slow corner leaves it.

Ports
=====

The subcircuits and their ports are listed below.

=================  ================================================  ==========================
Subcircuit         Ports                                             Function
=================  ================================================  ==========================
comparator_core    VDD VSS GCLK EN VREF FB IREF DEC CLKD             layout core
preamp             VDD VSS INP INN NBIAS NCAS OUT OUTREF             preamplifier
strongarm          VDD VSS CLK INP INN DEC                           latch with set-reset hold
bias_mirror        VDD VSS IREF EN NBIAS NCAS                        wide-swing cascode bias
=================  ================================================  ==========================

In the core, INP of the preamplifier is VREF and INN is FB. The bias takes 1 uA into
IREF and pulls NBIAS and NCAS low while EN is low, so the core draws leakage only.

Device sizes
============

The devices that set the figures are listed below. Every tail and bias device is a
repeat of the 1 um by 2 um unit.

=====================  ==============  =====================================================
Device                 W / L (um)      Reason
=====================  ==============  =====================================================
Input pair             5 / 1, 2 fng    2.5 mV pair offset, low threshold of the long channel
Mirror load            5 / 0.5, 2 fng  1.5 mV referred offset, VSG near 0.51 V when slow
Tail                   8 x (1 / 2)     8 uA from the 1 uA reference
Tail cascode           8 / 1, 4 fng    keeps the tail units near 0.11 V drain voltage
Latch input pair       0.4 / 0.4       low kickback onto OUT, 0.7 mV referred offset
=====================  ==============  =====================================================

Hand analysis
=============

The hand figures use weak-inversion expressions with n = 1.35 and UT = 20.1 mV at
-40 C. Thresholds, gate-source voltages and output conductances come from the devices
testbench (section 4.1) at the slow corner.

The input range at the slow corner is found as follows.

* Minimum: the tail needs its bottom device at 0.12 V plus 0.11 V across the cascode
  (0.23 V), and the pair's gate-source voltage at 4 uA is 0.43 V with body effect, so
  the minimum is 0.66 V against the limit of 0.70 V.
* Maximum: the mirror's source-gate voltage at 4 uA is 0.51 V, so its gate sits at
  0.57 V. One NMOS threshold (0.38 V) above it gives 0.95 V against the limit of
  0.90 V.

The gain is gm / (gds,n + gds,p) with gm = I / (n UT) = 147 uS, gds,n = 4.5 uS at
0.2 V drain-source voltage and gds,p = 0.8 uS, which gives 28. The output node carries
about 12 fF, so the output pole is at 70 MHz (2.3 ns). The mirror pole is gm,p over
about 60 fF on OUTREF, 390 MHz, with its zero at twice that frequency. Slew rate is
8 uA over 12 fF, 0.67 V/ns.

The offset budget uses the PDK's threshold matching of 3.9 mV um (NMOS) and 2.2 mV um
(PMOS) for one device.

=========================  ===============================================  ==============
Contribution               Expression                                       Sigma (mV)
=========================  ===============================================  ==============
Input pair                 sqrt(2) x 3.9 / sqrt(5)                          2.47
Mirror, input referred     sqrt(2) x 2.2 / sqrt(2.5) x gm,p / gm,n (0.79)   1.56
Latch, through gain 18.6   sqrt(2) x 3.9 / sqrt(0.16) / 18.6                0.74
Total                                                                       3.01
=========================  ===============================================  ==============

The hand estimate of the 3-sigma offset is therefore 9.0 mV.

Device figures
--------------

The devices testbench places each device of the preamplifier alone at the voltages and
currents that the balanced preamplifier gives it with both inputs at 0.8 V. The bias
mirror sets NBIAS and NCAS from the fixture's 1 uA source with its 10 MOhm, so a tail
unit carries 1.08 uA at the slow corner and 1.10 uA at the typical corner, and each
side of the pair four times that. Thresholds are the model's own vth at that bias. The
figures below come from the PDK device models (no layout) and were printed by
``signoff sim signoff/akane_pump.toml devices --corner typ,slow``.

===============  ===========================  =======  =======
Device           Figure                       typ      slow
===============  ===========================  =======  =======
Bias             tail unit current (uA)       1.10     1.08
Bias             NCAS above NBIAS (V)         0.131    0.102
Input pair       threshold (V)                0.299    0.376
Input pair       VGS (V)                      0.348    0.426
Input pair       VDS (V)                      0.304    0.191
Input pair       gm / ID (1/V)                18.7     22.9
Input pair       gm (uS)                      81.8     98.4
Input pair       gds (uS)                     3.86     4.52
Mirror load      threshold (V)                0.363    0.439
Mirror load      VSG (V)                      0.444    0.515
Mirror load      gm / ID (1/V)                15.3     18.0
Mirror load      gm (uS)                      67.1     77.7
Mirror load      gds (uS)                     0.74     0.78
Tail unit        threshold (V)                0.232    0.319
Tail unit        VGS (V)                      0.342    0.417
Tail unit        VDS (V)                      0.145    0.112
Tail unit        VDS,sat (V)                  0.153    0.126
Tail unit        gds (uS)                     1.13     1.64
Tail cascode     threshold (V)                0.269    0.351
Tail cascode     VGS (V)                      0.328    0.407
Tail cascode     VDS (V)                      0.307    0.262
Tail cascode     VDS,sat (V)                  0.132    0.107
Tail cascode     gds (uS)                     6.58     7.44
Pair and load    gm / (gds,n + gds,p)         17.8     18.6
Pair and load    gm,p / gm,n                  0.82     0.79
===============  ===========================  =======  =======

The threshold of 0.38 V, the pair's gate-source voltage of 0.43 V and the tail unit's
0.12 V used above agree with the testbench at the slow corner within 6 mV, and so does
the mirror ratio of 0.79. The mirror's source-gate voltage, the cascode's saturation
voltage and both output conductances above are the testbench's figures, and they
replace hand readings of 0.545 V, 0.08 V, 4 uS and 0.6 uS.

The main difference is gm. The pair's gm / ID is 22.9 per volt at the slow corner,
against the 37 per volt of the weak-inversion expression, so gm is 98 uS rather than
147 uS. With gm and the output conductances from the testbench, the gain is 18.6, the
figure of preamp_dc at the slow corner, so the hand gain of 28 is high through gm
alone. The hand mirror pole rests on the same weak-inversion gm, while the load's own
gm is 78 uS. The tail unit sits 14 mV below its saturation voltage at the slow corner
and has an output conductance of 1.6 uS, which the cascode keeps out of the gain.

Results
=======

The hand figures are compared with ngspice below. Every figure of the preamplifier comes
from the schematic and was printed by
``signoff sim signoff/akane_pump.toml BENCH --corner CORNER`` with the testbench named
in the last column. The comparator offset rows come from the whole core, schematic and
extracted, as the table says. The typical corner is tt, 1.2 V, 27 C and the slow corner is ss,
1.08 V, -40 C. The method follows steps (5.1) to (5.8) of "HW 1: Differential
amplifier".

=================================  =========  ==========  ==========  ===================
Figure                             Hand slow  ngspice     ngspice     Testbench
                                              typ         slow
=================================  =========  ==========  ==========  ===================
Differential gain (V/V)            28         17.7        18.6        preamp_dc
Common-mode gain (V/V)                        0.0021      0.0025      preamp_dc
CMRR (dB)                                     78.6        77.5        preamp_dc
Input range minimum (V)            0.66       0.505       0.555       preamp_dc
Input range maximum (V)            0.95       0.915       0.875       preamp_dc
Systematic offset (mV)             0          < 0.1       < 0.1       preamp_dc
Output pole (MHz)                  70         67.6        77.6        preamp_ac
Output time constant (ns)          2.3        2.35        2.05        preamp_ac
Mirror pole (MHz)                  390        282         324         preamp_ac
Mirror zero (MHz)                  780        625         702         preamp_ac
OUT / VDD at 10 kHz (V/V)          1          1.000       1.001       preamp_psr
Rejection of VDD, OUT (dB)         30         25.0        25.4        preamp_psr
Rejection of VSS, OUT (dB)                    80.6        80.2        preamp_psr
Rejection of VDD, difference,                 51.2        53.7        preamp_psr
40 MHz (dB)
Rejection of VSS, difference,                 48.5        50.3        preamp_psr
40 MHz (dB)
Offset, 3 sigma, schematic (mV)    9.0        7.3         6.6         offset, 30 samples
Offset, mean, schematic (mV)                  -4.5        -1.6        offset, 30 samples
Offset, 3 sigma, extracted (mV)    9.0        8.7         8.5         offset, 30 samples
Offset, mean, extracted (mV)                  -6.0        -2.3        offset, 30 samples
=================================  =========  ==========  ==========  ===================

The input range in simulation ends at the common mode where the tail current has fallen
by 2 % (minimum) or the differential gain by 10 % (maximum). The maximum at the slow
corner (0.875 V) is below the 0.90 V target, because the pair loses gain as its
drain-source voltage shrinks well before the strict threshold criterion of the hand
analysis is reached. It still leaves 75 mV above VREF.

The hand gain is high because the pair runs near an inversion coefficient of 1, where
gm / ID is 23 per volt rather than the 37 per volt of deep weak inversion.

The rejection of VDD is low for OUT alone because the mirror makes OUT follow VDD. The
latch reads OUT against OUTREF, which follow VDD together, so the figure that counts is
the difference. It cancels at low frequency in the matched schematic and is given at
the 40 MHz clock frequency.

The comparator offset is the figure of the offset testbench over 30 seeded mismatch
samples, run by ``signoff sim signoff/comparator_core.toml offset --corner typ,slow,fast``
with and without ``--schematic``. The 3-sigma figures above are three standard
deviations about the mean. The bound that the row judges is the mean plus or minus
them: -8.2 to +5.1 mV on the schematic and -10.9 to +6.2 mV extracted at the slow
corner, against 15 mV. The mean is kickback from the latch, which lands on the
high-impedance OUT node harder than on the diode node OUTREF. It grows at the fast
corner, where the extracted core gives a mean of -9.9 mV and a bound of -19.6 to
-0.2 mV (schematic -6.8 mV and -15.5 to +1.8 mV). The offset is specified at the slow
corner only, and doc/crossings.rst gives the hot crossings.
Step (5.6) of the reference (offset with W1 doubled) was not run, because the cell has
no such variant.

Timing and current
==================

The decision time and the delayed clock are measured with the kit's clock gate
sg13g2_lgcp_1 driving GCLK at 40 MHz and 10 mV at FB of either sign, FB fed through
67 kOhm with 1 pF, and DEC and CLKD each loaded by sg13g2_buf_1.

The figures below were printed by ``signoff sim signoff/akane_pump.toml latch_delay
--corner typ,slow,fast``, once on the extracted core and once with ``--schematic``.

==============================  ===========  ===========  ===========  ===========
Figure                          typ          slow         fast         Target
==============================  ===========  ===========  ===========  ===========
GCLK to DEC, schematic (ns)     0.36         1.12         0.26         4 or less
GCLK to DEC, extracted (ns)     1.10         3.44         0.94         4 or less
GCLK to CLKD, schematic (ns)    2.60         3.06         2.70         about 6
GCLK to CLKD, extracted (ns)    5.46         7.12         5.18         about 6
Core current, schematic (uA)    12.5         11.9         13.8         14
Core current, extracted (uA)    15.8         14.8         18.2         14
==============================  ===========  ===========  ===========  ===========

The core current includes the bias branches (about 2.5 uA), the 8 uA tail and the
clocked latch, replica and delay. IREF itself comes from the testbench and is not in
the figure. The extracted wiring adds about 3 uA of switching current and sets both
delays. The margin stage was sized on the extracted core, so CLKD on the schematic
comes early. At the slow corner CLKD comes 1.1 ns after the 6 ns of the plan, and
the regulation rows at the slow corner are what show that the controller still acts in
time.

Bias loop
=========

The reference branch of the bias mirror is a loop: IREF, the gate resistor, NBIAS,
the bottom unit, the cascode and back to IREF. Its dominant pole is at the IREF node,
and it crosses over near 6 MHz. The second pole, of the cascode's gate resistor with
the NBIAS capacitance, lies at 9 to 20 MHz. The bias_step testbench applies a 10 %
step of IREF with the core's loads on NBIAS and NCAS. The return ratio that it
derives from the step gives a phase margin of 67 degrees or more, which is an
estimate and no row.

At start-up xm3 of the cascode branch has no cascode, so it conducts as soon as IREF
lifts NBIAS, pulls pgate down, and xm5 charges NCAS until the diode xm6 holds it. An
NCAS that starts high is discharged by xm6. The bias_startup testbench starts once
with NBIAS and NCAS at 0 V and once with NCAS at VDD.

The figures below come from the schematic and were printed by
``signoff sim signoff/akane_pump.toml bias_step bias_startup --corner typ,slow,fast``.

=================================  ========  ========  ========  ==============
Figure                             typ       slow      fast      Row limit
=================================  ========  ========  ========  ==============
NBIAS overshoot, 10 % step (%)     0.08      3.7       0.0       20 or less
Settling to 1 % (ns)               91        109       127       500 or less
Crossover (MHz)                    6.2       6.5       5.4
Second pole (MHz)                  13.5      9.3       20.4
Phase margin, estimate (deg)       74        67        80
Start-up from 0 V (ns)             75        123       102       1000 or less
Start-up, NCAS at VDD (ns)         75        117       100       1000 or less
=================================  ========  ========  ========  ==============

The preamplifier has no feedback and needs no stability row. The regulation loop is
a bang-bang loop around the comparator and the stage, and its stability is shown by the
regulation and load-step rows of the whole macro.
