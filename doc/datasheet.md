# olocomparator datasheet

olocomparator is a clocked comparator for the column-parallel single-slope ADC of a low-power image sensor, on SKY130's 1.8 V devices. A complementary preamplifier sums the currents of an NMOS and a PMOS input pair in a folded cascode and pulls the two nodes of a cross-coupled latch with PMOS reset. Adaptive power control turns the preamplifier on at the rising clock edge and off as soon as one of the latch's two split detectors fires, so the preamplifier conducts for a few nanoseconds of each 100 ns cycle. An SR latch holds the decision through reset, and a test mux lets a tester take the comparator's inputs from two shared analog pins. A real-number model of one column and a synthesised tally of its test-mode decisions come with the macro.

Unless a paragraph names another run, every figure here comes from the CI run of 2026-12-26 on a clean clone (`make check`). Transistor figures are of the whole circuit of revision 3 on the schematic: the six leaves' netlists with the estimated wire loads of doc/floorplan.md, simulated in ngspice with the kit's libs.tech/combined models. Revision 3 is not drawn yet. Model figures come from the model in Icarus with its parameters from block runs of that circuit in the same CI run. Logic figures come from rtl/tally.sv in Icarus and from the kit's stock OpenROAD flow.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | preamplifier and bias, 1.62 to 1.98 V |
| VDDD, VSSD | supply | latch, detectors, APC logic, SR latch and mux drive, same voltage as VDDA |
| IBIAS | input | 0.5 uA sourced into the pin, returned through VSSA |
| CLK | input | decision clock, 10 MHz; high evaluates, low resets |
| TEST | input | 0 compares COL with RAMP, 1 compares TPA with TPB; change it only while CLK is low |
| COL, RAMP | input | column voltage and shared ramp, 50 mV to VDD - 50 mV |
| TPA, TPB | input | test pins shared by every column; each leaks at most 0.30 nA at ff_hot in either TEST state |
| Q, QB | output | decision, Q = 1 when the selected first input is above the second; held while CLK is low |

## Operating conditions

| quantity | range | benches |
|---|---|---|
| supply, VDDA = VDDD | 1.62 to 1.98 V | 1.8 V at tt, 1.62 V at ss_cold and ss_hot, 1.98 V at ff_hot |
| temperature | -40 to 85 C | 27, -40, 85 and 85 C |
| bias current | 0.5 uA | the same at every corner |
| clock | 10 MHz, 50 % duty, 0.5 ns edges | through 1 kOhm |
| decision range | 50 mV to VDD - 50 mV | 11 common modes for delay, 5 for offset |
| quiet range (kickback) | 0.2 to 1.6 V | 8 common modes |
| input sources | 20 kOhm with 1 pF at the pin | COL, RAMP, TPA and TPB |
| output load | one sky130_fd_sc_hd__inv_1 and 10 fF | on Q and on QB |
| power-up | CLK low for 1.5 ms while PB settles | not simulated in CI |

## Performance

| row | limit | figure | margin | where | from |
|---|---|---|---|---|---|
| average power, 10 MHz, full-scale ramp, bias included | 12 uW | 7.62 uW | 4.38 uW | tt | schematic |
| clock to Q at 1 mV from the trip point | 15 ns | 9.28 ns | 5.72 ns | ss_cold, cm 0.1 | schematic |
| preamplifier current from split + 5 ns to the falling edge, over its mean from the rising edge to the split (switch-on inrush included); VDDA and VSSA pins, bias cell included, IBIAS's return excluded | 1 % | 6.84 % | -5.84 % | ss_hot | schematic |
| supply current with the clock low, bias excluded | 200 nA | 30.4 nA | 170 nA | ff_hot | schematic |
| offset sigma from mismatch | 5 mV | 5.19, 4.22, 3.33, 4.74 and 5.08 mV at cm 0, 0.25, 0.5, 0.75 and 1 | -0.19 mV | tt | schematic, 30 samples a cm |
| kickback at either input | 5 mV | 4.06 mV | 0.94 mV | ff_hot, 0.2 V | schematic |
| wrong decisions, whole circuit, typical | 0 | 0 | | tt | schematic |
| wrong decisions, whole circuit, every corner | 0 | 0 | | | schematic |
| model against the transistors, delay at 5 mV | 20 % | 3.17 % | 16.8 % | ss_cold, cm 0.5 | model and schematic |
| offset fitted from tallies on the model, -10 to 10 mV | 1 mV | 0.025 mV | 0.975 mV | ss_hot | model, tally RTL |
| tally's self-checking bench, failed checks | 0 | 0 of 114 | | | tally RTL |
| tally's reset test, unknown outputs | 0 | 0 | | | tally RTL |
| tally through the stock flow, routing violations | 0 | 0 | | | routed tally |
| tally through the stock flow, antenna violations | 0 | 0 | | | routed tally |
| tally setup slack, 5 % derate | 0 ns | 27.84 ns slow, 29.09 ns fast | 27.84 ns | | routed tally |
| tally hold slack, 5 % derate | 0 ns | 0.79 ns slow, 0.17 ns fast | 0.17 ns | | routed tally |
| routed tally at gate level under its bench (project row) | 0 | 0 of 114 | | | routed tally |
| trip points after a high and a low history (project row) | +-0.1 mV | -0.015 mV | 0.085 mV | tt, cm 0 | schematic |
| nominal trip point (project row) | +-2 mV | 0.0024 mV | 2.0 mV | tt, cm 0 | schematic |
| test-pin leakage, either TEST state (project row) | 0.5 nA | 0.30 nA | 0.20 nA | ff_hot | schematic |
| power (stretch) | 6 uW | 7.62 uW | -1.62 uW | tt | schematic |
| input-referred noise, .noise estimate (stretch) | 300 uV | 1116 uV; 479 uV at ss_hot, cm 0.5 | -816 uV | ff_hot, cm 0 | preamplifier schematic |

The delay across common mode lies between 4.22 ns (ff_hot) and 9.28 ns (ss_cold). Of the power at tt, VDDA draws 2.42 uW, VDDD 4.30 uW and IBIAS 0.90 uW; VDDD's 430 fJ a cycle is the energy of 133 fF swung over the supply. The nominal trip point lies within 0.003 mV of zero at every corner and cm.

## One cycle

CLK rises and EN follows within about 0.5 ns, turning on the pairs' tails and joining the folded cascodes to the summing nodes and the latch nodes. The sources and sinks are never switched. While EN is low they hold the fold nodes at VDDA and the summing nodes at VSSA, so every cycle starts from a similar state. The latch's reset is released through one long-L stage after EN, once the cascodes and summing nodes have taken their charge from OP and ON. The folded currents then pull OP and ON down together while their difference grows. Once their common mode has fallen by about an lvt threshold, two lvt PMOS on OP and ON charge the trigger node, which opens the latch's NMOS foot, and the latch regenerates. The trigger's devices have the type and length of the cross-coupled PMOS, so its fall follows their threshold over the corners. The first node to fall below its detector's threshold sets LP or LN low, which ends EN and sets the SR latch. When CLK falls, the reset returns and Q holds.

## Bias

The bench current on IBIAS sets NB through a diode of two sink units in series, so each sink and NMOS tail unit carries about twice IBIAS. PB and PC come from branches of about 11 nA, long stacks on NB, and NC from its own branch, a copy of PB's current into a long NMOS diode stack, so that NC stands above NB by more than the sinks' overdrive and moves with it. Each line carries a hold capacitor of 10 um x 10 um units (4.1, 1.7, 2.5 and 1.7 pF on NB, NC, PB and PC, 10 pF in all) against the channel charge of the switched devices; at switch-on NB, PB and PC step by at most 7.8 mV and NC by 12.0 mV at ff_hot, over the 10 mV the cell is held to (delay bench, ff_hot, single-bench run of 2026-12-26; doc/failures.md). From power-up the clock must stay low until PB has settled (1.5 ms on revision 2's bias cell; not run again on this one).

## Real-number model

model/olocomparator.sv models one column with the macro's pins less supplies and bias, plus EN, the energy drawn so far and the column's offset as outputs. At each rising CLK edge it takes the selected input difference vin, less the column's offset and a seeded Gaussian noise sample, as the overdrive vod, and decides after

t = t0 + tau x ln(v1 / |vod|), with v1 = 1 mV.

EN rises with CLK and falls with the decision; a decision that CLK's falling edge overtakes never splits, so Q keeps its last value and EN falls with the clock, as on the transistors. Each cycle adds the energy E to the energy output. The column's offset is VOS_MV plus SIGMA_VOS_MV times one Gaussian draw at start-up. The model stops at time zero if any figure was not given.

The model bench (`olocomparator/modelbench.py`, bench `model`) takes every figure from block runs of the whole circuit at each corner and at cm 0, 0.5 and 1:

| parameter | block run |
|---|---|
| t0, tau | clock to Q at 1 mV and at 50 mV from the trip point after the opposite full-scale history (benches/tcq.ctl, as the delay bench), the worse of rise and fall |
| VOS_MV | mean of the trip points after a high and a low history (benches/trip_search.ctl) |
| SIGMA_VOS_MV | standard deviation of three fixed-seed mismatch samples of the offset bench's trip search (benches/offset.inc) |
| VN_UV | the noise estimate of benches/noise.inc |
| E_PJ | supply and bias energy of one 100 ns cycle with a 50 mV decision |

It then runs the model in Icarus at 5 mV, which is not a fit point, and prints the error against the transistors' delay at 5 mV. The error lies between 0.16 % and 3.17 % at the twelve points. The figures at cm 0.5 were:

| corner | t0 (ns) | tau (ns) | VOS_MV | SIGMA_VOS_MV | VN_UV | E_PJ | delay at 5 mV, transistors and model (ns) |
|---|---|---|---|---|---|---|---|
| tt | 5.26 | 0.215 | -0.02 | 3.01 | 382 | 0.832 | 4.94 and 4.91 |
| ss_cold | 6.95 | 0.357 | -0.02 | 1.83 | 368 | 0.699 | 6.18 and 6.38 |
| ss_hot | 7.05 | 0.334 | -0.02 | 1.43 | 479 | 0.778 | 6.50 and 6.51 |
| ff_hot | 4.35 | 0.145 | -0.02 | 2.88 | 449 | 0.994 | 4.11 and 4.11 |

Three samples give only a rough sigma: at tt and cm 0.5 they give 3.01 mV, against 3.33 mV from the offset row's 30 samples. For a sensor-level run, take SIGMA_VOS_MV from the offset row. The noise at the single-pair ends is larger than at mid-rail (435 to 1116 uV at cm 0 and 1, the most at ff_hot and cm 0, against 368 to 479 uV at cm 0.5), since one pair's gm carries the signal there. E_PJ times the clock frequency gives the average power of a cycle that decides once, 8.3 uW at tt, beside the power row's 7.62 uW over a ramp.

## Test mode

With TEST high, INP and INN come from TPA and TPB through the same transmission gates as the normal path, so the test sees the column's own offset. A tester measures every column at once:

1. Hold CLK low, set TEST high, and drive TPA and TPB about mid-rail. Every column's test pins leak at most 0.30 nA, so 2,000 columns load the drivers with 0.6 uA.
2. For each step of TPA - TPB, raise the tally's start for one falling CLK edge, run 256 clocks, and read each column's count once done is high.
3. Write each column's steps to a text file, one line a step: the applied TPA - TPB in mV, the count of highs and the clocks tallied (256), with '#' for comments.
4. Run `python3 -m olocomparator.fit FILE`. It fits P(high) = Phi((v - offset) / noise) to the counts by maximum likelihood and prints offset_mv and noise_uv.

A sweep must reach counts below and above half, and its steps must resolve the transition: steps of half the noise over +-4 noise sigmas about the expected offset serve well. The fit refuses a sweep that does not bracket the transition, counts that fall as the input rises (TPA and TPB swapped), and a sweep whose noise it cannot resolve to half its value. Counts of 0 and 256 are valid points. The offset spreads over a few millivolts (sigma 3.3 to 5.2 mV over cm at tt), so a sweep of +-20 mV first finds each column's transition. On the model at each corner, with the noise of that corner's estimate (368 to 479 uV at cm 0.5), seeded sweeps of 17 steps fitted offsets of -10 to 10 mV within 0.025 mV.

## Tally

rtl/tally.sv samples Q on the falling edge of each of 256 clocks after a start and counts the highs.

| port | direction | function |
|---|---|---|
| clk | input | the comparator's CLK; every register takes its falling edge |
| rst | input | synchronous reset, active high |
| start | input | synchronous; clears the count and starts 256 samples, also while a tally runs |
| q | input | the comparator's Q, settled at most 15 ns after the rising edge |
| count[8:0] | output | highs counted, 0 to 256 |
| done | output | high after the 256th sample, held with the count until the next start or reset |

Through the kit's stock OpenROAD flow on sky130hd (flow/tally.sh, about 85 cells on a 52 um square), at a 100 ns period with rst and start arriving 20 ns and Q 15 ns after the rising edge, the tally routes with no routing or antenna violation and keeps 27.84 ns of setup and 0.79 ns of hold slack at the slow Liberty corner, and 29.09 ns and 0.17 ns at the fast one, each with a 5 % derate. The routed netlist passes the tally's self-checking bench at gate level with the kit's cell models. The stock flow's LVS does not run as installed.

## Curves

The plots come from `make plots` on the run folders of the CI run of 2026-12-26. The delay plot shows the clock-to-output delay at cm 0.5 against overdrive at each corner, the transistors' points at 1, 5 and 50 mV with the model's fitted law, and the delay row against common mode. The histogram shows the offset row's samples at tt. The cycle plot shows the macro's VDDA current (preamplifier and bias cell) through a 1 mV decision at tt: the current falls steeply when EN falls, and the few microamperes that remain over the following tens of nanoseconds are the off-current that the preamp_off row measures. The kickback plot shows both pins at the row's worst point over two cycles. The tally plot shows the fit bench's sweeps on the model at tt with their fitted curves. The last plot shows a ramp crossing of the function bench at tt.

![Delay](delay.png)

![Offset](offset_histogram.png)

![Cycle](apc_cycle.png)

![Kickback](kickback.png)

![Tallies](tally_fit.png)

![Ramp crossing](function_crossing.png)

## Known limits

On the schematic of revision 3 the preamplifier's off-current after the split (4.5 to 6.8 % of its evaluation current, the mean from the rising edge to the split with the switch-on inrush, both at the macro's VDDA and VSSA pins with the bias cell included and IBIAS's return excluded; limit 1 %) and the offset sigma at the two ends of the input range (5.19 mV at cm 0 and 5.08 mV at cm 1, limit 5 mV) miss the specification's limits; the middle of the range meets it. Revision 3 is not drawn yet, so no figure here is of an extracted layout; the drawn core of revision 2 missed power, offset, memory and the first decision after a clock stop for causes in its wiring that the next drawing addresses (doc/floorplan.md). Each open item's figures and causes are in signoff/pending and doc/failures.md.
