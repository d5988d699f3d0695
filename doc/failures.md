# Design failures

Each failure below was met while the first cut was built, all on the schematic at the typical corner unless a corner is named. The layout entries were met in Magic and in signoff's drc and lvs checks.

## Fold lines too slow, the old decision repeated

The first preamplifier used 10 um2 and 20 um2 diodes and mirror devices for matching. Their gate lines held 300 to 350 fF and needed more than 5 ns to follow a new input, so a ±5 mV step after the opposite decision was decided as the previous one. The diode and mirror devices are now 2 um2 (nfet_01v8_lvt W=2 L=1, pfet_01v8_lvt W=4 L=0.5). This costs offset, which the offset row measures.

## Reset released before the fold lines settled

The latch's reset was released 0.5 ns after EN. The folded currents still carried the last decision's imbalance, and -4 mV after a +500 mV decision came out high. The latch now holds its reset for about 5 ns after EN at typical (one long-L inverter loaded by 35 fF). This follows the suggested fix of the plan's second review, case 1.

## Floating drain nodes kept the previous decision

The first cut had an APC switch between each pair's drain and its diode line. With the tails off, those drain nodes floated at the voltages the last decision left (0.13 V and 1.53 V on the NMOS side), and dumped that charge into the lines at the next rising edge. The trip point after a high history and after a low history differed by 9.7 mV at cm = 0.165. No current can flow in those branches once the tails are off, so the four switches were removed. The difference fell to 0.3 mV at that point and 1.8 mV at cm = 1.

## NMOS-pair load lines undefined at low common mode

Below about 0.4 V the NMOS pair carries no current, so its load diodes had no current to set their lines, and a line kept the value of the last decision made at a high common mode for microseconds. Each load diode now carries a 1 uA bleed from NB through its own APC switch, which keeps both lines defined in every evaluation. The bleed folds into both sums equally.

## Minimum-length PMOS leaked at ff_hot

The clock-low current at ff_hot (1.98 V, 85 C) was 475 nA against the specification's 200 nA, 384 nA of it from VDDD. A pfet_01v8 of L = 0.15 um leaks about 50 nA per um of width there, against 3 pA at L = 0.25 um, and every logic gate had one such PMOS off in reset. All logic PMOS and PMOS switches are now L = 0.25 um, and the figure is 50 nA (idle bench, ff_hot, schematic).

## PMOS tail far from its mirror ratio

The PMOS tail (W=4 L=0.5) copied a W=0.42 L=16 diode at a ratio of 300 on paper, but both work in weak inversion, where the threshold moves with finger width and length, and the tail took 0.5 uA at ss_cold instead of 3 uA. The PB diode is now one W=1 L=1 unit and the tail 48 equal fingers of it, which holds the ratio within 48 to 50 at every corner (1.7 to 2.6 uA).

## Off-current against memory of the fold lines

With no switch on the fold lines, each diode line decays through its own diode once the tails are off, and that decay still draws 4.1 to 11.4 % of the evaluation current from VDDA 5 ns after the split (preamp_off row, schematic, CI run of 2026-12-25). APC switches on the diodes' sources were tried, so that every line holds its voltage while off, as the plan's fault R6 asks. The off-current fell to 2 % at typical, but the lines then carried the last decision into the next one, the trip points after a high and a low history moved 3 to 4 mV apart, and the 1 mV decisions of the delay bench failed at typical. The lines stay unswitched, so the delay and function rows hold, and preamp_off stays open (signoff/pending).

## PB branch out of its model's range at ss_hot

The PB branch's NMOS was W=0.42 L=20. At ss, 1.62 V and 85 C it conducted 292 nA and left PB at 0.1 V, so the PMOS tail took 24 uA and every transient at ss_hot stopped at the first clock edge. The branch's NMOS is now L=7, conducting 35 to 57 nA over the corners, and its PMOS diode is one W=1 L=1 unit of the tail (see the PMOS tail above).

## Test-mux gates leaked at the shared test pins

The first-cut mux gates were lvt on both halves (nfet_01v8_lvt W=1 L=0.15, pfet_01v8_lvt W=2 L=0.35), so that they conduct at mid-rail at ss_cold. The test pins are shared by every column, and each pin leaked 591 nA at ff_hot with the pin and the far side of its off gate at opposite rails (testleak bench, schematic), against 0.5 nA. A device study at ff_hot gave 0.42 uA per um of width for pfet_01v8_lvt at L = 0.35 um and still 1.1 nA per um at L = 2 um, 0.5 nA per um for nfet_01v8_lvt at L = 0.15 um and 33 pA per um at L = 0.5 um, and 2.6 pA per um for pfet_01v8 at L = 0.25 um. The gates are now nfet_01v8_lvt W=6 L=0.5 beside pfet_01v8 W=24 L=0.25: 0.30 nA per pin (testleak bench, ff_hot, schematic) and 2.5 kOhm at 0.81 V at ss_cold (gate study).

## Wide PMOS fingers left a conduction gap near 1 V at ss_cold

At ss_cold the lvt NMOS of a mux gate stops conducting near 1 V, where its body-raised threshold meets its gate drive, and a pfet_01v8 starts conducting only there. The first resized gate had 4 um PMOS fingers (W=24 nf=6) and measured 82 kOhm at 1.0 V (gate study, ss_cold). Narrow fingers have the lower threshold: at 1.0 V a pfet_01v8 of L = 0.25 um measures 855 kOhm um in 1 um fingers against 3.3 MOhm um in 4 um fingers, and leaks 2.6 against about 0.5 pA per um at ff_hot. With 1 um fingers (nf=24) the worst is 34 kOhm at 0.97 V. A kick on INP with 100 fF of preamplifier input settles to 5 % in 1.4 ns at 0.81 V but in 13 ns at 0.97 V (kick study, ss_cold). The gap stays: closing it takes more lvt NMOS width, which the testleak row does not leave room for, or several times the PMOS width.

## Simulation: the regeneration stepped over

With ngspice's trapezoidal integration and a largest step of 1 to 5 ns, the latch's regeneration was taken in one or two steps and the simulated decision was wrong. Every bench now uses method=gear. One decision (tt, -4 mV after a +500 mV decision) was run with gear and with trapezoidal integration at a 50 ps largest step: both decided alike within 0.2 ns, and the latch nodes differed by up to 0.1 V only during the regeneration itself.

## Simulation: corners of sources on clock edges

A PWL corner at 70.35 us fell on a clock edge that the PULSE source computes as 70 us + 0.3 us + 50 ns. The two breakpoints came out 1e-21 s apart and ngspice stopped with 'timestep too small'. Every PWL corner of the benches now lies 65 ns after a rising edge.

## Bench: the offset runs depended on the delay measures

The offset and delay rows first shared one deck, so an offset sample whose 1 mV decision came out wrong lost its trip point too (11 of 150 runs gave no value). The trip-point search is now one control file that both decks include, and the offset deck measures nothing else.

## Bench: ramp returned during an evaluation

The function bench's ramp was a PULSE with no pulse width, which held the top for about 150 ns and returned during the next evaluation. The decision at that edge was judged against the pin voltage at the edge while the ramp was falling by 34 mV/ns, and counted as an error. The ramp now returns in the clock-low half.

## Layout: bare numbers in Magic's box command

Magic's `box values` reports internal units of 5 nm but reads bare numbers as lambda of 10 nm. The first draft of layout/core.tcl gave coordinates as bare integers of 5 nm, and came out twice its size (L = 0.5 um for 0.25 um). Every coordinate now carries its unit (`0.250um`).

## Layout: a riser drew vias under itself

A metal 3 riser stretches each metal 2 track of its net to its own x. The first script did this by adding the riser's x to the track's via list, which also drew a via1 and a square of metal 1 there, on top of whatever strap of another net passed under the riser. The APC's supplies and outputs extracted as one net. Risers now stretch the tracks without vias.

## Layout: two rows sharing one gate channel

In the APC's first draft the NMOS row took its gates up and the PMOS row down into one channel. Where a metal 1 stub from below ran to a track above that of a stub from above at the same x, the two overlapped, and LP, LN and CLKI extracted as one net. Each row now has a gate channel of its own, joined by risers; two rows share a channel only where they are drawn alike, so that each x brings the same net from both sides (the preamplifier's sink rows, the gates of its two source rows, two PMOS rows of the test mux).

## Layout: contacts with no metal 1

Inner terminals with no track (the NAND3's stack nodes) got a local interconnect to metal 1 contact and no metal 1 over it (met1.4 in Magic, m1.4 in KLayout). That contact is now drawn only with a strap.

## Layout: guard ring corners

The ring's contact strips met at the corners with local interconnect only as large as the contacts, so the corner contacts lacked 0.08 um of local interconnect on two adjacent sides (li.5). Each side of the ring now carries local interconnect 0.08 um past its contacts.

## Layout: dummies with their gate on the rail

A dummy whose source and drain share a net but whose gate is tied to the rail stays in signoff's LVS as an extra device. A dummy that shares a diffusion now has gate, source and drain on the net it shares, and is dropped. Where that net would be a drain (the sinks, sources and cascodes at their present sizes), the dummies stand in diffusions of their own with every terminal on the rail, so that no dummy gate loads a drain.

## Layout: two grounds over one substrate

VSSA taps the substrate in the preamplifier and VSSD in the latch, APC and test mux. Extracted over one substrate, the core's VSSA and VSSD came out as one net ("the ports VSSA and VSSD are shorted"). The preamplifier's tap ring and row taps, all on VSSA, now lie under one rectangle of 81/53 (Magic's isosub), which Magic extracts as a substrate of its own; the rest of the core sits on the common substrate with VSSD.

## Layout: metal 4 lines crossing between blocks

The first core routed the preamplifier's pins and the APC's pins of the same nets to metal 3 lines between the blocks, each on a vertical metal 4 line. The APC's EN line came down 0.19 um beside the preamplifier's ENB line going up, the two overlapped, and EN and ENB extracted as one net. Each block above the preamplifier is now placed so that its pins meet the preamplifier's pins of the same nets on one straight metal 4 line each.

## Preamplifier revision 2

The mirror-fold preamplifier of the first cut, whose failures are noted above, was removed and replaced by a folded-cascode current sum. The notes below were met while it was built, all on the schematic. Figures name the bench and corner that gave them.

### Broken model bins at nf = 2

A pfet_01v8 of W = 4 um and L = 4 um with nf = 2 stops ngspice at tt with "Vsat at current temperature is not positive" (bin pshort_model.19), and W = 4 nf = 2 fails at every L from 2 to 8 um, as does W = 6 L = 1 nf = 2. The same sizes with nf = 1 run. Every matched device of the preamplifier and bias is therefore written as repeated nf = 1 units, which also gives each unit its own mismatch draw. Each unit size was run through an operating point at the four corners before use.

### Summing nodes left floating by drain-side sink switches

With the sinks' switches on their drain side, S1 and S2 floated through the clock-low half and were left 0.16 V and 1.19 V apart after a full-scale decision (transient study, tt, cm = 0.5). At the next edge the summing node that started low pulled its latch node harder for several nanoseconds, and -10 mV after a high decision came out high. With the sinks unswitched, both summing nodes sit at VSSA while EN is low and start every cycle alike. The memory row then read 0.04 mV at worst over four corners and three common modes (delay bench, schematic).

### Reset too weak for the cascodes' inrush

At the rising edge the NMOS cascodes, with their sources at VSSA, drew about 60 uA from each latch node for a few hundred picoseconds. The first reset PMOS (W = 0.84 um, L = 0.25 um) let OP and ON fall to 0.7 V while still in reset, so the cross-coupled PMOS regenerated during reset and decided against a 100 mV input at tt, cm = 1. The reset PMOS is now W = 1.5 um, L = 0.15 um. It is on while CLK is low, so the leakage rule for off PMOS does not apply to it.

### Slow fall of the losing node with the foot on the split only

With the latch's NMOS foot opened only by the split detectors, the losing node fell on the preamplifier's common current alone after the PMOS pair had regenerated. At ff_hot, cm = 0 that current is about 1.3 uA and the 1 mV delay was 16.4 ns (delay bench). The foot now also opens on a delayed phase, four L = 0.8 um inverters after the reset release, and the worst 1 mV delay over four corners and three common modes is 8.2 ns (delay bench, ss_cold, cm = 1).

### Bias-line steps at switch-on

With 1 to 2 pF on each bias line, NB stepped 40 mV, NC 36 mV, PB 29 mV and PC 22 mV at the rising edge (delay bench, tt). The hold capacitors were raised to about 15, 7, 9 and 3.6 pF (one MOS device a line), which brought the steps to 11.4 mV or less (delay bench, four corners, 11 cm), and NB's then to 18 pF. The PB line then takes 1.5 ms to settle within 10 mV from power-up, since its 7 nA branch slews the 9 pF (bias study, tt, ss_cold and ff_hot).

### Off-current after the split

With the sources and sinks unswitched, each pair's common source floats once its tail switch opens, and the pair keeps conducting in weak inversion from a held fold or summing node into it (about 150 fF with the pair's gate). The long sources and sinks also recharge their channels once the cascode path is cut. That draws a decaying current of 10.3 to 16.4 % of the evaluation current 5 ns after the split (preamp_current bench, four corners). These changes were tried, each on the schematic:

- Shorter source and sink units (L = 3 and 4 um, then L = 2 um) left it at 11.7 and 17.9 % at tt.
- Drain-side switches on sources and sinks cut it to 3.75 % at tt, but F and S then floated through the clock-low half and the decisions followed the last one (trip points beyond +-25 mV at every corner, delay bench).
- Source-side switches on the tails, sources and sinks let the floating inner nodes swing past the rails at the rising edge (the NMOS pair's common source to 2.6 V at tt) and left 0.5 uA in the supplies with the clock low.
- Switches in the pairs' drains (an lvt PMOS of W = 2 um, L = 1 um on the NMOS side, since a pfet_01v8 could not pass the fold node at ss_hot) left no supply path to the common sources and cut it to 0.6 to 1.2 % at the four corners, with 1.4 % once the sources were also made shorter. The pairs' floating drains then carried the last decision, and the trip points moved beyond +-10 mV (delay bench, tt, ss_hot and ff_hot).

The unswitched version stands, and preamp_off stays open. With the smaller pair and tail units that meet the kickback row (below), the common sources carry less charge and the off-current fell to 3.0 to 6.2 % (preamp_current bench, four corners, CI run of 2026-12-25).

### Offset set by the latch

The preamplifier alone, with its latch nodes held, has an offset sigma of 1.5 to 2.6 mV over cm at tt (20 mismatch samples, operating point). The whole comparator gave 20.0 to 23.6 mV over the five cm at tt (offset bench, 24 to 30 samples a cm, some samples beyond the +-60 mV search). The preamplifier's differential current integrates on the latch nodes (about 40 fF each) only until the NMOS foot opens on its delayed phase, about 1.5 ns after the reset release at tt, which gives a gain of roughly gm x 1.5 ns / 40 fF, near 1, so the latch's own mismatch sets the offset. Three latches were tried:

- The first latch (lvt PMOS W = 1 um, L = 0.35 um, foot on the split alone) gave 27 mV at cm = 1, with the weak reset of the note above.
- The larger latch (lvt PMOS W = 2 um, L = 1 um, NMOS W = 0.84 um, L = 0.5 um) with the delayed foot gave the 20 to 24 mV above.
- The larger latch with the foot on the split alone gave 4.6 mV at cm = 0.5 (10 samples), but the losing node then falls on the preamplifier's common current alone, and the 1 mV delay reached 17 to 34 ns at cm = 0 (delay bench; 12.9 to 33.8 ns with a smaller lvt PMOS of W = 1 um, L = 0.5 um), against the 15 ns limit.

A latch that integrates for longer before its foot opens needs either more preamplifier current or a fallback phase several nanoseconds later, and each stage of such a delay costs about 0.2 uW against the 0.4 uW left in the power row. That is not built, and the offset row stays open.

### Foot opened by a common-mode trigger

The fixed foot phase was replaced by a trigger on the latch nodes, so that the preamplifier's current integrates until the nodes have fallen by a set amount. At the old foot phase, 1.34 ns after a release 1.53 ns after EN, OP and ON stood at 1.53 V and carried 0.67 mV for 1 mV at the input, a gain of about 0.7 (decision study, tt, cm = 0.5). A static skewed NAND of OP and ON (lvt PMOS against NMOS stacks) fired only at 0.84 to 0.98 V, because its NMOS, driven near VDDD, outran the PMOS, and it drew 5 to 14 uA from VDDD while the nodes crossed. A dynamic node, pulled low through the reset and pulled up by lvt PMOS gated by OP and ON, fired at a 0.5 to 0.7 V fall at tt. It gave 3.7 mV at cm = 0.5 and 5.0 to 6.0 mV at cm = 1 (offset study, tt, 9 to 15 samples, one decision from the operating point), but the lvt threshold moves from 0.42 V at tt to 0.67 V at ss_cold, so the 1 mV delay reached 16.1 to 16.8 ns at ss_cold, cm = 0 (decision study). With the preamplifier's mismatch removed the latch contributed 2.0 mV at cm = 1, and with the latch's removed the preamplifier contributed 4.4 mV. None of these was kept.

### Preamplifier transient in the integrated offset

The preamplifier's differential current reaches half its final value only 3 to 4 ns after the clock edge, and 5 to 8 ns at ss_cold, while the common current on OP and ON is 6.5 uA 2 ns after the edge against 2.5 uA settled (held latch nodes, tt, cm = 0.5). A reset released 1.5 ns after EN therefore integrates the mismatch of the switch-on transient. With the latch mismatch-free, the preamplifier gave 4.4 mV at cm = 1 with the present release, 3.0 mV with two more chain stages and 2.5 mV with four (offset study, tt, 15 samples). Two more stages with the dynamic trigger gave 3.65 mV at cm = 1 in the study and 4.83 mV on the offset bench (tt, cm = 1, 9 samples, the bench of that day), but 17.3 ns at ss_cold, cm = 0 (decision study), where the common current is about 1.6 uA on some 20 fF, of which only about 9 fF is the latch's. A preamplifier with twice the NMOS tail current gave 2.97 mV at cm = 1 with the same latch (scratch copy, offset study), and with 12 sink units a side as well, 4.25 mV and 13.1 ns at ss_cold, cm = 0; its power was not run. The row stays open until the preamplifier gives more differential current, settled earlier, for its common current.

### Later regeneration of the latch PMOS

Cross-coupled PMOS that regenerate later leave the decision to the NMOS pair when the foot opens, at about a third of the input-referred gain (trip shift per mV at one NMOS gate 0.23 to 0.39 at cm = 1, tt). Longer lvt PMOS (W = 2 to 4 um, L = 2 um) raised the latch's node capacitance to 15 to 22 fF, and the 1 mV delay reached 16.9 to 20.8 ns at tt and 23.5 to 26.4 ns at ss_cold, cm = 0 (decision study). A pfet_01v8 pair moved the latch's metastable level below the split detectors' trip point, and at a tie both LP and LN fell (decision study, tt, cm = 0.5). PMOS sources on HOLD, off until the foot opens, gave 16.3 to 17.3 ns at ss_cold, cm = 0, and 5.7 mV at cm = 1 with an NMOS pair of W = 4 um, L = 1 um. An equalizer between OP and ON, opened two stages after the reset, gave 4.8 mV with 16.7 ns, or 7.0 mV with 14.8 ns. None was kept.

### Kickback of the larger pairs

The pairs were four units of 8 um2 each a side, for offset. At the rising edge the PMOS pair's common source stepped 0.27 V at vcm = 0.2 V and the NMOS pair's 0.16 V at 1.6 V, and the pins kicked 10.8 and 16.9 mV (kickback bench, tt). A transient study at tt found the cause. While EN is low the tail's drain-side switch is open, the tail pulls its drain node (TN, TP) to the rail with its long channel in triode, and the pair, still conducting weakly, lets its common source drift (SN from 0.98 to 1.14 V at 1.6 V). When the switch closes, TN dumps its charge into SN, which undershoots to 0.886 V within 0.4 ns before settling at 0.98 V, and the pins take the pair's gate charge with that step (14.9 fC on one side of the NMOS pair). The pairs and tails are now small units (below), and the attempts on the way follow.

### Tail switches on the source side

With the tails' switches moved between each tail and its rail, the kick fell to 1.8 mV at 0.2 V and 8.1 mV at 1.6 V (kickback bench, tt). But each tail's channel formed at the rising edge from its drain, the common source. SP fell from 0.74 V to -0.2 V and SN rose from 1.10 to 1.30 V, which cut both pairs off for the first 5 ns of evaluation. The switches stay on the drain side.

### Tail drain nodes held on capacitors

With a switch on each side of the tail and 1 pF on TN and TP (nfet W = 10 um, L = 12 um), the tail drain nodes kept their working level through the clock-low half. The kick rose to 19.3 mV at 0.2 V and 39.5 mV at 1.6 V (kickback bench, tt). At each edge the tail's forming channel took charge from the held node, which sat 50 to 130 mV below its working level, and the pair then ran overdriven for over 5 ns to recharge it (SN 0.90 against 0.98 V). The second switches and capacitors were removed.

### Cancellation devices on the tail drain nodes

An lvt device of W = L = 1 um on each input, with source and drain on TN (NMOS) or TP (PMOS), added an opposite step at the edge. The peak after 3 ns fell from 11.2 to 7.1 mV at 1.6 V but rose from 8.1 to 10.0 mV at 0.6 V, and the edge peak rose from 16.9 to 18.5 mV (kickback bench, tt). The devices' own capacitance adds to the charge that the tail node dumps into the common source, and that charge reaches the pins through the pair's gate, so the devices cancel little of their own step. They were removed.

### Short tails with the large pairs

Tails of W = 1 um units (NMOS 4 x L 4 um, PMOS 4 x L 3 um) on the long-L bias lines brought the kick to 3.9 mV at 0.2 V and 7.2 mV at 1.6 V (kickback bench, tt). But the trip points after a full-scale history lay beyond +-10 mV at cm 0.5 and 1 (delay bench, tt). Against their long-L reference the short units carried 0.76 times (NMOS) and 1.41 times (PMOS) the unit current (unit study, tt), so the PMOS tail's 3 uA exceeded the 2.5 uA that the sinks leave after the sources, and SN came down slowly on the smaller NMOS tail.

### Smaller NMOS pair alone

With the NMOS pair at 4 x W 2 L 1 um and the long tails kept, the kick at 1.6 V fell only from 16.9 to 10.4 mV (kickback bench, tt). Once the pair's gate capacitance is most of SN's, the charge that TN dumps into SN reaches the pins whatever the pair's size, so the tails had to shrink with the pairs.

### Tail dump too small at mid-rail

With an NMOS tail of 5 x W 0.75 L 3 and the 4 x W 2 L 1 NMOS pair, the kick fell to 3.5 mV at 1.6 V, but at cm = 0.5 the trip points after the two histories lay 1.37 mV apart and a 1 mV decision was not made (delay bench, tt). At vcm 0.9 V TN rises only 0.3 V, and its dump no longer brings SN to its working level before the reset is released. With 1 um2 NMOS units and the old PMOS pair, both tails reduced, the kick was at most 2.74 mV over four corners, but the memory row read -0.107 mV at tt, cm = 0. A larger PMOS tail (4 x W 0.8 L 4) brought the memory row to -0.02 mV but the kick at 0.2 V to 3.55 mV (tt) and 4.25 mV (ff_hot), which led to halving the PMOS pair's unit area.

### PMOS tail too small for the latch's offset

Three PMOS tail units of W 0.75 L 3 kept the kick at 0.2 V to 2.1 mV (kickback bench, ff_hot), and the delay and memory rows were met. But the comparator's offset at cm = 0 widened: 3 of 10 samples fell beyond the +-60 mV search (one seed), and sigma was 28.8 against 19.5 mV (another seed) (offset bench of that day, tt). SP settled more slowly, so less of the latch's offset was divided down before the foot opened. Four units of W 0.8 L 4 gave 15.3 and 20.6 mV for the two seeds at cm = 0, for a kick of 3.98 mV (ff_hot, 0.2 V), and were kept.

### The pairs' own offset against kickback

Pair area sets both the kick and the pairs' own offset. With 1 um2 NMOS units and 3.9 um2 PMOS units, the preamplifier alone has an offset sigma of 4.3 mV at cm = 0 and 4.1 mV at cm = 1, against 2.9 and 1.6 mV with the old pairs (20 samples, operating point, latch nodes held at 1.2 V, tt), above the 2.5 mV share that the plan gives the pairs. NMOS units of 1.44 um2 gave 3.4 mV at cm = 1 with a kick of 3.7 mV at 1.6 V (ss_hot), not run at every corner. The kickback row is met with the small units, and the offset row, already set by the latch, stays open. Meeting both rows needs another measure against the kick than pair area.

## Layout: long rows beyond a tap's latch-up reach

The revision-2 preamplifier has rows some 50 um long (sinks of L = 8 um, sources of L = 6 um), with taps at their ends and in the ring only. Magic's LU.2 and LU.3 found source and drain regions in the middle of the tail, NMOS pair, PMOS pair and source rows more than 15 um from a tap. Two substrate tap stripes now run across the block, below and above the NMOS tail row, joined to the VSSA ring, and a well tap stripe on VDDA between the PMOS pair and PMOS tail rows.

## Layout: a well tap stripe wider than its n-well

The first well tap stripe spanned the widest row of the block, an NMOS sink row, and so stood out of the n-well of the narrower PMOS rows (diff/tap.10 and nwell.2a in Magic). It now spans the PMOS rows alone.

## Layout: stripe vias beside the ring's

The substrate stripe's first via1 stood 0.3 um from the via1 that joins the ring to the VSSA track (via.2). The stripe's vias now start 1 um inside its ends.

## Bench: the bias cell listed with no layout

signoff/core.toml first listed the bias cell and the SR latch, which its deck needs beside the core, as cells with no layout. signoff then took the decide row as met on the schematic only and failed it ("bias, srlatch has no layout yet"). The deck now includes both from build/netlist/bias_srlatch.spice, which make writes from their xschem netlists, and only the core and its four leaves are listed.

## Layout: the extracted core decided one way at ff_hot

With the channels packed and the preamplifier narrowed, the core_decide bench on the extracted core gave all six decisions high at ff_hot, at +-5 mV and also at +-10 mV (+-20 mV decided right); tt, ss_cold and ss_hot and the schematic at ff_hot were right. At ff_hot the latch is released when the preamplifier has built little signal, and OP and ON took unequal kicks: OP's metal 3 riser ran beside that of D5, a reset-delay node that switches just before the release, and ON's beside that of HOLD (1.5 fF each); packed tracks gave OP and ON different neighbours, so CLKR coupled 1.3 fF into OP against 0.9 fF into ON; and S1's tracks spanned whole sink rows against S2's short ones (59 against 36 fF of wiring). Moving D5 and HOLD away alone turned every decision low. The layout script now gives matched nets equal track spans, keeps the listed order in the channels that hold OP and ON and in the preamplifier's (mirror orders, switching nets beyond both, so that the stubs of OP and ON cross the same tracks), runs the supply risers beside OP's and ON's through the whole latch, and puts CLKR's riser on the axis. OP and ON now differ by 0.1 fF towards CLKR, and at ff_hot the extracted core decides right at +-2 mV and not yet at +-1 mV (core_decide deck at smaller steps, ngspice on the extracted core).

## Simulation: the benches on the extracted core are too slow for CI

signoff stopped the first run of the function bench on the extracted core at its default limit of ten minutes (ngspice exit code -15). The extracted core holds 263 devices, since every finger and dummy of the layout is a device of its own, against 145 in the schematic, and 600 wiring capacitors: the first 3 us of the function bench took 92 s against 43 s on the schematic, the idle bench 29 s against 9 s (tt, one run each), and the whole function bench 15 minutes at tt on a busy machine. At that rate the 150 offset samples and 44 delay points alone would take over two hours on 8 cores, past CI's time. signoff/olocomparator.toml therefore still simulates the schematic leaves with their estimated wire loads. The drawn core is signed off by signoff/core.toml (DRC, LVS and its decide row on the extracted netlist at the four corners), and the function bench was run once on the extracted core (0 errors at tt, least judged difference 6.37 mV). The rows of olocomparator.toml on the extracted core stand in signoff/pending.

## Layout: the delay chains' wiring on the extracted core

To run the whole circuit on the drawn core within CI's time, the core was also simulated as its 145 schematic devices with the 600 wiring capacitors of Magic's extraction (1.6 times the schematic's run time on the idle bench, against three to five times for Magic's own netlist). The delay bench at tt, cm = 0.5 then gave a reset release 6.3 ns after EN, against 1.5 ns on the schematic, and a 1 mV delay of 17.8 ns, over the 15 ns limit. The nodes of the reset-delay and foot-phase chains carry 15 to 20 fF of wiring each in the drawn latch, against about 5 fF of gates, so each L = 0.8 um stage runs four times slower. Chain devices three times wider gave a release at 3.5 ns and a delay of 13.3 ns at tt, but the memory row then read 0.18 mV, and the chains' switched capacitance would add several microwatts at 10 MHz. The chains need shorter routes in the layout rather than stronger devices. Neither change was kept: the whole-circuit rows stay on the schematic, and their run on the drawn core stands in signoff/pending.

## Bench: the offset measured after a long clock-low half

The offset bench judged one decision 340 ns after a full-scale one, from a search over +-60 mV of 20 runs a sample, and took 45 s of one core a sample. Swept by 2 mV steps on one mismatch sample at tt, cm = 0.5, with the input held and the clock at 10 MHz, the first decision from the operating point tripped near -17 mV and every later one near -5 mV, while the history bench gave -9.7 mV. The first decision starts with the common sources and bias lines at rest, and the decision after 340 ns of clock-low with them further from their levels in running; a column at its trip point sees neither. The bench now judges the second of two decisions at 10 MHz with the input held, in 9 runs a sample (0.23 mV steps, about 25 s of one core), and the trip points after either history stay with the delay bench, whose second search now runs only 0.31 mV either side of the first.

## Bench: a loop count fixed when the enclosing loop was read

The delay bench's second trip-point search, meant to take 6 halvings over +-0.31 mV, took 9, as many as the first: ngspice substitutes a variable in the head of a `repeat` when the enclosing `foreach` is first read, not when the `repeat` runs, so the count set for the second history never reached it. A run with the window forced below the two trip points' distance showed it (tt, cm = 0.2). The same run found that the edge test `abs(trip) > 0.996 x range` cannot fire after fewer than 8 halvings, and that `pow` is no function of ngspice's control language. The search state is now held in vectors of the const plot, updated only after each run's plot is destroyed, and a trip point is refused when it lies in the outermost step of its range. With the window forced to 0.5 uV the bench now prints the error and no memory figure, and with a 5 mV range the offset bench refuses a mismatch sample whose trip point is at 24 mV (tt, cm = 0.5).

## Bench: trip-search steps read before the latch had split

One include for the offset and delay searches was tried, with the offset bench's test that the judged decision has split (LP against LN) applied to the delay bench's searches too. In the CI run of that change, 4 of the 44 delay points (tt, cm = 0.5; ss_hot, cm = 0 to 0.2) had a search step, a few microvolts from the trip point, whose decision had not split 49 ns after the edge, so delay and memory gave no figure there. The delay bench as it stands reads Q at such a step, which still holds the history decision, and takes that as the step's answer. The change was reverted for want of time. Fix, with the drawn core: benches/bisect.ctl now serves both searches and takes a step whose decision had not split as a tie at the trip point, since either half then holds the trip point at its edge; both benches print the count of such steps (unresolved_steps), and refuse only a trip point in the outermost step. On the drawn core at tt, cm = 0.5, the delay bench gave the same trip points, memory and delay as before the change with one such step, and the offset bench the same trip point (`signoff sim`, one run each).

## The whole circuit on the drawn core

signoff/olocomparator.toml now simulates the drawn core in place of its four leaves, as the project's own extracted netlist (scripts/lumped_core.py: the schematic's devices under their dotted names, with the drawn junction areas and perimeters and every wiring capacitor of Magic's extraction). On the delay bench at tt, cm = 0.5 it agreed with Magic's own netlist within 0.03 % on the delay and 5 uV on the trip point, and ran in 48 s against 79 s (one thread each). The notes below are the runs that brought the drawn core there; unless a note says otherwise, the figures are from `signoff sim` at tt, cm = 0.5 on that netlist.

### Summing nodes with unequal diffusions

Magic's netlist gave S1 14.7 um2 of drain diffusion against 11.8 um2 on S2, D1 4.9 against 3.8 and G1 1.5 against 0.9, and the drawn core a systematic offset of 7.0 mV. Each sink row was one island K1 K2 K2 K1, whose ends (S1) are two strips and whose middle (S2) is one shared strip; the cascodes and PMOS cascodes had single fingers of one side only. Equalizing those capacitances in the netlist moved the offset to 4.5 mV. The sink rows are now two islands, K1 K2 and K2 K1, and the cascodes and PMOS cascodes are placed so that each side has as many strips of each net: S, D, F and G now have equal junctions on both sides.

### Switching nets beside one side's tracks

The remaining offset came from couplings of about 0.2 to 1 fF between one side's preamplifier nodes and nets that step when EN rises: the tail node TN two tracks from S1 gave 0.79 fF against 0.08 fF to S2, SN and SP took 0.2 to 0.4 fF more to one side through the stubs that cross them, and D1 took 0.9 fF more of S1 than D2 of S2. Symmetrizing all of the preamplifier's signal couplings in the netlist took the offset to -0.7 mV, symmetrizing the quiet ones (to supplies and bias lines) changed nothing, and symmetrizing the S-to-D couplings alone, or those to SN and SP alone, moved it by about 1 mV each: the drawn core has about 1 mV of offset for each femtofarad of unequal coupling to a switching net. The channels now hold the matched nets in mirrored order, SN, SP and TN at the far edge of their channels behind a rail track, so that no matched stub crosses them, the row of tail and switches mirrored about the axis, SN and SP on two risers each, one either side, and ENB one track away from F1. Offset 7.0, then 3.6 mV (second decision at 10 MHz); the stubs of the far side still cross more tracks than the near side's, which a mirrored order cannot avoid.

### Delay chains on long routes

With the reset-delay and foot-phase chains in the latch's outer rows, each chain node ran a riser through the whole latch and tracks across it (11 to 17 fF of wiring a node against about 6 fF of gates): the reset release came 6.3 ns after EN and the 1 mV delay was 17.3 ns at tt. The chains now stand in an NMOS and a PMOS row of their own, drawn alike so that they share one gate channel, at the top of the latch, each node a short riser beside its stage (3.6 to 4.5 fF); risers less than 0.7 um apart are allowed where they stand 0.3 um apart in y, so that the chain's risers can share x with the latch's. Delay 10.9 ns at tt with the five- and four-stage chains.

### Chain length retimed on the drawn wiring

Three reset stages and two foot stages release the latch 1.46 ns after EN at tt and 2.16 ns at ss_cold (the plan asks 2 to 3 ns there) and give a worst 1 mV delay of 13.9 ns at ss_cold, cm = 0.5 (full run of olocomparator.toml on the drawn core). On the schematic the same chain releases at 0.79 ns, and there the offset sigma at tt, cm = 0.5 grew to 42.5 mV (28 of 30 samples inside +-120 mV; `signoff sim --schematic`), against 10.7 to 19.0 mV with the five-stage chain: an early release leaves the decision to the latch. Four reset stages and two foot stages on the drawn core were tried and dropped: the nominal trip point left +-40 mV and 13 of 30 offset samples left +-120 mV. The offset row stays missed (sigma 14.3 to 37.8 mV over the five cm on the drawn core, CI run of 2026-12-26).

### OP and ON over the preamplifier

Shifting the blocks above the preamplifier, after the latch narrowed, put OP's drop over the preamplifier's interior and ON's at its edge: OP carried 22.4 fF of wiring against 20.3 fF, and inputs of +50 mV and -50 mV both decided ON low. The latch now stands where its OP and ON drops have alike surroundings (19.8 against 20.4 fF).

### First decision after a clock stop

In the CI run of 2026-12-26 the function bench on the drawn core gave one wrong decision at tt, the first after its 50 us clock-low hold, at +15 mV (Q low), and two each at ss_hot and ff_hot: that one again, and the very first decision from the operating point, wrong at 249 and 308 mV; ss_cold had none. After 340 ns of clock-low the trip point lies about 6 mV from where it lies at 10 MHz (9.9 mV on the delay bench against 3.6 mV on the offset bench, nominal core); after 50 us further still. While EN is low the pairs' common sources SN and SP float and drift through the pairs towards a level set by the stop's length, and their step at EN reaches the two sides unequally. On the schematic, mismatch alone already moved the first decision from the operating point by up to 12 mV on one sample. The trip-point benches now start with a decision at 10 ns, so that the history decision is not the first from the operating point. A run of the function bench's first 360 ns at ff_hot on the drawn core shows the mechanism of the first decision (`signoff sim` of a copy of the bench that saves the inner nodes): from the operating point SP stands at 0.18 V and SN at 0.36 V, since while EN is low the PMOS pair leaks into the summing nodes that the sinks hold at VSSA, and SP sinks with the length of the stop. At EN the PMOS tail must lift SP by 0.45 V before its pair conducts, which takes longer than the reset release 1.1 ns after EN, so with +249 mV at the input S1 and S2 stood within 2 mV of each other (0.233 and 0.235 V) 4 ns after the edge, and the latch decided on the drawn core's asymmetries. At the next edge, 50 ns of stop later, SP started from 0.42 V and S1 and S2 stood 56 mV apart 5 ns after the edge. Not fixed: SP and SN need a level near their running one while EN is low (a weak path that keeps them from sinking, or a precharge that the kickback row allows), which the schematic needs as well, where mismatch alone moved the first decision by up to 12 mV.

### Power of the drawn wiring

The power bench on the drawn core gave 18.5 uW at tt (VDDA 3.8, VDDD 13.8, bias 0.9 uW), against 11.02 uW on the schematic with estimated loads. The nets that switch each cycle carry about 185 fF of wiring in all: CLKI and its inverse 19 fF, EN and ENB 26 fF (drops across the preamplifier to its tail and switch rows), the chains and foot control 60 fF, OP or ON 20 fF, LP or LN 23 fF. 185 fF at 1.8 V and 10 MHz is 6 uW. Not fixed: a floorplan that brings the latch and power control beside the preamplifier's switch rows is the remedy.

### Multi-finger devices binned by their total width

ngspice chose the model bin of the test mux's W = 24 um, nf = 24 PMOS from its whole width (vth0 -0.897 V against -0.759 V for one 1 um finger), which put the schematic's clock-low current through the mux 0.2 nA off Magic's finger-by-finger netlist. Both configurations now set wnflag=1, which bins each device by its finger width.

## The model, the tally and its flow

### Fit: a sweep that covered only the middle of the transition

The first cut of the probit fit accepted a sweep that never reached the tails of the transition and returned an offset of 51 mV with a standard error of 289 mV from it. The fit now refuses a sweep whose noise standard error exceeds half the noise, as well as sweeps with no tally below or above half, a single input, or highs that fall as the input rises.

### Fit tests: a swapped offset sign passed centred sweeps

With every test sweep centred on its offset, a scratch copy of the fit with the offset's sign swapped still passed the tests. The test sweeps now sit off-centre, and that copy fails them.

### Flow: the placer's threads on a loaded machine

With eight threads, one placement step of the tally took 16 s instead of 0.2 s while other runs held the cores, since the placer's idle threads spin. The flow runs on one thread (NUM_CORES = 1), which suits a block of about 85 cells.

### Gate-level run: flops at zero delay without UNIT_DELAY

The kit's cell models, read without UNIT_DELAY, only draw a warning from Icarus and run the flops at zero delay, which races the bench's own edges. flow/tally.sh always defines it.

### Planted fault: the swapped test pins do not reach the drawn core

The patch of swapped_test_pins changes blocks/testmux.spice, and its build remakes the schematic netlists only. The whole circuit now simulates the drawn core's lumped netlist, which that build does not remake, so the fault would not reach the simulation even once function_tt is met. It stays pending with that reason. Fix: with revision 3 on the schematic the whole circuit simulates the leaves' netlists again, which the fault's build remakes, and function_tt is met; the crosswise pins gave 8 wrong decisions at tt (signoff run --only faults, 2026-12-26), so the fault is caught and no longer pending.

## Preamplifier revision 3

The notes below were met while the first cut of revision 3's preamplifier and bias cell was built, on the schematic with
the revision-2 latch and power control, unless a note says otherwise.

### Fold and source nodes slower than their rule: the devices' own channel charge

Sinks of W 0.42 L 5.2 and sources of W 1 L 4, sized for a 1 mV offset share at the revision-2 currents (sinks 5.8 uA,
sources 2.7 uA a side), left F1 and F2 rising towards VDDA for about 10 ns after EN fell, and preamp_off read 8.3 % at
tt (preamp_current, 2026-12-26): in triode a source's own channel charge sits on its drain, so tau = C x Vov / (2 I)
becomes about L^2 / (2 mu Vov), 2 ns for a PMOS of L = 4 whatever its width. One PMOS cascode unit in place of two
made it 9.3 %. Since the offset share at a given current sets L, not the area, every current was raised about 2.4
times (tails 6 to 7 uA, sources 6.4 uA, sinks 15 uA a side) and L cut to 3.1 (NMOS) and 2.4 um (PMOS), with each
NMOS unit on a two-unit NB diode: preamp_off 3.3 % at tt, 4.1 % at ss_cold, 5.5 % at ss_hot. F1 and F2 still decay
with tau 1.9 ns (transient study, tt, cm = 0.5), and SN carries 0.89 fF/uA against 0.6. Not fixed.

### Summing nodes overshooting, or the cascodes pulling OP, at the EN edge

The sinks hold S1 at VSSA while EN is low, so at the edge S1 must rise by its working level, about 0.3 V on some 30 fF.
Whatever G1, F1 and D1 do not bring, the NMOS cascode takes from OP: with a latch-side switch as wide as the fold
switch the common-mode charge taken from OP and ON before t50 was 4.3 to 5.3 fC (settling study, tt). A fold switch
twice as wide and a narrow latch-side switch (W 0.42 L 0.3) cut it to 1.2 to 1.9 fC, but G1 and F1 then overshoot S1
to 0.55 V and delay t50 to 3.8 ns at cm = 0; one PMOS cascode unit instead gave t50 2.3 ns and 5.4 to 7.7 fC. The
fold side's charge and S1's have to be sized together; in the first cut they give 0.21 to 1.00 fC and t50 0.67 to
1.16 ns (settling bench, tt).

### Latch-side switch on the cascode's source side: memory of the last decision

With the switch between the NMOS cascode's source D1 and S1, no node discharged while EN is low meets OP at the edge
(0.21 to 1.00 fC before t50, settling bench, tt), but the decided latch node pulls its own D to VSSD through the
cascode until the clock falls, and D then rises into the cascode's cut-off for only the clock-low half, while the
other side's D has risen since the split. The two sides start the next decision apart, and the memory row read
-0.77 mV at tt, cm = 0.5 (delay bench, limit 0.1 mV, with NC 70 mV below its present level). With the switch back on
the drain side, as in revision 2, memory read -0.005 mV but the common-mode charge was 30 to 33 fC (settling bench,
tt). With the revision-3 latch merged, memory still read -0.112 to -0.044 mV (delay bench, tt, 2026-12-26; three cm
outside), and a transient study of the delay bench's conditions at vd = 0 showed D1 - D2 = -4.31 mV at the edge after
a high decision and +4.31 mV after a low one, 0.75 mV apart on OP and ON at the trigger (tt, cm = 0).
Fix: three minimum switches in series from D1 to D2, gated by OP, ENB and ON. They conduct only while EN is low and
both latch nodes are high, that is in reset, so the two D nodes rise together into the cascodes' cut-off from the
clock's fall; while the latch holds a decision one of them is off, so there is no path from ON to OP, and in
evaluation the ENB switch keeps D1 and D2 apart. D1 - D2 at the edge became 0.000 mV, and memory -0.015 to -0.005 mV at
tt, ss_cold, ss_hot and ff_hot (delay bench, 2026-12-26); the rest is the inputs' own settling, 6 uV at cm = 0.

### The D-node equaliser: a reset switch in the signal path

The equaliser above ties D1 to D2, two nodes that carry the signal current in evaluation, whenever the latch is in
reset: it is a reset switch in the preamplifier's signal path, which the specification excludes, and it was taken
out again. With the revision-3 latch the latch-side switch went back to the cascode's drain side (between D1 and OP,
the cascode's source on S1), as in revision 2: D1 is then pulled to S1's level through the cascode every cycle,
whatever the last decision, and the charge that D1 takes at the EN edge comes from VDDD through the latch's reset,
which the long release stage still holds on (Latch revision 3, below). Memory read -0.015 to -0.005 mV and the trip
point 0.002 mV at all 11 cm at tt and at ss_cold, with delay 7.06 and 9.28 ns (delay bench, 2026-12-26). The cost is
N12's rule taken literally: a node discharged while EN is low meets OP and ON at the edge, held only by the reset's
timing; the delay bench's signal-free fraction is the figure that shows how much of it reaches the trigger.

### A third hold unit on NC against the offset

With the latch-side switches on the cascodes' drain side, NC stepped 12.0 mV at switch-on at ff_hot (delay bench,
2026-12-26), over the 10 mV the bias cell is held to. A third 10 um x 10 um unit on NC brought it to 8.8 mV, and
every row held, but the offset sigma rose from 5.19, 4.22, 3.33, 4.74 and 5.08 mV to 5.14, 4.67, 4.22, 5.71 and 6.10 mV
at cm = 0, 0.25, 0.5, 0.75 and 1 (offset bench, tt, 30 samples: the single-bench run with two units, and the CI run of
2026-12-26 with three). The cascodes' gate takes D1's and D2's charge at the edge, and NC's step seems to help the NMOS
cascodes settle the summing nodes sooner; not studied further. The offset row weighs more than the step aim, so NC
keeps two units and its step stays over 10 mV at ff_hot (open).

### Early EN fall at ss_hot

With 9 to 10 uA of fixed pull on each latch node at balance (sinks less sources), the revision-2 latch's split
detectors fired on the common-mode fall before OP and ON had split at ss_hot: EN fell up to 0.58 ns before the split
in three of twelve cycles (preamp_current, ss_hot). With the revision-3 latch and the D-node equaliser it fell up to
0.72 ns early in four of twelve, at cm = 0.5 and 1 on the +-1 mV decisions (preamp_current, ss_hot, 2026-12-26): the
common mode keeps falling through the detectors' trip while a small difference regenerates, at the rate the fixed
pull and the pairs set. Attempts (preamp_current, ss_hot, 2026-12-26):
- thirteen sink units a side in place of fifteen (fixed pull at cm = 1 from about 10.7 to 8.5 uA, at cm = 0.5 from
  6.8 to 4.6 uA): cm = 0.5 now 0.25 ns after the split, cm = 1 still 0.20 and 0.27 ns before it; preamp_off 5.98 to
  6.46 %; kept (every EN fall after the split at tt, ss_cold and ff_hot, by 0.38, 0.62 and 0.27 ns or more, preamp_current;
  the settling bench's t50 at cm = 0 rose from 1.05 to 1.66 ns, tt).
- the PMOS tail steered into S1 and S2 through two lvt PMOS (W 1, L 1) gated by NC once the inputs rise above it
  (N14): cm = 1 0.13 and 0.18 ns before the split, preamp_off 7.26 %; at ss_hot NC plus an lvt threshold leaves the
  PMOS tail too little headroom for it to carry much. Taken out.
Open: at cm = 1 only the NMOS tail's half carries gm against about 8.5 uA of fixed pull; steering the idle tail needs
a gate voltage that leaves that tail headroom at ss_hot, or the detectors' trip further below the trigger's fall.

### preamp_off with the final devices

Not worked on this round beyond measuring it: 4.46 % at tt, 5.34 % at ss_cold, 6.46 % at ss_hot, 4.77 % at ff_hot
(preamp_current, 2026-12-26, thirteen sink units), VDDA the larger share in every cycle at tt; F1, F2 (tau 1.9 ns in the first cut's study) and SN (0.89 fF/uA) remain the causes named
above. One attempt aimed at it (preamp_current, tt, 2026-12-26): sources and PMOS tail units of W 1.12 L 2.24 in place
of W 1.2 L 2.4 (same W/L, so the same current on PB; the sources' offset share rises to about 1.0 mV a side, the most
allowed), for F1's and F2's tau of about L^2 / (2 mu Vov): 4.34 % against 4.46 %, EN still 0.38 ns or more after the
split. Too little for its offset cost, and not run at the other corners; taken out. Still missed, after one
attempt this round; the next lever is F1's and F2's capacitance and SN's (0.89 fF/uA), not the sources' length.

### Offset at the single-pair ends

With the revision-3 latch and preamplifier together the offset sigma is 5.19, 4.22, 3.33, 4.74 and 5.08 mV at
cm = 0, 0.25, 0.5, 0.75 and 1 (offset bench, tt, 30 samples each, 2026-12-26), against 10.7 to 19.0 mV on revision 2's
schematic: the row is met in the middle and missed by 0.08 to 0.19 mV at the ends. There only one pair's gm carries
the signal, while both the sources' and the sinks' mismatch still reach the summing nodes, and G is lowest at cm 0.7
to 1 (10.3 to 10.4 at tt, delay bench). By estimate from the kit's mismatch coefficients (not simulated), at cm = 0
the sources (W 1.2 L 2.4, 9 uA a side) give about 1.8 mV a side through the PMOS pair's 0.11 mS, more than the pair
itself; longer sources would cut it and slow F1 and F2 further (preamp_off above), and more tail current moves the
fixed pull that the detectors and the delay at the ends depend on (early EN fall). Not tried on this build; the
row stays open with the figures above.

## Latch revision 3

The latch's NMOS foot now opens on a common-mode trigger of OP and ON in place of the delay chains. The notes below were met while it was built against the revision-2 preamplifier, all on the schematic with the estimated wire loads; studies are single decisions at 1 mV either side of zero after a low history, on copies of the delay bench's deck.

### Reset released with the clock: the inrush spent the trigger

With the reset PMOS on CLKI, OP and ON fell from 1.8 V to 0.37 V within 0.2 ns of EN (study, tt, cm = 0.5): the cascode nodes D1 and D2, at VSSA while EN is low, and the summing nodes behind them take their charge from the latch nodes when the switches close. The trigger fired with no signal on OP and ON, both detectors fell, and every decision of the delay bench's search came out high. The reset is now released through one long-L stage (XMDP). At L = 0.8 um OP and ON still fell to 0.66 V, and at L = 1.2 um the trigger fired 1.2 ns after EN with a G of -0.04 at tt, cm = 0.5 and 0.79 at ss_cold, cm = 0. L = 2 um, 2.5 um and 3 um gave a G of 1.35, 4.7 and 8.1 at tt, cm = 0.5, and a split 11.4, 13.4 and 14.6 ns after the edge at ss_cold, cm = 0 (studies). L = 2.5 um is kept. The hold is a fixed delay that a preamplifier with no discharged node meeting OP or ON at the EN edge would not need.

### Integration gain set by the latch PMOS

After the reset release OP and ON fall to about an lvt threshold below VDDD and stay there while the cross-coupled PMOS carry the preamplifier's common current, and the trigger charges TRG from that plateau. At tt, cm = 0.5 the summing nodes carried 0.15 mV per mV of input 3.5 ns after EN, and OP and ON grew from 0.09 to 1.7 mV per mV over the next 1.75 ns with a time constant of about 0.6 ns, which is the PMOS pair regenerating rather than the preamplifier integrating (study, release stage at L = 2 um). The latch's own mismatch then decides: offset sigma at tt, cm = 0.5 was 16.4, 10.1 and 8.3 mV with the release stage at L = 2, 2.5 and 3 um (offset bench, 9 samples each). A trigger of W = 1 um in place of 0.42 um, with L = 3 um, fired no earlier (split 13.8 ns at ss_cold, cm = 0) and gave a G of 3.5 at tt, cm = 0.5 (study). The delay bench's G at ss_cold (27 to 92) counts that regeneration, which starts before the trigger there.

### Trigger stronger than the latch PMOS

A trigger that fires before the cross-coupled PMOS carry the common current leaves the decision to the NMOS pair. With 10 mV on one device's gate (nominal circuit, tt, cm = 0.5, revision-2 preamplifier, offset bench's search), a trigger of W = 0.42 um, L = 1 um moved the trip point by 2.3 mV for the latch PMOS and 0.5 mV for the NMOS; W = 1 um, L = 1 um by 2.1 and 0.9 mV; W = 2 um, L = 0.5 um by 0.7 and 4.0 mV, with TRG rising 0.1 V during the reset hold. Latch PMOS of W = 4 um, L = 2 um took the PMOS share down to 0.5 mV but the split to 22.6 ns after the edge at ss_cold, cm = 0 (studies). The W = 0.42 um trigger is kept.

### Signal-free fall against the common sources' drift

The delay bench takes the pairs as conducting once the common source of each pair that carries at least a fifth of the other's current is within 20 mV of its level at the trigger. With the revision-2 preamplifier SP still drifts by about 40 mV through the integration (1.40 to 1.44 V at tt, cm = 0.5), so the fraction jumps from 0.08 to 0.93 between cm = 0.2 and 0.3 at tt as the PMOS pair starts to count, and at ff_hot it exceeds 1 where the inrush's dip before the reset release is deeper than the fall at the trigger. The figure holds the preamplifier to its settling (the architecture, P2) and is not met with the revision-2 preamplifier.

### With the revision-3 preamplifier

With the latch-side switch on the cascode's source side, OP and ON stayed within 11 mV of VDDD through the reset hold, the summing nodes carried 0.8 mV per mV 2 ns after the edge (against 0.03 mV with the revision-2 preamplifier), and G at the trigger rose to 12.2 at tt, cm = 0.5 with the split 5.15 ns after the edge, 8.1 ns at ss_cold, cm = 0 (studies). The offset then follows the preamplifier at the ends: 10 mV on the gate of one of the four PMOS pair units moved the trip point by 2.5 mV at cm = 0, on a latch PMOS by 1.4 mV and on a latch NMOS by 0.5 mV (nominal circuit, tt). Offset sigma at cm = 0, 0.5 and 1 was 7.2, 4.2 and 5.2 mV with the release stage at L = 2.5 um, 7.7, 4.8 and 5.9 mV at L = 0.25 um and 7.9, 4.1 and 5.2 mV at L = 4 um (offset bench, tt, 9 samples each). Latch PMOS of W = 2 um, L = 2 um gave 7.9, 4.1 and 4.7 mV, but their lower metastable level let both detectors fall at tt, cm = 0.5 and ss_cold, cm = 1 (study), and were dropped.

With 30 samples the offset sigma is 5.51, 4.63, 3.28, 4.33 and 4.60 mV at cm = 0, 0.25, 0.5, 0.75 and 1 (offset bench, tt, 2026-12-26), so the row is missed at cm = 0 alone, where the PMOS pair works alone and its own units set most of the figure. These runs had the preamplifier's D-node equaliser, since taken out; the committed build's figures are under "Offset at the single-pair ends" above.

### Bench: a comparison in `let` taken as a redirection

In ngspice's control language `let w = (time > 400.5n) * ...` wrote a file named `400.5n)` and left the vector undefined, so the delay bench's measures found nothing. The comparisons are now written `gt`, `lt` and `ge`. The first transient stopped at 410 ns, before the trigger at ss_cold (9.7 ns after EN at cm = 0), and now runs to 420 ns.
