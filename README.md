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
| IREF | input | 1 uA | bias current into the macro while EN is high |
| CLK | input | VDD | 40 MHz |
| EN | input | VDD | enable, asynchronous |
| READY | output | VDD | VOUT has reached regulation after wake-up |

## 2. Results

RESULTS_TABLE

## 3. Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level akane_pump.spice |
| rtl/, tb/, synth/ | the controller in SystemVerilog, its Icarus testbench and its Yosys script |
| benches/ | ngspice decks of the whole macro; benches/blocks/ holds the block benches |
| tools/ | the measurements used by the benches, and the netlist typing script |
| tests/ | tests of the measurements and scripts; their inputs are in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet sections, the design review table and the failure notes |

The cells are SPICE written and edited by hand, with one exception in their
history: the first cut of gate_driver.spice and level_shifter.spice was
typed out by a sizing script that was not kept, and both files have been
maintained by hand since.

## 4. Tools and test command

The project needs the machine's ngspice 45 (with d_cosim and Icarus support),
Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
pytest, and the sign-off command `signoff`. `signoff` is the project's
sign-off: it runs the benches at the corners of the specification and holds
every figure to its limit. Only a last line of SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has failures that are all on the list of open
items, signoff/pending, which is printed with every test run.

The test command is

    make test

which builds the controller model for d_cosim, synthesises the controller and
types its mapped netlist as SPICE, runs the unit tests and the controller
testbench, prints signoff/pending and runs `signoff run signoff/akane_pump.toml`
whole. `make` runs the whole circuit at the typical corner and 300 uA and
prints its figures. `make blocks` and `make preamp` run the block benches at
the typical and slow corners.
