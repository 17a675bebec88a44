# akane-pump

akane-pump is a 2:1 switched-capacitor step-down hard macro in IHP SG13G2.
It turns the 2.7 to 3.6 V pad supply (VDDIO) into a regulated 1.2 V rail
(VOUT) of up to 500 uA for a microcontroller's switchable core domain. It
sleeps below 2 uA, wakes in 4 us and runs its control from the always-on rail
(VDD, 1.08 to 1.32 V) over -40 to 85 C.

One flying capacitor (CF, 52 pF of MIM) is switched between a series phase A
(VDDIO, CF, VOUT) and a parallel phase B (CF across VOUT). A clocked
comparator compares the divided output with the 0.8 V reference on every
40 MHz clock, and each trip advances the stage by exactly one phase. One
transition moves half the charge of a full cycle, and the controller acts on
a decision a few nanoseconds after it is made, so the next decision sees the
transition complete.

After EN rises, the controller waits 24 clocks for the bias, then allows at
most one transition in two clocks for 20 clocks, and then runs free. READY
rises at the first decision after soft-start that finds VOUT above target.
At 2.7 V and full load the output can settle inside the window but below
target, so from 120 clocks after EN the divider puts a lower trip point of
about 1.13 V on the comparator for one clock in eight (CHECK), and READY
also rises when VOUT is above it. READY stays high until EN falls.

```
 VDDIO --S1--+--TOP           BOT--+--S2-- VOUT --+-- divider -- FB --+
             |     CF (MIM)        |              |                   |
 VOUT --S3---+                     +--S4-- VSS    |   VREF --+        |
                                                  |       preamp -- StrongARM -- DEC
 G1..G4 <-- gate_driver <-- PHASE, RUN            |          ^        +-- CLKD (replica delay)
              (VDDIO)         ^                   |    bias_mirror <-- IREF
                              +-- controller <----+-- DEC, CLKD, EN --> READY, CHECK
 CLK -- clock gate (EN) -- GCLK --> StrongARM
```

## 1. Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| VDDIO | supply | 2.7 to 3.6 V | power stage and gate drivers |
| VDD | supply | 1.08 to 1.32 V | comparator, bias, controller, interface cells |
| VSS | ground | | |
| VOUT | output | 1.10 to 1.30 V | regulated rail, 0 to 500 uA, 1 nF outside the macro |
| VREF | input | 0.8 V | reference |
| IREF | input | 1 uA | bias current; the pin is opened while EN is low |
| CLK | input | VDD | 40 MHz |
| EN | input | VDD | enable, asynchronous; low until VDD is valid |
| READY | output | VDD | VOUT has reached regulation after wake-up |

EN must be held low while VDD ramps up and until VDD is within its range.
The controller's flip-flops are cleared only by a low EN, so an EN that is
already high when VDD arrives can leave READY high or skip the soft-start.
IREF may stay on in shutdown: a switch at the pin opens its path while EN is
low, and the shutdown current with IREF on is a row of its own.

## 2. Results

The figures below come from the `signoff run` of `make test` on a clean clone
of commit 7f97988 (2026-12-25), on the schematic with junction areas and
estimated wire loads. No figure here comes from the model or from an extracted
layout, because neither exists yet, and the run ended in SIGNOFF OPEN, so
nothing here is signed off. The typical corner is tt, VDD 1.2 V, VDDIO 3.3 V,
27 C; slow is ss, 1.08 V, 2.7 V, -40 C; fast is ff, 1.32 V, 3.6 V, 85 C.

| Row | Limit | Typical | Worst, where | Bench |
|---|---|---|---|---|
| Regulation, lowest VOUT (0 and 500 uA) | 1.10 V min | 1.1762 V at 500 uA | 1.1715 V, fast, 500 uA | regulation |
| Regulation, highest VOUT (0 and 500 uA) | 1.30 V max | 1.2391 V at 0 uA | 1.2561 V, fast, 0 uA | regulation |
| Whole circuit at 300 uA, lowest VOUT | 1.10 V min | 1.1829 V | typical only | regulation |
| Whole circuit at 300 uA, highest VOUT | 1.30 V max | 1.2307 V | typical only | regulation |
| Load step 0 to 500 uA and back, lowest VOUT | 1.10 V min | 1.1762 V | 1.1721 V, fast | load_step |
| Load step 0 to 500 uA and back, highest VOUT | 1.30 V max | 1.2370 V | 1.2530 V, fast | load_step |
| Comparator offset, 3 sigma of 30 samples | 15 mV max | slow only | -8.89 / +6.12 mV, slow | offset |
| Efficiency at 500 uA, 3.0 V, both rails | 45 % min | 64.31 % | 64.31 %, typical | efficiency |
| Quiescent current, no load, 3.3 V | 40 uA max | 21.21 uA | typical only | quiescent |
| Shutdown current, 3.6 V, 1.32 V, 85 C | 2 uA max | fast only | 1.588 uA, fast | shutdown |
| Wake-up, EN to READY at 300 uA | 4 us max | 1.336 us | 1.786 us, slow | wakeup |
| Wake-up, lowest VOUT after READY | 1.10 V min | 1.1829 V | 1.1791 V, fast | wakeup |
| Wake-up, highest VOUT after READY | 1.30 V max | 1.2315 V | 1.2482 V, fast | wakeup |
| Regulation at VDDIO 3.6 V, 500 uA, slow, lowest | 1.10 V min | slow only | 1.1795 V | regulation |
| Regulation at VDDIO 3.6 V, 500 uA, slow, highest | 1.30 V max | slow only | 1.2408 V | regulation |
| Wake-up at 500 uA, slow, EN to READY | 4 us max | slow only | 2.136 us | wakeup |
| Wake-up at 500 uA, slow, window after READY | 1.10 to 1.30 V | slow only | 1.1816 to 1.2022 V | wakeup |
| Restart 1 us after a phase A transition, highest | 1.30 V max | fast only | 1.2650 V | restart |
| Restart with CF charged to VDDIO, lowest / highest | 1.10 to 1.30 V | fast only | 1.1215 / 1.2616 V | restart |
| Late pad supply, READY after the supply arrives | 0 us min | 0.686 us | 0.561 us, fast | late_supply |
| Late pad supply, VOUT when READY rises | 1.10 V min | 1.2252 V | 1.1671 V, fast | late_supply |
| Late pad supply, window after READY | 1.10 to 1.30 V | 1.2157 to 1.2253 V | 1.1667 to 1.2358 V, fast | late_supply |
| Level shifter and driver delay, VDDIO 3.6 V, slow | 6 ns max | slow only | 4.349 ns | shifter_delay |
| Bottom plate through transitions from 0 V | -0.3 V min | fast only | **-1.047 V, missed** | bot_undershoot |

The quiescent figure splits into 17.39 uA of analog supply and 3.82 uA of
controller current, the efficiency figure into 64.79 % for the analog blocks
alone and 5.68 uA of controller current, and the shutdown figure into
1.099 uA and 0.489 uA. The controller current comes from its mapped netlist
as transistors (bench controller_supply) at the activity of each run.

The regulation bench also prints the largest voltages across any HV device of
the power stage, for the stress section of the datasheet. They are largest at
VDDIO 3.6 V and 500 uA, where the slow corner gives 3.67 V gate-source,
4.23 V gate-drain and 2.93 V drain-source. The gate-drain figure includes the
bottom-plate undershoot of the row above.

## 3. Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level akane_pump.spice |
| layout/ | the KLayout script that draws the comparator core, and its PNG renderer |
| rtl/, tb/, synth/ | the controller in SystemVerilog, its Icarus testbench and its Yosys script |
| benches/ | ngspice decks of the whole macro; benches/blocks/ holds the block benches |
| tools/ | the measurements used by the benches, the netlist typing script, the rule scripts and the plot script |
| tests/ | tests of the measurements and scripts; their inputs are in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet sections, the crossings, the design review table and the failure notes |

The cells are SPICE written and edited by hand, with one exception in their
history: the first cut of gate_driver.spice and level_shifter.spice was
typed out by a sizing script that was not kept, and both files have been
maintained by hand since.

## 4. Tools and test command

The project needs the machine's ngspice 45 (with d_cosim and Icarus support),
Icarus Verilog, Yosys, KLayout with its Python module, Magic and Netgen, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest (and matplotlib for the
plots), and the sign-off command `signoff`. `signoff` is the project's
sign-off: it runs the benches at the corners of the specification and holds
every figure to its limit, and it checks, extracts and simulates the drawn
comparator core. Only a last line of SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failures that are all on the list of open items,
signoff/pending, which is printed with every test run.

The test command is

    make test

which builds the controller model for d_cosim, synthesises the controller and
types its mapped netlist as SPICE, draws the comparator core with KLayout, runs
the unit tests, the project's rule scripts on the drawn core (LU.b and the
wide-metal spacing rules) and the controller testbench, prints
signoff/pending and runs three sign-off configurations whole:
signoff/comparator_core.toml (the drawn core alone), signoff/shifter_crossing.toml
(the gate driver at the sf crossing) and signoff/akane_pump.toml (the macro).
`make` builds the same and runs the whole circuit at the typical corner and
300 uA. `make test` installs pytest when it is missing, and `make plots`
installs matplotlib. `make blocks`
and `make preamp` run the block benches at the typical and slow corners, and
`make plots` draws the datasheet curves in doc/img from named runs.
