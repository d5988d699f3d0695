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

Figures from the CI run of 2026-12-26 on a clean clone (`make check`, which runs `signoff run` on signoff/core.toml and signoff/olocomparator.toml), at the corners each row names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The core is revision 3 (a preamplifier with fast summing nodes, a latch whose foot opens on a common-mode trigger of its own nodes), built and simulated on the schematic: the transistor rows run the whole circuit on the six leaves' xschem netlists with the estimated wire loads of doc/floorplan.md, and signoff labels them "on the schematic". Revision 3 is not drawn yet (below). The device models are the kit's libs.tech/combined, which signoff loads; every device size also lies inside the model bins of libs.tech/ngspice (tests/test_model_bins.py runs each block's devices on both). The model rows run the model in Icarus with figures from block runs of the same circuit, and the logic rows run rtl/tally.sv and its routed netlist. The last column gives revision 2's drawn core as extracted, from the CI run before this one. The verdict for the whole circuit is SIGNOFF OPEN: every unmet row stands in signoff/pending with its figure, its reason and three recorded attempts.

| row | limit | worst | where | from | status | drawn core of revision 2 |
|---|---|---|---|---|---|---|
| Average power, 10 MHz, full-scale ramp, bias included | 12 uW | 7.62 uW | tt | schematic | met | 18.5 uW |
| Clock-to-output delay at 1 mV from the trip point, cm 0 to 1 | 15 ns | 9.28 ns | ss_cold, cm = 0.1 | schematic | met | 13.97 ns |
| Preamplifier current 5 ns after the split, share of evaluation, at the VDDA and VSSA pins | 1 % | 6.84 % | ss_hot | schematic | missed | 32.7 % |
| Supply current with the clock low, bias excluded | 200 nA | 30.4 nA | ff_hot | schematic | met | 20.2 nA |
| Offset sigma from mismatch, 30 samples | 5 mV | 5.19 mV (3.33 at cm = 0.5) | tt, cm = 0 | schematic | missed | 37.8 mV |
| Kickback at either input, 20 kOhm and 1 pF | 5 mV | 4.06 mV | ff_hot, 0.2 V | schematic | met | 2.96 mV |
| Whole circuit, wrong decisions at typical | 0 | 0 | tt | schematic | met | 1 |
| Whole circuit, wrong decisions at every corner | 0 | 0 | | schematic | met | 2 |
| Model against the transistors, delay at 5 mV | 20 % | 3.17 % (ss_cold, cm = 0.5) | | model and schematic | met | 1.23 % |
| Offset fitted from test-mode tallies on the model, -10 to 10 mV | 1 mV | 0.025 mV (ss_hot) | | model, tally RTL | met | 0.050 mV |
| Tally's self-checking bench around the model, failed checks | 0 | 0 of 114 | | tally RTL | met | |
| Tally's reset test, unknown outputs | 0 | 0 | | tally RTL | met | |
| Tally through the stock flow, routing and antenna violations | 0 | 0 and 0 | | routed tally | met | |
| Tally setup slack, slow and fast Liberty, 5 % derate | 0 ns | 27.84 and 29.09 ns | | routed tally | met | |
| Tally hold slack, slow and fast Liberty, 5 % derate | 0 ns | 0.79 and 0.17 ns | | routed tally | met | |
| Routed tally at gate level under its bench (project row) | 0 | 0 of 114 | | routed tally | met | |
| Trip points after a high and a low history (project row) | 0.1 mV | -0.015 mV | tt, cm = 0 | schematic | met | -1.16 mV |
| Nominal trip point at 11 cm (project row) | 2 mV | 0.0024 mV | tt, cm = 0 | schematic | met | |
| Test-pin leakage, either TEST state (project row) | 0.5 nA | 0.30 nA | ff_hot | schematic | met | 0.30 nA |
| Power (stretch) | 6 uW | 7.62 uW | tt | schematic | missed | 18.5 uW |
| Input-referred noise, .noise estimate (stretch) | 300 uV | 1116 uV (479 at ss_hot, cm = 0.5) | ff_hot, cm = 0 | preamplifier schematic | missed | 946 uV (cm = 0.5) |

The power bench splits the 7.62 uW at tt into VDDA 2.42 uW (32 %), VDDD 4.30 uW (56 %) and IBIAS 0.90 uW (12 %); VDDD's share is 430 fJ a cycle, the energy of 133 fF swung over the supply each cycle (P5 of the architecture aims at 110 fF for the core; this figure holds the SR latch and the output loads as well).

The offset is the trip point of the second of two decisions at 10 MHz with the input held, 30 mismatch samples at each of five common modes: it is met in the middle of the range and missed by 0.08 to 0.19 mV at the single-pair ends. The preamplifier's off-current 5 ns after the split is 4.5 to 6.8 % of its evaluation current against 1 %, both taken at the macro's VDDA and VSSA pins with the bias cell included and IBIAS's return excluded, the evaluation current as the mean from the rising edge to the split (switch-on inrush included); the fold nodes are pulled into VDDA by the current sources' own channel charge. The noise estimate runs on the preamplifier's schematic alone (its bench holds the latch nodes); the noise row takes it at cm = 0.5, and the model bench's block runs of the same estimate give the worst, 1116 uV at ff_hot and cm = 0, where one pair's gm carries the signal. The stretch rows gate nothing. The planted circuit faults are caught: the crosswise test pins by function_tt, the SR latch's PMOS gate on its drain by the idle row; the planted logic fault in the tally by its self-checking bench. The flow's LVS, which the stock flow cannot run as installed, stands in signoff/pending.

The core drawn by layout/core.tcl is still revision 2's (5,465 um2), so `signoff run signoff/core.toml` is SIGNOFF OPEN: DRC is clean and the core's own row (six decisions at +-5 mV about mid-rail on its extraction, with the present bias cell and SR latch) holds at the four corners, but LVS against revision 3's schematic fails for the preamplifier, latch, power control and core, and the planted layout fault (a sink's drain on the other summing node), which LVS catches, cannot show while LVS already fails. Both stand in signoff/pending as items of the redraw. The picture below is revision 2's drawing.

![The core as drawn for revision 2](doc/core_layout.png)

![Clock-to-output delay](doc/delay.png)

## Use

Two commands set up a fresh machine and run the project. The first runs the main job, the whole circuit's function bench at the typical corner (single-slope conversions, a 50 us clock-low hold, test-mode decisions and a common-mode jump from 0.2 V to 1.6 V and back), and prints its count of judged decisions and errors. The second runs the tests: the measurement, fit, flow, type-out and model-bin tests, then `signoff run` on each configuration in signoff/.

```
make main
make check
```

Both need the kit under PDK_ROOT (sky130A), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and `signoff` on the PATH, and install numpy and pytest with pip. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make plots` redraws the datasheet's curves from the run folders of the last `make check` (it needs matplotlib). `.ci/run` took 37.1 minutes on 8 cores in the CI run of 2026-12-26 on a clean clone with an empty HOME (the spec checks of signoff/olocomparator.toml 29.1 minutes of it, the faults 5.2), so CI is over its 30-minute aim; most of it is the 150 offset samples, the 44 delay points, the four function runs, the 32 kickback points and the model's twelve block runs.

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
| scripts/ | the schematic type-out (MOSFETs and estimated wire loads), the lumped netlist of a drawn core from Magic's extraction (lumped_core.py, generated into build/extracted/; not used while revision 3 is not drawn), the layout picture and the datasheet plots |
| signoff/ | the configurations (olocomparator.toml: the whole circuit on the schematic's leaves with estimated wire loads, the model, the tally and its flow; core.toml: the drawn core's DRC, LVS and its own decisions on the extracted netlist), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run once by `make crossings` |
| layout/ | the core drawn by one Magic Tcl script |
| doc/ | datasheet, design review table, design failures, the floorplan of the wire-load estimates, crossings, plots |
| tests/ | tests of the measurements, the fit, the runners and the type-out, their cases, and the planted faults |

The reference for the power-control technique is "Implementation of Low Power Rail-To-Rail Dynamic Latch Comparator With Modified Adaptive Power Control Technique" by V. Savani and N. M. Devashrayee, section III (the NAND-and-inverter APC block).
