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
 G1..G4 <-- gate_driver <-- PHASE, RUN            |          ^        +-- CLKD (decision + margin)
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
| CLK | input | VDD | 40 MHz, high for at least 7 ns |
| EN | input | VDD | enable, asynchronous; low until VDD and VDDIO are valid |
| READY | output | VDD | VOUT has reached regulation after wake-up |

EN must be held low while VDD ramps up and until VDD is within its range.
The controller's flip-flops are cleared only by a low EN, so an EN that is
already high when VDD arrives can leave READY high or skip the soft-start.

A first enable after power-up finds CF discharged. If VOUT is then still
held near 1.2 V at light load, by another supply or by charge left on the
output capacitor, the first closure lifts VOUT above 1.30 V and READY rises
with VOUT above the window, so this case fails.

EN must also stay low until VDDIO is within its range. With EN high during
a slow pad-supply ramp, the stage starts once its drivers work, and READY
rises as soon as a 2:1 stage can lift VOUT past the check point, with VDDIO
near 2.4 V. In the model's record of a 100 us ramp to 3.3 V at typ and
300 uA, READY rises at 73.6 us with VDDIO at 2.43 V and VOUT at 1.129 V, and a
500 uA step 1 us later takes VOUT down to 1.115 V (`make records`, section
5.5 of the datasheet).

IREF may stay on in shutdown: a switch at the pin opens its path while EN is
low, and the shutdown current with IREF on is a row of its own.

CLK must stay high for at least 7 ns, measured at half VDD. CLKD, the
controller's clock, rises only while GCLK is high. It follows the latch's
own decision by a margin delay, and a timeout gives it when the latch stays
undecided near its trip point, at most 6.38 ns after the edge at the slow
corner over 30 mismatch samples of the extracted core.
`make clock-high` runs the slow corner's full-load regulation at 2.7 V with
that high time and holds VOUT between 1.1824 and 1.2030 V.

## 2. Results

The figures below come from two runs. The extracted column is the
`signoff run` of `make test` on a clean clone of commit 2434287, which
simulates the hand-drawn comparator core as extracted from its layout
(capacitance only) inside the macro, whose other blocks are schematics with
junction areas and estimated wire loads. The schematic column is
`signoff sim signoff/akane_pump.toml regulation load_step wakeup restart late_supply efficiency quiescent shutdown --schematic`
on the sources of commit 815286c, with the core as a schematic without wire
loads, and its offset is
`signoff sim signoff/comparator_core.toml offset --corner typ,slow,fast --schematic`.
That schematic still had the margin delay of the first layout and the
replica's CLKD, its decks ran at ngspice's tightened trtol of 1 and with the
averages and windows of their time, and it was not run again after the
decision clock was redesigned, so the column only shows where the schematic
stood. Block rows have no core and give one figure. The model's rows and
the controller's rows
follow the table.

The run ended in SIGNOFF OPEN, so nothing here is signed off. The typical
corner is tt, VDD 1.2 V, VDDIO 3.3 V, 27 C; slow is ss, 1.08 V, 2.7 V,
-40 C; fast is ff, 1.32 V, 3.6 V, 85 C. Each figure is the worst over the
row's corners, and the last column but one says where the extracted figure
lies.

| Row | Limit | Schematic | Extracted | Where | Bench |
|---|---|---|---|---|---|
| Regulation, lowest VOUT (0 and 500 uA) | 1.10 V min | 1.1744 V | 1.1805 V | fast, 500 uA | regulation |
| Regulation, highest VOUT (0 and 500 uA) | 1.30 V max | 1.2561 V | 1.2633 V | fast, 0 uA | regulation |
| Whole circuit at 300 uA, lowest VOUT | 1.10 V min | 1.1837 V | 1.1873 V | typical | regulation |
| Whole circuit at 300 uA, highest VOUT | 1.30 V max | 1.2319 V | 1.2351 V | typical | regulation |
| Load step 0 to 500 uA and back, lowest VOUT | 1.10 V min | 1.1740 V | 1.1802 V | fast | load_step |
| Load step 0 to 500 uA and back, highest VOUT | 1.30 V max | 1.2509 V | 1.2499 V | fast | load_step |
| Comparator offset, 3 sigma of 30 samples | 15 mV max | -8.20 / +5.06 mV | -9.51 / +7.47 mV | slow | offset |
| Efficiency at 500 uA, 3.0 V, both rails | 45 % min | 63.32 % | 63.51 % | fast (64.50 % typical) | efficiency |
| Quiescent current, no load, 3.3 V | 40 uA max | 21.01 uA | 27.50 uA | typical | quiescent |
| Shutdown current, 3.6 V, 1.32 V, 85 C | 2 uA max | 1.463 uA | 1.445 uA | fast | shutdown |
| Shutdown current with IREF left on | 2 uA max | 1.463 uA | 1.445 uA | fast | shutdown |
| Wake-up, EN to READY at 300 uA | 4 us max | 1.684 us | 1.661 us | slow | wakeup |
| Wake-up, lowest VOUT after READY | 1.10 V min | 1.1805 V | 1.1869 V | fast | wakeup |
| Wake-up, highest VOUT after READY | 1.30 V max | 1.2494 V | 1.2555 V | fast | wakeup |
| Regulation at VDDIO 3.6 V, 500 uA, slow, lowest | 1.10 V min | 1.1824 V | 1.1817 V | slow | regulation |
| Regulation at VDDIO 3.6 V, 500 uA, slow, highest | 1.30 V max | 1.2430 V | 1.2422 V | slow | regulation |
| Wake-up at 500 uA, slow, EN to READY | 4 us max | 2.034 us | 2.036 us | slow | wakeup |
| Wake-up at 500 uA, slow, window after READY | 1.10 to 1.30 V | 1.1812 to 1.2011 V | 1.1825 to 1.2029 V | slow | wakeup |
| Restart 1 us after a phase A transition, no load, highest | 1.30 V max | 1.2650 V | 1.2650 V | fast | restart |
| Restart with CF charged to VDDIO, no load, lowest / highest | 1.10 to 1.30 V | 1.1214 / 1.2562 V | 1.1214 / 1.2615 V | fast | restart |
| Restart with CF charged to VDDIO, no load, S3's gate-drain voltage | 3.6 V max | | **4.225 V, missed** | fast | restart |
| Late pad supply, READY after the supply arrives | 0 us min | 0.608 us | 0.608 us | fast | late_supply |
| Late pad supply, VOUT when READY rises | 1.10 V min | 1.1577 V | 1.1420 V | slow | late_supply |
| Late pad supply, window after READY | 1.10 to 1.30 V | 1.1576 to 1.2478 V | 1.1418 to 1.2462 V | slow, fast | late_supply |
| Divider trip point at VOUT, 3 sigma of 30 samples | 15 mV max | -4.07 / +4.38 mV (block) | | slow | divider_trip |
| Level shifter and driver delay, VDDIO 3.6 V, slow | 6 ns max | 4.349 ns (block) | | slow | shifter_delay |
| The same at sf, VDDIO 3.6 V, -40 C | 6 ns max | 3.676 ns (block) | | sf_cold_3v6 | shifter_delay |
| Bias start-up from EN to within 1 %, NBIAS and NCAS at 0 V / NCAS at VDD | 1000 ns max | 132 / 126 ns (block) | | slow | bias_startup |
| Bias overshoot and settling after a 10 % IREF step | 20 %, 500 ns max | 3.50 %, 136 ns (block) | | slow, fast | bias_step |
| GCLK to CLKD at slow, 10 mV | 4.5 ns max | | 3.48 ns | slow | latch_delay |
| CLKD after DEC, 10 mV | 1 ns min | | 1.52 ns | fast | latch_delay |
| CLKD after DEC, 0.1 mV either side of the trip point | 1 ns min | | 2.08 ns | slow | latch_delay |
| GCLK to CLKD on the trip point (timeout) | 7 ns max | | 5.50 ns | slow | latch_delay |
| Bottom plate through transitions from 0 V | -0.3 V min | **-1.047 V, missed** (block) | | fast | bot_undershoot |

The model's rows come from the real-number model (model/), whose parameters
the same bench takes from block benches at the row's corner through the
sign-off netlist (extracted core, schematic blocks). The controller's rows
come from Icarus and from the stock OpenROAD flow. All are rows of the same
clean-clone sign-off, and the last column gives the command that runs each
alone.

| Row | Limit | Figure | Source | Command |
|---|---|---|---|---|
| Model against transistors, mean VOUT at 300 uA, typical | 10 mV max | 2.59 mV (1.2149 against 1.2123 V) | model and extracted | `signoff sim signoff/akane_pump.toml agreement --corner typ --at iload=300e-6` |
| Offset tolerance, measured mean plus and minus 3 sigma at FB (+7.47 and -9.51 mV), slow, 300 uA | 1.10 to 1.30 V | 1.1763 to 1.2168 V | model, offset of the extracted core | `signoff sim signoff/akane_pump.toml offset_tolerance --corner slow --at iload=300e-6` |
| Logic bench failures | 0 | 0 of 29173 checks | RTL in the model | `signoff sim signoff/akane_pump.toml logic` |
| Outputs unknown after reset | 0 | 0 | mapped netlist | the same |
| Setup slack, slow and fast Liberty, 5 % derate | 0 ns min | 0.348 ns (slow) | routed | `signoff sim signoff/akane_pump.toml flow` |
| Hold slack, slow and fast Liberty, 5 % derate | 0 ns min | 0.119 ns (fast) | routed | the same |
| Route and antenna violations | 0 | 0 | routed | the same |

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure by
corner with its source, the model's equations and parameters, its records of
efficiency, load steps and a pad-supply ramp, the controller, the HV stress
of every whole-circuit bench and the macro's area.

The comparator core is drawn by hand (layout/comparator_core.py): explicit
device groups at written coordinates, the input pair and the mirror load as
two-row common centroids (ABBA over BAAB) with dummies, the tail units
around the reference unit, and the latch and its replica mirrored about one
axis. Its own configuration (signoff/comparator_core.toml) passed DRC, LVS
and extraction and ended in SIGNOFF PASS, with row core_offset at the same
-9.51 / +7.47 mV. Its outline is 47.54 by 45.11 um (2144.5 um2) with
154.6 fF of extracted wiring. The completion gate, the timeout and the
wider latch added about 27 fF and 345 um2 to the layout of 127.8 fF, and
the budget of 120 fF is missed and on signoff/pending (doc/failures.rst 5.3
and 5.5).
The shifter row at sf is the row of signoff/shifter_crossing.toml, which also
passed.

The quiescent figure splits into 23.68 uA of analog supply and 3.82 uA of
controller current. It is averaged over one whole switching cycle, from one
PHASE edge to the next of the same direction (22.5 us), because only an
entry into phase A draws from VDDIO. The comparator core's completion gate
and timeout raised the analog share by 1.9 uA. The efficiency figure at the
typical corner splits into 64.98 % for the analog blocks alone and 5.68 uA
of controller current, and the shutdown figure into 0.956 uA and 0.489 uA. The
controller current comes from its mapped netlist as transistors (bench
controller_supply) at the activity of each run.

Every whole-circuit bench prints the largest voltages across the four
switches and the driver devices on their gates, the time each spends above
3.6 V and 3.9 V, the lowest bottom-plate voltage and S2's reverse gate
drive, for the stress section of the datasheet. The gate-drain voltage of S4
reaches 4.65 V in the wake-up from VOUT = 0 at fast, with BOT at -1.06 V,
and 4.24 V in regulation at fast and 500 uA. Both belong to the bottom-plate
row above, which is open. The restart with CF charged to VDDIO puts 4.22 V
across S3's gate and drain on its first closure (row
restart_cf_charged_vgd_max, open). The driver's output devices see up to
3.71 V, and one PMOS of its dead-time logic up to 3.99 V drain-source from a
floating stack node, which is also open.

## 3. Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level akane_pump.spice |
| layout/ | the KLayout script that draws the comparator core, and its PNG renderer |
| rtl/, tb/, synth/ | the controller in SystemVerilog, its Icarus testbenches (with the logic bench around the model and the reset test) and its Yosys script |
| model/ | the real-number model of the macro, its record bench and the committed records (model/records/, written by tools/plot_records.py) |
| flow/ | the controller's settings, constraints and run script for the stock OpenROAD flow |
| benches/ | ngspice decks of the whole macro; benches/blocks/ holds the block benches and benches/model/ the model's own block benches |
| tools/ | the measurements used by the benches, the netlist typing script, the rule scripts and the plot script |
| tests/ | tests of the measurements and scripts; their inputs are in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet sections, the crossings, the design review table and the failure notes |

The cells are SPICE written and edited by hand, with one exception in their
history: the first cut of gate_driver.spice and level_shifter.spice was
typed out by a sizing script that was not kept, and both files have been
maintained by hand since.

## 4. Tools and test command

The project needs the machine's ngspice 45 (with d_cosim and its vlnggen
script), Verilator 5 with Perl and g++, Icarus Verilog, Yosys, KLayout with
its Python module, Magic and Netgen, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with its venv module, pytest (and matplotlib for the
plots), and the sign-off command `signoff`. `signoff` is the project's
sign-off: it runs the benches at the corners of the specification and holds
every figure to its limit, and it checks, extracts and simulates the drawn
comparator core. Only a last line of SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failures that are all on the list of open items,
signoff/pending, which is printed with every test run.

The test command is

    make test

which builds the controller's co-simulation library for d_cosim
(build/rtl/controller_cosim.so, made by Verilator through ngspice's vlnggen)
and the real-number model (Icarus), synthesises the controller and
types its mapped netlist as SPICE, draws the comparator core with KLayout, runs
the unit tests, the project's rule scripts on the drawn core (LU.b and the
wide-metal spacing rules) and the controller testbench, prints
signoff/pending and runs three sign-off configurations whole, side by side:
signoff/comparator_core.toml (the drawn core alone), signoff/shifter_crossing.toml
(the gate driver at the sf crossing) and signoff/akane_pump.toml (the macro).
`make` builds the same and runs the whole circuit at the typical corner and
300 uA. `make test` makes a virtual environment under build/venv with
pytest, because a distribution's own python3 refuses pip installs, and
`make plots` installs matplotlib there. `make blocks`
and `make preamp` run the block benches at the typical and slow corners, and
`make plots` draws the datasheet curves in doc/img from named runs.
`make records` runs the model's efficiency over pad supply and load at the
three corners, its 240 us load-step record and its 100 us pad-supply ramp
with EN high, checks the efficiency against the transistors at 3.0 V and
500 uA, and writes model/records and the model's plots. `make logic` runs
the logic bench and the reset test alone, and `make clock-high` runs the
slow corner's full-load regulation with the shortest CLK high time of the
pin table.

On a clean clone of commit 87aac93 with an empty HOME and the
distribution's python3 first on PATH, `.ci/run` (which calls `make test`)
took 155.2 CPU-minutes of user time and 26.4 minutes on an 8-core machine
with nothing else running, with the figures of the tables above. The run of
2434287 that gave those figures took 138.3 CPU-minutes and 24.0 minutes, so
the CPU time of the same runs varies by about a tenth with the machine's
state. Every deck prints its own CPU time, and the macro's benches took the
CPU-minutes below in the run of 87aac93. The whole-circuit decks run with
breakpoints inside the clock edges and over the comparator's decision and
take steps of up to 1 ns between them (0.5 ns in the efficiency deck). They
pause only 2 ns before a rising CLK edge, because a run resumed inside a
transition stopped on its time step (doc/failures.rst 4.13).

The table below gives each bench's runs, its CPU time and its longest run.

| Bench | Runs | CPU-minutes | Longest run (s) |
|---|---|---|---|
| wakeup | 4 | 28.0 | 642 |
| regulation | 8 | 26.8 | 361 |
| load_step | 3 | 16.7 | 393 |
| quiescent, with its controller run | 1 | 16.2 | 953 |
| efficiency, with its controller runs | 3 | 13.9 | 257 |
| late_supply | 3 | 10.4 | 212 |
| offset_tolerance (30 offset samples and the model) | 1 | 7.1 | 34 a sample |
| restart | 2 | 7.0 | 332 |
| offset | 30 | 5.2 | 12 |
| agreement | 1 | 3.3 | 127 |
| divider_trip | 30 | 2.2 | 7 |
| shutdown, with its controller runs | 2 | 1.4 | 33 |
| block benches of the bias, latch, shifter and bottom plate | 12 | 1.9 | 35 |
| planted faults | 3 | 7.2 | |
| comparator_core.toml, offset | 30 | 5.4 | 12 |

The whole-circuit runs at three corners keep CI above its aim of 120
CPU-minutes. Each bench's time-out in the sign-off configurations is about
three times its longest run, so that a run which hangs costs minutes.
