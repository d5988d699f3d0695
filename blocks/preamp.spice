* Revision 3 preamplifier on the schematic. Figures name their run (bench, corner, date); all are from the schematic
* with the estimated wire loads below and the revision-3 latch and power control, unless a line says otherwise.
*
* CURRENTS (operating point, tt): tails 6.5 uA (NMOS) and 7.9 uA (PMOS), sources 9 uA a side, sinks about 14.3 uA a
* side (thirteen units). The NMOS units (sinks, NMOS tail) are single W 0.42 L 3.1 units of the bias cell's two-unit NB
* diode, so each carries about twice IBIAS. A node pulled to its rail through a device in triode decays with
* tau = C x Vov / (2 I), and when the device's own channel charge dominates C this is about L^2 / (2 mu Vov): L = 3.1
* for the NMOS and 2.4 for the PMOS keep it near 0.8 ns, and the currents are set high enough that these L still
* hold each offset share near 1 mV a side (sinks: about 0.93 mV at cm = 0 with thirteen units, sources: 1.55 mV x
* 0.06 mS over the NMOS pair's 0.1 mS at cm = 1; estimates from the kit's mismatch coefficients, not simulated).
* Fixed pull on each latch node at balance (sinks less what the fold and the pairs bring): about 1.4 uA at cm = 0,
* 4.6 uA at cm = 0.5, 8.5 uA at cm = 1, from the operating currents above.
*
* WHOLE CIRCUIT (CI run of 2026-12-26, schematic): delay 7.06 ns at tt, 9.28 ns at ss_cold, 8.35 ns at ss_hot and
* 5.82 ns at ff_hot (worst of 11 cm); memory -0.015 to -0.005 mV and trip point within +-0.003 mV at all 44 points; no
* wrong decision at any corner (function); preamp_off 4.48 % at tt to 6.84 % at ss_hot (limit 1 %, missed); offset
* sigma 3.33 to 5.19 mV over cm at tt (limit 5 mV, missed at cm 0 and 1); power 7.62 uW at tt, VDDA 2.42 uW; kickback
* 4.06 mV at most (ff_hot). G 10.3 to 25.1 over the 11 cm at tt, lowest at cm 0.7 to 1, and the signal-free fraction
* 0.005 to 0.13 except 0.29 and 0.46 at cm 0.3 and 0.6, where a pair starts to count (delay bench, tt, single-bench
* run of 2026-12-26). Bias-line steps at switch-on: the bias cell's file.
*
* SETTLING (settling bench, tt, 2026-12-26, final devices): differential current t50 0.55 to 1.28 ns and t90 0.71 to
* 1.45 ns after the EN edge over cm 0, 0.5 and 1; the common-mode charge taken from the held OP and ON before t50 is
* 32 to 35 fC, most of it D1's and D2's at the edge, which the latch takes through its reset while the release stage
* still holds it (the latch file).
*
* OFF-TRANSITION OF EACH NODE (transient study of one +1 mV decision on the preamp_current bench's conditions, tt,
* cm = 0.5, 2026-12-26, on the first cut: fifteen sink units, revision-2 latch, NC 70 mV below the bias cell's present
* level; not run again on the final devices; split at 3.39 ns, EN falls 0.37 ns later; tau fitted from split + 2 to
* split + 4.5 ns):
*   SP   class 3, decays through the PMOS pair into cut-off, fed into VSSA: about 20 fF (from its decay rate and the
*        pair's current at split + 4.5 ns) over 36.8 uA of VSSA evaluation current, 0.54 fF/uA (target 0.6)
*   SN   class 3, decays through the NMOS pair into cut-off, fed from VDDA: about 24 fF over 26.8 uA of VDDA
*        evaluation current, 0.89 fF/uA (target 0.6: missed)
*   TP   class 2, PMOS tail in triode to VDDA, tau 0.83 ns (target 0.8)
*   TN   class 2, NMOS tail in triode to VSSA, tau 0.61 ns
*   S1, S2  class 2, sinks in triode to VSSA; within 30 mV of VSSA 2 ns after the split, tau 1.1 ns below that
*   F1, F2  class 2, sources in triode to VDDA, tau 1.9 ns (target 0.8: missed; their channel charge and the PMOS
*        cascodes' set C, and these nodes carry most of the VDDA tail)
*   G1, G2  class 2 with F1, F2 through the PMOS cascodes in triode, tau 1.7 to 1.8 ns (missed with F1, F2)
*   D1, D2  class 2 with S1, S2: once EN is low the cascode pulls D to S's level and the sinks pull S to VSSA; the
*        latch-side switch keeps a decided OP or ON off D (not run again on the final devices)
*
* COMMON SOURCES (N15), capacitance with the pair in subthreshold over the evaluation current of the supply that
* feeds it: SP 0.54 fF/uA, SN 0.89 fF/uA (target 0.6), from the first-cut study above.
*
* LATCH-SIDE SWITCH: on the cascode's drain side, between D and the latch node, as in revision 2. D is pulled to
* S's level every cycle whatever the last decision, so the two sides start each decision alike (memory above); the
* price is that D, discharged while EN is low, meets OP at the edge, and its charge is taken while the latch's reset
* still holds OP (N12 by timing, not by topology). The fold switch is wider than the latch-side one, so that G1 and
* F1, parked at VDDA, lift S1 before the cascode pulls OP.
.subckt preamp VDDA VSSA INP INN NB PB NC PC EN ENB OP ON
* PMOS PAIR
XMP1A S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ as revision 2: lvt keeps the pair on down to cm = 0 at ss_cold; four 3.9 um2 units, set by the kick at the pins
XMP1B S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP1
XMP1C S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP1
XMP1D S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP1
XMP2A S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ matched to XMP1
XMP2B S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP2
XMP2C S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP2
XMP2D S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP2
* PMOS TAIL
XMPTA TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ four units of the source unit on PB, 7.9 uA at tt; L = 2.4 keeps TP's pull to VDDA near 0.8 ns once off; TP, parked at VDDA, lifts SP at the edge
XMPTB TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of the tail
XMPTC TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of the tail
XMPTD TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of the tail
XMPS SP ENB TP VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 $ APC switch on the tail's drain side; W = 1 keeps SP's capacitance down (P3), L = 0.25 for leakage at ff_hot
* NMOS PAIR
XMN1A F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ as revision 2: lvt keeps the pair on at low cm; four 1 um2 units, set by the kick at the pins
XMN1B F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN1
XMN1C F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN1
XMN1D F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN1
XMN2A F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ matched to XMN1
XMN2B F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN2
XMN2C F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN2
XMN2D F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN2
* NMOS TAIL
XMNS SN EN TN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ APC switch on the tail's drain side; W = 1 keeps SN's capacitance down (P3)
XMNTA TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ seven sink units on NB, 6.5 uA at tt; TN, parked at VSSA, pulls SN down at the edge
XMNTB TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of the tail
XMNTC TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of the tail
XMNTD TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of the tail
XMNTE TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of the tail
XMNTF TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of the tail
XMNTG TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of the tail
* FOLDING SOURCES
XMS1A F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ four units, 9 uA at tt, above the NMOS tail; 11.5 um2 puts their offset share near 1 mV a side at cm = 1, no larger; L = 2.4 for F1's off-transition
XMS1B F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of XMS1
XMS1C F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of XMS1
XMS1D F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of XMS1
XMS2A F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ matched to XMS1
XMS2B F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of XMS2
XMS2C F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of XMS2
XMS2D F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=2.4 nf=1 $ unit of XMS2
* PMOS CASCODES AND FOLD SWITCHES
XMC1A G1 PC F1 VDDA sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.5 nf=1 $ lvt so that PC sits above ground at ss_cold; one unit sized to its 9 uA; G1 and F1, parked at VDDA, lift S1 at the edge, so that the NMOS cascode takes little from OP
XMCS1 G1 EN S1 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ APC switch below the cascode; wider than the latch-side switch, so that the fold side lifts S1 first at the edge
XMC2A G2 PC F2 VDDA sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.5 nf=1 $ matched to XMC1
XMCS2 G2 EN S2 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ matched to XMCS1
* SINKS
XMK1A S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ thirteen units, about 14.3 uA at tt; 16.9 um2 puts their offset share near 1 mV a side at cm = 0, no larger, since their channel charge loads S1; L = 3.1 for S1's off-transition
XMK1B S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1C S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1D S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1E S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1F S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1G S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1H S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1I S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1J S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1K S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1L S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK1M S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK1
XMK2A S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ matched to XMK1
XMK2B S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2C S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2D S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2E S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2F S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2G S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2H S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2I S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2J S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2K S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2L S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
XMK2M S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ unit of XMK2
* NMOS CASCODES AND LATCH-SIDE SWITCHES
XMD1A D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ lvt, three units sized to its 7 to 10 uA, W/L 12 near weak inversion for gm with 3 um2 on S1
XMD1B D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMD1
XMD1C D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMD1
XMDS1 OP EN D1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ APC switch on the cascode's drain side, so that a decided OP never reaches the cascode and D1 is pulled to S1's level every cycle, whatever the last decision; narrow, so that S1 is lifted by the fold side before the cascode pulls OP; D1's charge at the edge is taken while the latch's reset still holds OP
XMD2A D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ matched to XMD1
XMD2B D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMD2
XMD2C D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMD2
XMDS2 ON EN D2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 $ matched to XMDS1
* ESTIMATED WIRE LOADS (doc/floorplan.md)
CSP SP VDDA 1f $ common source inside the PMOS pair, switch abutted
CSN SN VSSA 1f $ common source inside the NMOS pair, switch abutted
CS1 S1 VSSA 2f $ summing node inside its rows
CS2 S2 VSSA 2f $ matched to CS1
CF1 F1 VSSA 2f $ fold node inside its rows
CF2 F2 VSSA 2f $ matched to CF1
CG1 G1 VSSA 0.5f $ cascode node, abutted
CG2 G2 VSSA 0.5f $ matched to CG1
CD1 D1 VSSA 0.5f $ cascode node, abutted
CD2 D2 VSSA 0.5f $ matched to CD1
CTP TP VDDA 0.5f $ tail to switch, abutted (own estimate)
CTN TN VSSA 0.5f $ tail to switch, abutted (own estimate)
.ends
