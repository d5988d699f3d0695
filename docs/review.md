# Design review

Before any circuit existed, a review of the plan found faults R1 to R9, and a second reading of the plan and the specification found two more cases (S1, S2). Figures are from `signoff run signoff/olocomparator.toml` on the schematic netlists, at every corner its row names, unless the row says otherwise. Each fault is listed with the run that keeps it covered and its status on the current schematic.

| | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| R1 | The preamplifier's off-current figure counted the 0.5 uA bias current that returns through VSSA, a floor of 1.3 to 3 % | row unmeetable | Figure is the worse of I(VDDA) and I(VSSA) - I(IBIAS), each against its own evaluation value; each supply and IBIAS on its own source | row preamp_off; tests/test_preamp.py (doubled IBIAS gives the same figure, 2 % left gives 2 %); idle sums I(VDDA) and I(VDDD) only | Open: preamp_off missed, 4.1 to 11.4 % (see R6). The R1 known-answer tests pass |
| R2 | Logic reading OP and ON directly takes the latch's common-mode dip for a decision | wrong decisions, Q = QB | Two matched split detectors (latch file) feed the APC gate and the SR latch; EN once low stays low until CLK falls | preamp_current prints en_after_split_ns; function counts every Q and QB edge and Q = QB over 0.5 ns; row memory holds the trip points after either history within 0.1 mV | EN falls 0.71 to 1.54 ns after the split at the four corners; function met; memory row missed, up to 0.8 mV |
| R3 | NMOS pair in triode at the top of the range behind a plain pfet_01v8 diode | delay, offset and kickback at cm = 1 | lvt PMOS diodes (W=4 L=0.5) as the NMOS pair's loads; the preamp file states the headroom | delay prints margin_n_mv (Vds - Vdsat of XMN1) at every cm; delay and offset rows at cm = 1; kickback at 1.6 V | NMOS pair margin at cm = 1 is 124 mV at ss_cold and 165 to 238 mV elsewhere; delay at cm = 1 met (10.4 ns worst). The PMOS pair at cm = 0 has the mirror-image problem: its margin is -68 mV at ff_hot and 14 mV at ss_hot, so offset and kickback there stay open |
| R4 | Dead band where the pairs hand over at ss_cold | delay past 15 ns | lvt input pairs, both tails with switches on their drain side | delay row at 11 cm and 4 corners; benches/handover.sp (run with `make sim BENCH=handover`) | Delay met at 11 cm and 4 corners, worst 12.0 ns at ss_hot cm = 0. Handover bench: least/greatest differential current 0.24 to 0.34, least at 50 mV (0.31 V at ss_cold), never zero (`signoff sim ... handover`, all four corners) |
| R5 | PB held only on gate capacitance drifts during a clock stop | first decision after a stop wrong | PB from an always-on 13 nA branch with a 140 fF MOS capacitor; no switch touches NB or PB | function: power-up from unknown states, 50 us clock-low hold, restart at cm = 0 | Function met at every corner with the 50 us hold and restart at cm = 0 |
| R6 | Mirror gate lines switched to the rails recharge too slowly | delay, off-current | APC switches only in series in tails, fold-mirror outputs, bleeds and sinks; no gate line is switched | preamp_off row; delay row at cm = 0 and 1; delay prints fold90_ns | Delay met; fold90_ns 0.8 to 3.0 ns. preamp_off missed: with no switch on a line, each line decays through its own diode (docs/failures.md) |
| R7 | Latch pull-down not defined: crowbar in reset, or the latch decides on its own mismatch | idle, power, offset | The folded currents are the only pull-down until a detector fires; the NMOS foot (HOLD) turns on after the split and is off in reset | offset row; idle row; power row | Idle met, 50 nA at ff_hot; power met, 10.7 uW. Offset missed, sigma 11 to 21 mV, dominated by the fold mirrors rather than the latch |
| R8 | Function stimulus on ties, and a judge from source voltages | errors miscounted | COL half a step off the ramp grid; each decision judged against the pin voltages at its rising edge with a 5 mV guard band; min_judged_mv printed | function rows; tests/test_judge.py (one planted swapped flip counts exactly 1) | Function met at every corner, least judged difference 6.9 mV; judge tests pass |
| R9 | Kickback of the switched pairs' channel charge at the single-pair ends | kickback over 5 mV | None yet beyond tail switches on the tails' drain side | kickback row at 0.2 to 1.6 V at every corner, printing peak_edge_mv and peak_split_mv apart | Open: kickback missed, up to 9.4 mV at ss_cold and 6.9 mV at tt, at the edge and at the split alike |
| S1 | A fold line keeps the last decision, so a small overdrive after a large opposite one repeats it | delay at 1 mV, function | Reset held about 5 ns after EN; no switch between a pair's drain and its line; 1 uA bleed in the NMOS pair's loads | delay bench precedes each 1 mV decision with a full-scale decision of the opposite sign; row memory (trip points after either history) | Still open and listed: the 1 mV decisions after full-scale opposite ones pass at every corner (delay met), but the trip points after either history differ by up to 0.8 mV against the 0.1 mV of row memory |
| S2 | Off-current near the rails where only one pair conducts, while the bench set no common mode | preamp_off over 1 % | preamp_current runs cm = 0, 0.5 and 1 and prints the worst; PB branch 13 nA | row preamp_off at every corner | Still open and listed: the bench now runs cm = 0, 0.5 and 1; the PB branch is 35 to 57 nA, under 1 % with one pair on, but the decay of the fold lines keeps preamp_off at 4.1 to 11.4 % |
