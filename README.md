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

RESULTS_TABLE

## Use

Two commands set up a fresh machine and run the project. The first runs the main job, the whole circuit's function bench at the typical corner (single-slope conversions, a 50 us clock-low hold and test-mode decisions), and prints its count of judged decisions and errors. The second runs the tests: the measurement and type-out tests, then `signoff run` on each configuration in signoff/.

```
make main
make check
```

Both need the kit under PDK_ROOT (sky130A), ngspice, xschem and `signoff` on the PATH, and install numpy and pytest with pip. `make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing. `make check` takes about CHECK_MINUTES minutes on 8 cores.

`signoff` is the project's sign-off tool and this project needs it. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending, where each unmet row is listed with its figure and reason.

## Files

| path | contents |
|---|---|
| blocks/ | the six leaf blocks, hand-written SPICE with the reason for each size beside its device |
| xschem/ | each leaf as an xschem schematic and symbol, typed out by scripts/typeout_xschem.py from blocks/ (generated, edit the source) |
| spice/ | the levels above the leaves, core and olocomparator, hand-written, with estimated wire loads |
| benches/ | ngspice decks, one per measurement, sharing benches/conditions.inc |
| olocomparator/ | measurements the benches call: the function judge and the preamplifier's off-current figure |
| signoff/ | the configuration, the locked limits and the pending list |
| docs/ | datasheet, design review table, design failures |
| tests/ | tests of the measurements and the type-out, their cases, and the planted faults |

The reference for the power-control technique is "Implementation of Low Power Rail-To-Rail Dynamic Latch Comparator With Modified Adaptive Power Control Technique" by V. Savani and N. M. Devashrayee, section III (the NAND-and-inverter APC block).
