Design review
=============

The plan was read twice before any circuit existed (R1 to R9, then S1 and
S2), and once more when the preamplifier was replaced by the folded-cascode
current sum (N1 to N4 are the causes read from the first cut's run, N5 to N11
the review of the new plan). N12 to N16 are one review of revision 3, whose
core is not built yet. Each fault is listed with its failing case, its
severity, the fix, the bench, row or test that keeps it covered, and its
status on the present schematic.

Figures marked "on the drawn core" come from the CI run of 2026-12-26 on a
clean clone (``make check``), with the drawn core as extracted (the project's
lumped netlist of Magic's extraction) and the bias cell and SR latch from
their schematics, at the four corners (tt, ss_cold, ss_hot, ff_hot). The
others come from the CI run of 2026-12-25 on the schematic netlists with
estimated wire loads and the five- and four-stage delay chains, and were not
rerun on the drawn core unless the row says so. Handover figures come from
``signoff sim crossings/olocomparator.toml handover`` of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - 
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The off-current figure counted the 0.5 uA bias current that returns
       through VSSA, a floor of 1.3 to 3 %.
     - row unmeetable
     - Figure is the worse of I(VDDA) and I(VSSA) - I(IBIAS), each against its
       own evaluation value; each supply and IBIAS on its own source.
     - row preamp_off; tests/test_preamp.py (doubled IBIAS gives the same
       figure, 2 % left gives 2 %)
     - Measurement closed, tests pass. The row itself is open (N1 below).
   * - R2
     - Logic reading OP and ON directly takes the common-mode dip for a
       decision.
     - wrong decisions, Q = QB
     - Two matched split detectors feed the APC gate and the SR latch; EN once
       low stays low until CLK falls.
     - preamp_current prints en_after_split_ns; function counts every Q and QB
       edge; row memory
     - Partly open. EN falls 0.3 to 0.9 ns after the split; function 0
       errors at every corner. The detectors trip at 0.71 to 0.79 V (DC
       sweep), which at ss_cold with 3.5 uA a side lies only 40 mV under the
       PMOS pair's metastable level of 0.75 V, not the 150 mV the plan asks
       (run with the earlier, larger pairs, not run again).
   * - R3
     - NMOS pair in triode at the top of the range.
     - delay, offset, kickback at cm = 1
     - PMOS sources with PMOS lvt cascodes set the fold node; headroom stated
       in the preamp file.
     - delay prints margin_n_mv at every cm
     - Closed. Vds - Vdsat of the NMOS pair at cm = 1 is 108 mV at ff_hot and
       426 mV at ss_cold.
   * - R4
     - Dead band where the pairs hand over at ss_cold.
     - delay past 15 ns
     - lvt pairs; replaced by N10's handover current.
     - delay row at 11 cm; handover bench
     - Closed for delay (8.6 ns worst). See N10 for the handover figure.
   * - R5
     - PB held only on gate capacitance drifts in a clock stop.
     - first decision after a stop wrong
     - NB, PB, NC and PC from always-on branches with hold capacitors; no
       switch on any of them.
     - function: 50 us clock-low hold and restart at cm = 0
     - Open again on the drawn core. The lines are held, but the first
       decision after the 50 us hold is wrong at 15 mV at tt (and two
       decisions at ss_hot): the pairs' common sources float while EN is low
       and reach the two sides unequally (doc/failures.md). Schematic: 0
       errors at every corner.
   * - R6
     - Gate lines switched to the rails recharge too slowly.
     - delay, off-current
     - APC switches only in series in current paths; every gate line is a DC
       bias line.
     - delay row; preamp_off row
     - Closed for the gate lines. The off-current is open for another cause
       (N1).
   * - R7
     - Latch pull-down undefined: crowbar in reset, or the latch decides on its
       own mismatch.
     - idle, power, offset
     - Folded currents integrate first; the NMOS foot opens on the split or a
       delayed phase; no path to VSSD in reset.
     - offset row; idle row; power row
     - Open. Idle met on the drawn core (20.2 nA at ff_hot); power missed on it
       (18.5 uW at tt, schematic 11.02 uW), from the wiring of the nets that
       switch each cycle; the offset is
       set by the latch's own mismatch, because the integration before the
       foot opens gives a gain of about 0.7 (decision study, tt). Latches
       that integrate longer missed the delay row at ss_cold, cm = 0
       (doc/failures.md).
   * - R8
     - Function stimulus on ties, and a judge from source voltages.
     - errors miscounted
     - COL half a step off the ramp grid; each decision judged against the pin
       voltages with a 5 mV guard band.
     - function rows; tests/test_judge.py
     - Closed. Least judged difference 5.9 mV.
   * - R9
     - Kickback of the switched pairs' channel charge at the single-pair ends.
     - kickback over 5 mV
     - Kick budget per pair; see N4.
     - kickback row at 0.2 to 1.6 V, printing the edge and split kicks apart
     - Closed, with N4.
   * - S1
     - A line or node keeps the last decision, so a small overdrive after a
       large opposite one repeats it.
     - delay at 1 mV, function
     - No signal line in the preamplifier; sinks and sources unswitched so the
       summing and fold nodes rest at the rails while EN is low.
     - row memory (trip points after either full-scale history); delay
       precedes each 1 mV decision with an opposite full-scale one
     - Open on the drawn core: memory -1.16 to +0.47 mV over 44 points (worst ff_hot, cm = 0.5). Schematic: -0.054 to +0.015 mV.
   * - S2
     - Off-current near the rails with one pair conducting.
     - preamp_off over 1 %
     - preamp_current runs cm = 0, 0.5 and 1.
     - row preamp_off at every corner
     - Bench closed; row open (N1).
   * - N1
     - Signal diode lines in weak inversion: offset, decay after the split,
       memory.
     - serious
     - Folded-cascode current sum; no signal passes a diode; sources and sinks
       strong-inversion units sized for offset.
     - offset row at 5 cm; preamp_off row at cm 0, 0.5, 1; memory row
     - Memory open on the drawn core (S1). preamp_off open at 19.6 to 32.7 %
       on the drawn core (schematic 3.0 to 6.2 %): once EN falls each
       pair's common source charges through the pair from a held fold or
       summing node, and the long sources and sinks recharge their channels
       (doc/failures.md, four variants recorded). Preamp alone, latch nodes
       held: offset sigma 4.1 to 4.3 mV at cm 0 and 1 with the small pairs of
       N4 (operating-point study, tt).
   * - N2
     - Standing bias current against the one-pair evaluation current.
     - serious
     - PB and PC branches of about 7 nA each from ten-device stacks; NB and NC
       from the IBIAS path.
     - preamp_current prints standing_na, evaluation_ua and standing_pct
     - Closed. 0.13 to 0.24 % over the four corners (12 to 16 nA against 6.3
       to 9.2 uA).
   * - N3
     - VDDD crowbar current from a slow delay edge.
     - serious
     - Reset delay from five L = 0.8 um inverters and a driver, every edge
       under 1 ns.
     - power prints avg_vdda_uw, avg_vddd_uw, avg_bias_uw
     - Crowbar removed. On the drawn core VDDD draws 13.8 of 18.5 uW at tt,
       6 uW of it in about 185 fF of switched wiring. On the schematic VDDD
       drew 7.76 of the 11.02 uW at tt. Its
       shares were not measured apart; an estimate from device sizes puts
       about 5 uW in lifting the unswitched sinks' drains and channels at
       every rising edge, through the cascodes from the latch nodes.
   * - N4
     - Kickback from the common sources' step at each switch edge.
     - serious
     - Small pair and tail units (PMOS pair 4 x W 2.8 L 1.4 um, NMOS pair
       4 x W 2 L 0.5 um, tails of W 0.8 L 4 um and W 0.75 L 3 um), so the
       tail's drain node dumps less charge into the common source and the
       pins take less gate charge with its step.
     - kickback prints step_sp_mv, step_sn_mv, peak_edge_mv and peak_split_mv
     - Closed: 0.79 to 2.96 mV over 32 points on the drawn core, worst at ff_hot, 1.6 V (schematic 0.94 to 3.98 mV). The
       common sources still step up to 0.28 V, and the preamplifier's own
       offset rose to 4.1 to 4.3 mV.
   * - N5
     - Bias lines pulled by the switched devices' channel charge.
     - serious
     - Hold capacitors of 15, 7, 9 and 3.6 pF on NB, NC, PB and PC.
     - delay prints step_nb_mv, step_pb_mv, step_nc_mv, step_pc_mv
     - Closed. Largest steps 8.0 mV on NB, 8.5 mV on NC, 7.4 mV on PB and
       3.8 mV on PC, all at ff_hot.
   * - N6
     - Cascode lines can't come from devices stacked in existing branches.
     - serious
     - NC = NB through its own filter with wide lvt NMOS cascodes; PC from its
       own pfet_01v8 diode branch; PMOS cascodes lvt.
     - the preamp file's inequalities, figures from the delay bench
     - Closed. Pair, sink and source margins positive at every corner and cm.
   * - N7
     - Clock-low leakage of minimum-length PMOS at ff_hot.
     - serious
     - Every PMOS that is off with the full supply across it while CLK is low
       has L >= 0.25 um (latch, apc, srlatch, testmux checked by reading each
       device line).
     - idle row at ff_hot
     - Closed. 20.2 nA at ff_hot on the drawn core.
   * - N8
     - Summing nodes remember the last decision.
     - serious
     - Sinks unswitched, so both summing nodes sit at VSSA while EN is low;
       switch between each NMOS cascode and its latch node; reset released
       after the summing nodes settle, from three L = 0.8 um stages timed on
       the drawn chain's wiring: 1.1 ns after EN at ff_hot, 1.5 ns at tt,
       2.2 ns at ss_cold and 2.3 ns at ss_hot on the drawn core.
     - memory row; delay prints the trip points after a high and a low
       full-scale decision
     - Open on the drawn core (see S1).
   * - N9
     - A latch whose only pull-down is the folded current leaves the decided
       node undriven.
     - minor
     - Cross-coupled NMOS through a foot that opens on the split or on a
       delayed phase two L = 0.8 um stages after the reset release.
     - function row; preamp_current's en_after_split_ns
     - Closed. Delay 6.5 to 14.0 ns at 1 mV on the drawn core (worst ss_cold, cm = 0.5).
   * - N10
     - Mid-rail at ss_cold: mux resistance and the pairs' handover.
     - minor
     - Mux of lvt NMOS W = 6 um L = 0.5 um and pfet_01v8 W = 24 um in 1 um
       fingers; handover held by current.
     - handover bench at ss_cold; delay row at 11 cm; testleak row
     - Closed. Mux 2.5 kOhm at 0.81 V and 34 kOhm at 0.97 V at ss_cold, with
       the delay row met at every cm; test-pin leakage 0.30 nA at ff_hot (row
       met). Handover: least differential current 0.97 of the one-pair value
       at ss_cold, 0.97 to 1.00 at all ten corners of doc/crossings.md.
   * - N11
     - PB settles tens of microseconds after power-up.
     - minor
     - The bias file states the settling time.
     - bias study (supply ramp, bias block alone)
     - Open. PB takes 1.5 ms to come within 10 mV at tt, ss_cold and ff_hot.
       The function bench starts from the DC operating point, with the bias
       lines settled, and does not hold CLK low through a power-up.
   * - N12
     - A self-timed foot trigger counts common-mode charge that carries no
       signal: the floating common sources and the nodes discharged while EN
       is low spend most of the trigger's charge before the pairs deliver
       signal.
     - serious
     - Revision 3: no node discharged while EN is low meets OP or ON, and the
       trigger starts counting once the common sources are back at their
       working level.
     - delay bench (common-mode fall at the trigger and G at each cm); offset
       and function rows
     - Open by the rule's letter, measured. The latch's foot opens on the
       trigger. The latch-side switch sits on the cascode's drain side, so
       D1 and D2, discharged while EN is low, meet OP and ON at the edge; the
       latch's reset, released through one long-L stage, takes that charge
       before the integration starts. The delay bench's signal-free fraction
       is 0.005 to 0.13 at tt except 0.29 and 0.46 at cm 0.3 and 0.6, where a
       pair starts to count; the first decision after the 50 us hold and the
       common-mode jump are right at every corner run (function bench,
       schematic, single-bench runs of 2026-12-26; see the README for CI).
   * - N13
     - Fold and summing nodes pulled to their rails through current sources
       decay with C x Vov / (2 I), not as a switch.
     - serious
     - Revision 3: each node's off-transition class and figure from a
       transient in the preamp file, tau at most 0.8 ns.
     - preamp_current row with its VDDA and VSSA shares
     - Open. The preamp file lists each node with its class and figure
       (first-cut transient, tt); F1 and F2 decay with tau 1.9 ns against
       0.8 ns, and preamp_off is 4.48 % at tt (preamp_current, schematic,
       2026-12-26), in signoff/pending with its attempts.
   * - N14
     - The integration gain falls at the single-pair ends of the input range.
     - serious
     - Revision 3: G written per cm, latch and trigger sized for the worst G.
     - delay bench (G at 11 cm); offset row at cm 0 and 1
     - Open. G at the trigger is 10.3 to 25.1 over the 11 cm at tt, lowest
       at cm 0.7 to 1 (delay bench, schematic, 2026-12-26). Offset sigma
       5.19, 4.22, 3.33, 4.74 and 5.08 mV at cm 0, 0.25, 0.5, 0.75 and 1
       (offset bench, tt, 30 samples, schematic, 2026-12-26): met in the
       middle, missed by 0.08 to 0.19 mV at the single-pair ends; in
       signoff/pending.
   * - N15
     - The common sources' capacitance rule against the power budget.
     - serious
     - Revision 3: VDDA share of 3 uW, each common source as small as its
       pair allows.
     - power row with its shares; preamp_current row
     - Open. SP carries 0.54 fF/uA and SN 0.89 fF/uA against 0.6 (first-cut
       transient, tt); power at tt and preamp_off are in the README's table
       with the VDDA share printed by the power bench.
   * - N16
     - An lvt trigger device leaks across the full supply while the clock is
       low.
     - serious
     - N7 extended to lvt devices: L >= 2 um or an off device in series.
     - idle row at ff_hot
     - Met on the schematic. The trigger's lvt PMOS stand under a pfet_01v8
       that is off while CLK is low; 31.0 nA at ff_hot, 1.2 nA of it from VDDD
       (idle bench, schematic, 2026-12-26).
