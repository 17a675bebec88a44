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
node OUTREF. A NAND set-reset latch holds DEC through the reset phase. DEC is high when
FB is below VREF. CLKD is GCLK delayed by a replica of the latch followed by a margin
stage starved to one bias unit, so the controller registers DEC after the decision has
settled.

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
-40 C. Thresholds, gate-source voltages and output conductances were read from
single-transistor DC sweeps of the PDK models at the slow corner. Those sweeps are not
kept as testbenches.

The input range at the slow corner is found as follows.

* Minimum: the tail needs its bottom device at 0.12 V plus 0.08 V across the cascode
  (0.20 V), and the pair's gate-source voltage at 4 uA is 0.43 V with body effect, so
  the minimum is 0.63 V against the limit of 0.70 V.
* Maximum: the mirror's source-gate voltage at 4 uA is 0.545 V, so its gate sits at
  0.535 V. One NMOS threshold (0.38 V) above it gives 0.915 V against the limit of
  0.90 V.

The gain is gm / (gds,n + gds,p) with gm = I / (n UT) = 147 uS, gds,n = 4 uS at
0.2 V drain-source voltage and gds,p = 0.6 uS, which gives 32. The output node carries
about 12 fF, so the output pole is at 61 MHz (2.6 ns). The mirror pole is gm,p over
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

Results
=======

The hand figures are compared with ngspice below. Every simulated figure comes from the
schematic (no layout exists yet) and was printed by
``signoff sim signoff/akane_pump.toml BENCH --corner CORNER`` with the testbench named
in the last column. The typical corner is tt, 1.2 V, 27 C and the slow corner is ss,
1.08 V, -40 C. The method follows steps (5.1) to (5.8) of "HW 1: Differential
amplifier".

=================================  =========  ==========  ==========  ===================
Figure                             Hand slow  ngspice     ngspice     Testbench
                                              typ         slow
=================================  =========  ==========  ==========  ===================
Differential gain (V/V)            32         17.7        18.6        preamp_dc
Common-mode gain (V/V)                        0.0021      0.0025      preamp_dc
CMRR (dB)                                     78.6        77.5        preamp_dc
Input range minimum (V)            0.63       0.505       0.555       preamp_dc
Input range maximum (V)            0.915      0.915       0.875       preamp_dc
Systematic offset (mV)             0          < 0.1       < 0.1       preamp_dc
Output pole (MHz)                  61         67.6        77.6        preamp_ac
Output time constant (ns)          2.6        2.35        2.05        preamp_ac
Mirror pole (MHz)                  390        282         324         preamp_ac
Mirror zero (MHz)                  780        625         702         preamp_ac
OUT / VDD at 10 kHz (V/V)          1          1.000       1.001       preamp_psr
Rejection of VDD, OUT (dB)         30         25.0        25.4        preamp_psr
Rejection of VSS, OUT (dB)                    80.6        80.2        preamp_psr
Rejection of VDD, difference,                 51.2        53.7        preamp_psr
40 MHz (dB)
Rejection of VSS, difference,                 48.5        50.3        preamp_psr
40 MHz (dB)
Comparator offset, 3 sigma (mV)    9.0                    7.5         offset, 30 samples
Comparator offset, mean (mV)                              -1.4        offset, 30 samples
Comparator offset, no mismatch                -3.9        -1.4        offset, no samples
(mV)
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

The comparator offset is the figure of the offset testbench at the slow corner over
30 seeded mismatch samples (``--samples 30``). Its mean of -1.4 mV is kickback from the
latch, which lands on the high-impedance OUT node harder than on the diode node OUTREF.
Step (5.6) of the reference (offset with W1 doubled) was not run, because the cell has
no such variant.

Timing and current
==================

The decision time and the delayed clock are measured with the kit's clock gate
sg13g2_lgcp_1 driving GCLK at 40 MHz and 10 mV at FB of either sign, FB fed through
67 kOhm with 1 pF, and DEC and CLKD each loaded by sg13g2_buf_1.

==============================  ========  ========  ===========  ============
Figure                          typ       slow      Target       Testbench
==============================  ========  ========  ===========  ============
GCLK to DEC, 10 mV (ns)         0.36      1.38      4 or less    latch_delay
GCLK to CLKD (ns)               5.28      5.84      about 6      latch_delay
Core current from VDD (uA)      12.7      11.9      14           latch_delay
==============================  ========  ========  ===========  ============

The core current includes the bias branches (about 2.5 uA), the 8 uA tail and the
clocked latch, replica and delay. IREF itself comes from the testbench and is not in
the figure.
