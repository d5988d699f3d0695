# olocomparator

olocomparator is a rail-to-rail clocked comparator macro for the column-parallel single-slope ADCs of a low-power image sensor, on SKY130's 1.8 V devices. It decides at a 10 MHz clock within a 12 uW budget. Adaptive power control lets the preamplifier conduct only from the rising clock edge until the latch outputs split, and a test mode routes two shared analog pins to the comparator so that a tester can measure every column's offset and noise.

```
 COL ──┐  ┌─────────┐ INP ┌──────────────────────┐ OP ┌──────────────┐ LP ┌─────────┐
 RAMP ─┼─►│ testmux ├────►│ preamp: NMOS and PMOS├───►│ latch, PMOS  ├───►│ srlatch ├─► Q, QB
 TPA ──┤  │ (TEST)  ├────►│ pairs folded by      ├───►│ reset, split ├───►│ (NAND2) │
 TPB ──┘  └─────────┘ INN │ mirrors into OP, ON  │ ON │ detectors    │ LN └─────────┘
                          └──▲───────────▲───────┘    └──▲───────┬───┘
 IBIAS ─► bias: NB, PB ──────┘   EN, ENB │ APC switches  │ CLKI  │ LP, LN
 CLK ───────────────────────────────► apc: ENB = NAND3(CLKI, LP, LN), EN = not ENB
 core = testmux + preamp + latch + apc;  olocomparator = core + bias + srlatch
```

## Results

Figures from `signoff run signoff/olocomparator.toml`, the CI run of 2026-12-25, on the schematic netlists, before the core was drawn, at the corners each row names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The verdict is SIGNOFF OPEN; every unmet row stands in signoff/pending with its reason.

| row | limit | worst | where | status |
|---|---|---|---|---|
| Average power, 10 MHz, full-scale ramp, bias included | 12 uW | 10.66 uW | tt | met |
| Clock-to-output delay at 1 mV from the trip point, cm 0 to 1 | 15 ns | 12.0 ns | ss_hot, cm = 0 | met |
| Preamplifier current 5 ns after the split, share of evaluation | 1 % | 11.4 % | ss_cold | missed |
| Supply current with the clock low, bias excluded | 200 nA | 49.7 nA | ff_hot | met |
| Offset sigma from mismatch, 30 samples | 5 mV | 20.8 mV | tt, cm = 0 | missed |
| Kickback at either input, 20 kOhm and 1 pF | 5 mV | 9.4 mV | ss_cold, 1.6 V | missed |
| Whole circuit, wrong decisions at typical | 0 | 0 | tt | met |
| Whole circuit, wrong decisions at every corner | 0 | 0 | all four | met |
| Trip points after a high and a low history (project row) | 0.1 mV | 0.79 mV | tt, cm = 1 | missed |
| Power (stretch) | 6 uW | 10.66 uW | tt | missed |
| Input-referred noise, .noise estimate (stretch) | 300 uV | 925 uV | ss_hot | missed |

The model, tally, fit and flow rows are not built yet and stand in signoff/pending. In that run the planted fault (test pins wired crosswise) was caught by the function row; since the benches simulate the extracted core, it stands in signoff/core.toml, where LVS catches it.

The drawn core, from `signoff run signoff/core.toml` of 2026-12-25 (SIGNOFF PASS): DRC clean and LVS matched for the test mux, preamplifier, latch, power control and the core; the core measures 45.8 x 117.9 um (5400 um2) and carries 880 fF of extracted wiring; its own decide row, six decisions at +-5 mV about mid-rail behind 20 kOhm and 1 pF on the extracted core (bias cell and SR latch from their schematics), has no error at tt, ss_cold, ss_hot or ff_hot; both planted faults, the crosswise test pins and a sink's drain on the wrong summing node, are caught by LVS. The function bench on the extracted core at tt (`signoff sim signoff/olocomparator.toml function --corner tt`) judged 210 decisions with no error, the least overdrive judged being 6.37 mV.

![The core as drawn](doc/core_layout.png)

![Ramp crossing at typical](docs/function_crossing.png)

## Use

Two commands set up a fresh machine and run the project. The first runs the main job, the whole circuit's function bench at the typical corner (single-slope conversions, a 50 us clock-low hold and test-mode decisions), and prints its count of judged decisions and errors. The second runs the tests: the measurement and type-out tests, then `signoff run` on each configuration in signoff/.

```
make main
make check
```

Both need the kit under PDK_ROOT (sky130A), ngspice, xschem, Magic and `signoff` on the PATH, and install numpy and pytest with pip. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing, and `make plots` redraws the datasheet's curves (it needs matplotlib). `make check` took about 12 minutes on 8 cores on the schematic netlists, most of it the 150 offset samples and 44 delay points; the extracted core makes each whole-circuit run about twice as long (the function bench at tt took 15 minutes on a busy machine), and signoff/core.toml adds about 2 minutes.

`signoff` is the project's sign-off tool and this project needs it. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending, where each unmet row is listed with its figure and reason.

## Files

| path | contents |
|---|---|
| blocks/ | the six leaf blocks, hand-written SPICE with the reason for each size beside its device |
| xschem/ | each leaf as an xschem schematic and symbol, typed out by scripts/typeout_xschem.py from blocks/ (generated, edit the source) |
| spice/ | the levels above the leaves, core and olocomparator, hand-written; olocomparator's wire loads are estimated, the core's come from its extraction |
| layout/ | core.tcl: the core's layout as one Magic script, with every device's size in its table; `make layout` writes build/layout/core.gds and `make doc/core_layout.png` its picture |
| benches/ | ngspice decks, one per measurement; those of the whole circuit share benches/conditions.inc, core_decide.sp drives the core alone |
| olocomparator/ | measurements the benches call: the function judge and the preamplifier's off-current figure |
| signoff/ | the configurations (olocomparator.toml: the whole circuit, with the core as drawn and extracted; core.toml: the core's DRC, LVS and its own decisions at every corner), the locked limits and the pending list |
| docs/ | datasheet, design review table, design failures |
| doc/ | design_review.rst: the two cases of the second reading of the plan, in brief; core_layout.png: the core as drawn |
| tests/ | tests of the measurements and the type-out, their cases, and the planted faults |

The reference for the power-control technique is "Implementation of Low Power Rail-To-Rail Dynamic Latch Comparator With Modified Adaptive Power Control Technique" by V. Savani and N. M. Devashrayee, section III (the NAND-and-inverter APC block).
