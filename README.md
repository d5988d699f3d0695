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

Figures from the CI run of CIDATE on a clean clone (`make check`, which runs `signoff run` on signoff/core.toml and signoff/olocomparator.toml), at the corners each row names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The core is revision 3 (a preamplifier with fast summing nodes, a latch whose foot opens on a common-mode trigger of its own nodes), built and simulated on the schematic: the transistor rows run the whole circuit on the six leaves' xschem netlists with the estimated wire loads of doc/floorplan.md, and signoff labels them "on the schematic". Revision 3 is not drawn yet (below). The device models are the kit's libs.tech/combined, which signoff loads; every device size also lies inside the model bins of libs.tech/ngspice (tests/test_model_bins.py runs each block's devices on both). The model rows run the model in Icarus with figures from block runs of the same circuit, and the logic rows run rtl/tally.sv and its routed netlist. The last column gives revision 2's drawn core as extracted, from the CI run before this one. The verdict for the whole circuit is SIGNOFF OPEN: every unmet row stands in signoff/pending with its figure, its reason and three recorded attempts.

RESULTS_TABLE

The offset is the trip point of the second of two decisions at 10 MHz with the input held, 30 mismatch samples at each of five common modes: it is met in the middle of the range and missed by 0.08 to 0.19 mV at the single-pair ends. The preamplifier's off-current 5 ns after the split is 4.5 to 6.8 % of its evaluation current against 1 %: the fold nodes are pulled into VDDA by the current sources' own channel charge. The noise estimate runs on the preamplifier's schematic alone (its bench holds the latch nodes). The stretch rows gate nothing. The planted circuit faults are caught: the crosswise test pins by function_tt, the SR latch's PMOS gate on its drain by the idle row; the planted logic fault in the tally by its self-checking bench. The flow's LVS, which the stock flow cannot run as installed, stands in signoff/pending.

The core drawn by layout/core.tcl is still revision 2's (5,465 um2), so `signoff run signoff/core.toml` is SIGNOFF OPEN: DRC is clean and the core's own row (six decisions at +-5 mV about mid-rail on its extraction, with the present bias cell and SR latch) holds at the four corners, but LVS against revision 3's schematic fails for the preamplifier, latch, power control and core, and the planted layout fault (a sink's drain on the other summing node), which LVS catches, cannot show while LVS already fails. Both stand in signoff/pending as items of the redraw. The picture below is revision 2's drawing.

![The core as drawn for revision 2](doc/core_layout.png)

![Clock-to-output delay](doc/delay.png)

## Use

Two commands set up a fresh machine and run the project. The first runs the main job, the whole circuit's function bench at the typical corner (single-slope conversions, a 50 us clock-low hold, test-mode decisions and a common-mode jump from 0.2 V to 1.6 V and back), and prints its count of judged decisions and errors. The second runs the tests: the measurement, fit, flow, type-out and model-bin tests, then `signoff run` on each configuration in signoff/.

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
| scripts/ | the schematic type-out (MOSFETs and estimated wire loads), the lumped netlist of a drawn core from Magic's extraction (lumped_core.py, generated into build/extracted/; not used while revision 3 is not drawn), the layout picture and the datasheet plots |
| signoff/ | the configurations (olocomparator.toml: the whole circuit on the schematic's leaves with estimated wire loads, the model, the tally and its flow; core.toml: the drawn core's DRC, LVS and its own decisions on the extracted netlist), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run once by `make crossings` |
| layout/ | the core drawn by one Magic Tcl script |
| doc/ | datasheet, design review table, design failures, the floorplan of the wire-load estimates, crossings, plots |
| tests/ | tests of the measurements, the fit, the runners and the type-out, their cases, and the planted faults |

The reference for the power-control technique is "Implementation of Low Power Rail-To-Rail Dynamic Latch Comparator With Modified Adaptive Power Control Technique" by V. Savani and N. M. Devashrayee, section III (the NAND-and-inverter APC block).
