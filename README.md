# olocomparator

olocomparator is a rail-to-rail clocked comparator macro for the column-parallel single-slope ADCs of a low-power image sensor, on SKY130's 1.8 V devices. It decides at a 10 MHz clock within a 12 uW budget. Adaptive power control lets the preamplifier conduct only from the rising clock edge until the latch outputs split, and a test mode routes two shared analog pins to the comparator so that a tester can measure every column's offset and noise. A real-number SystemVerilog model of the comparator serves sensor-level simulation, and a small synthesised tally counts a column's test-mode decisions.

```
 COL ──┐  ┌─────────┐ INP ┌───────────────────────┐ OP ┌──────────────┐ LP ┌─────────┐
 RAMP ─┼─►│ testmux ├────►│ preamp: NMOS and PMOS ├───►│ latch, PMOS  ├───►│ srlatch ├─► Q, QB
 TPA ──┤  │ (TEST)  ├────►│ pairs, folded-cascode ├───►│ reset, foot  ├───►│ (NAND2) │
 TPB ──┘  └─────────┘ INN │ current sum into OP,ON│ ON │ on a common- │ LN └─────────┘
                          │                       │    │ mode trigger,│
                          │                       │    │ detectors    │
                          └──▲────────────▲───────┘    └──▲───────┬───┘
 IBIAS ─► bias: NB, PB, NC, PC│   EN, ENB  │ APC switches │ CLKI  │ LP, LN
 CLK ───────────────────────────────► apc: ENB = NAND3(CLK, LP, LN), EN = not ENB
 core = testmux + preamp + latch + apc;  olocomparator = core + bias + srlatch

 model/olocomparator.sv: the real-number model, its figures from block runs at each corner
 rtl/tally.sv: Q sampled on 256 falling CLK edges, count[8:0] and done, for the test mode
```

## Results

Figures from the CI run of 2026-12-26 on a clean clone (`make check`, which runs `signoff run` on signoff/core.toml and signoff/olocomparator.toml), at the corners each row names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The transistor rows run the whole circuit with the drawn core as extracted: the project's netlist of the core's schematic devices with the drawn junctions and every wiring capacitor of Magic's extraction (scripts/lumped_core.py). The bias cell and the SR latch are not drawn and run from their schematics, so signoff labels those rows "on the schematic". The model rows run the model in Icarus with figures from block runs of that same circuit, and the logic rows run rtl/tally.sv and its routed netlist. The last column gives the CI run of 2026-12-25 on the schematic netlists with estimated wire loads and the slower reset chain. The verdicts are SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the whole circuit, where every unmet row stands in signoff/pending with its figure and reason.

| row | limit | worst | where | from | status | schematic, 2026-12-25 |
|---|---|---|---|---|---|---|
| Average power, 10 MHz, full-scale ramp, bias included | 12 uW | 18.5 uW | tt | extracted core | missed | 11.02 uW |
| Clock-to-output delay at 1 mV from the trip point, cm 0 to 1 | 15 ns | 13.97 ns | ss_cold, cm = 0.5 | extracted core | met | 8.61 ns |
| Preamplifier current 5 ns after the split, share of evaluation | 1 % | 32.7 % | ss_cold | extracted core | missed | 6.2 % |
| Supply current with the clock low, bias excluded | 200 nA | 20.2 nA | ff_hot | extracted core | met | 18.3 nA |
| Offset sigma from mismatch, 30 samples | 5 mV | 37.8 mV (14.3 at cm = 1) | tt, cm = 0.25 | extracted core | missed | 19.0 mV |
| Kickback at either input, 20 kOhm and 1 pF | 5 mV | 2.96 mV | ff_hot, 1.6 V | extracted core | met | 3.98 mV |
| Whole circuit, wrong decisions at typical | 0 | 1 | tt | extracted core | missed | 0 |
| Whole circuit, wrong decisions at every corner | 0 | 2 | ss_hot, ff_hot | extracted core | missed | 0 |
| Model against the transistors, delay at 5 mV | 20 % | 1.23 % | ss_cold, cm = 1 | model and extracted core | met | |
| Offset fitted from test-mode tallies on the model, -10 to 10 mV | 1 mV | 0.050 mV | ss_hot | model, tally RTL | met | |
| Tally's self-checking bench around the model, failed checks | 0 | 0 of 114 | | tally RTL | met | |
| Tally's reset test, unknown outputs | 0 | 0 | | tally RTL | met | |
| Tally through the stock flow, routing and antenna violations | 0 | 0 and 0 | | routed tally | met | |
| Tally setup slack, slow and fast Liberty, 5 % derate | 0 ns | 27.84 and 29.09 ns | | routed tally | met | |
| Tally hold slack, slow and fast Liberty, 5 % derate | 0 ns | 0.79 and 0.17 ns | | routed tally | met | |
| Routed tally at gate level under its bench (project row) | 0 | 0 of 114 | | routed tally | met | |
| Trip points after a high and a low history (project row) | 0.1 mV | -1.16 mV | ff_hot, cm = 0.5 | extracted core | missed | 0.054 mV |
| Test-pin leakage, either TEST state (project row) | 0.5 nA | 0.30 nA | ff_hot | extracted core | met | 0.30 nA |
| Power (stretch) | 6 uW | 18.5 uW | tt | extracted core | missed | 11.02 uW |
| Input-referred noise, .noise estimate (stretch) | 300 uV | 946 uV | ss_hot | preamplifier schematic | missed | 946 uV |

The offset is the trip point of the second of two decisions at 10 MHz with the input held, 30 mismatch samples at each of five common modes; 4 of the 150 samples lie beyond the bench's +-120 mV, so signoff reports the row as not measured and the sigmas above are of the other 146. The noise estimate runs on the preamplifier's schematic alone (its bench holds the latch nodes). The stretch rows gate nothing. The planted circuit fault in the SR latch is caught by the idle row and the planted logic fault in the tally by its self-checking bench. The planted test-pin fault cannot be judged while the function row fails without it and stands in signoff/pending, as does the flow's LVS, which the stock flow cannot run as installed.

What the drawn core adds, and why the transistor rows above miss: its wiring puts about 185 fF on the nets that switch each cycle, 6 uW at 10 MHz; the wiring of its summing and fold nodes keeps the preamplifier drawing current after the split; its couplings from the pairs' floating common sources to the two sides differ by tenths of a femtofarad, which gives a systematic offset of 1.7 to 11 mV and makes the first decision after a clock stop, or from power-up, go wrong (at 15 mV after a 50 us stop at tt); and the three-stage reset chain that keeps the delay within 15 ns releases the latch before the preamplifier has settled, which raises the offset sigma and the memory. doc/failures.md records each run.

The core (test mux, preamplifier, latch and power control) is drawn by layout/core.tcl and signed off by `signoff run signoff/core.toml` in the same CI run, SIGNOFF PASS: no DRC error and an LVS match for the four leaves and the core, 5465 um2, and its own row, six decisions at +-5 mV about mid-rail on the extracted core, with no error at the four corners. The planted layout fault (a sink's drain left on the other summing node) is caught by LVS.

![The core as drawn](doc/core_layout.png)

![Clock-to-output delay](doc/delay.png)

## Use

Two commands set up a fresh machine and run the project. The first runs the main job, the whole circuit's function bench at the typical corner (single-slope conversions, a 50 us clock-low hold and test-mode decisions), and prints its count of judged decisions and errors; it builds the drawn core's extracted netlist first, and exits non-zero while the function row misses on the drawn core (one wrong decision at tt, the first after the clock-low hold). The second runs the tests: the measurement, fit, flow and type-out tests, then `signoff run` on each configuration in signoff/.

```
make main
make check
```

Both need the kit under PDK_ROOT (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and `signoff` on the PATH, and install numpy and pytest with pip. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make plots` redraws the datasheet's curves from the run folders of the last `make check` (it needs matplotlib). `make check` took 31.3 minutes on 8 cores in the CI run of 2026-12-26 on a clean clone, against 23.4 to 25.4 minutes before the model bench and the tally's flow were added, so CI is over its 30-minute aim; most of it is the 150 offset samples, the 44 delay points, the four function runs and the model's twelve block runs.

A test engineer measures a column's offset and noise through TPA and TPB with the tally and `python3 -m olocomparator.fit TALLIES`, as doc/datasheet.md describes.

`signoff` is the project's sign-off tool and this project needs it. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending, where each unmet row is listed with its figure and reason.

## Files

| path | contents |
|---|---|
| blocks/ | the six leaf blocks, hand-written SPICE with the reason for each size beside its device |
| xschem/ | each leaf as an xschem schematic and symbol, typed out by scripts/typeout_xschem.py from blocks/ (generated, edit the source) |
| spice/ | the levels above the leaves, core and olocomparator, hand-written |
| model/ | the real-number SystemVerilog model of one column |
| rtl/ | the test-mode tally, synthesisable SystemVerilog |
| flow/ | the tally's flow script and constraints for the kit's stock OpenROAD flow |
| benches/ | ngspice decks, one per measurement, and their shared includes; the model's, the tally's and the sweep's SystemVerilog benches |
| olocomparator/ | measurements and command benches: the function judge, the preamplifier's off-current, the model bench, the tally fit and sweep, the flow's figures, the ngspice and Icarus runners |
| scripts/ | the schematic type-out, the lumped netlist of the drawn core from Magic's extraction (lumped_core.py, generated into build/extracted/), the layout picture and the datasheet plots |
| signoff/ | the configurations (olocomparator.toml: the whole circuit with the drawn core as extracted, the model, the tally and its flow; core.toml: the drawn core's DRC, LVS and its own decisions on the extracted netlist), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run once by `make crossings` |
| layout/ | the core drawn by one Magic Tcl script |
| doc/ | datasheet, design review table, design failures, crossings, plots |
| tests/ | tests of the measurements, the fit, the runners and the type-out, their cases, and the planted faults |

The reference for the power-control technique is "Implementation of Low Power Rail-To-Rail Dynamic Latch Comparator With Modified Adaptive Power Control Technique" by V. Savani and N. M. Devashrayee, section III (the NAND-and-inverter APC block).
