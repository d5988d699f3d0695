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
* WHOLE CIRCUIT (2026-12-26):
*   memory -0.015 to -0.005 mV and trip point within +-0.003 mV at all 11 cm at tt, ss_cold, ss_hot and ff_hot (delay
*   bench, with fifteen sink units); with thirteen: the same at tt, all 11 cm, and at ff_hot, cm 0, 0.5, 1 only
*   (delay bench); ss_cold and ss_hot not run again with thirteen
*   delay 8.36 ns worst at tt (all 11 cm) and 7.03 ns at ff_hot (cm 0, 0.5, 1), both at cm 0, thirteen units; G 12.3
*   to 27.4 at tt over the 11 cm, and the delay bench's signal-free fraction up to 0.33 at cm 0.6; with fifteen units 6.59
*   (tt), 8.69 (ss_cold), 8.23 (ss_hot), 5.54 ns (ff_hot), all 11 cm; G 27.3 / 17.8 / 12.4 at cm 0 / 0.5 / 1 (tt) and
*   12.1 / 12.7 / 9.8 (ff_hot), thirteen units
*   sink margin over Vdsat 137 / 73 / 44 mV at cm 0 / 0.5 / 1 (delay bench, tt, thirteen units): short of 100 mV above
*   cm = 0.5; with fifteen units 30 to 104 mV at ss_cold and 11 to 88 mV at ff_hot, and the sources 49 mV into triode
*   at ss_cold, cm 0 to 0.3
*   preamp_off 4.46 % at tt, 5.34 % at ss_cold, 6.46 % at ss_hot, 4.77 % at ff_hot (preamp_current; limit 1 %,
*   missed); EN falls after the split in every cycle at tt (0.38 ns or more), ss_cold (0.62) and ff_hot (0.27), and
*   at ss_hot in 10 of 12 (0.20 and 0.27 ns before it at cm = 1, +1 mV and -1 mV)
*   power 7.51 uW at tt, VDDA 2.53 uW, VDDD 4.08 uW, bias 0.90 uW (power bench)
*   kickback 3.50 mV at tt, 4.14 mV at ff_hot, worst of 8 vcm (kickback bench)
*   bias-line steps at switch-on 7.9 mV at most at ff_hot and 7.2 mV at tt (delay bench, cm 0, 0.5, 1)
*
* SETTLING (settling bench, tt, 2026-12-26): differential current t50 1.66 / 1.09 / 0.82 ns and t90 1.86 / 1.25 /
* 0.92 ns after the EN edge at cm 0 / 0.5 / 1; common-mode charge taken from OP and ON before t50 0.77 / 0.49 / 0.15 fC,
* against about 1.25 fC (10 % of 0.5 V on 25 fF). With fifteen sink units t50 was 1.05 / 0.85 / 0.61 ns and the charge
* 2.39 / 2.04 / 1.19 fC: the smaller fixed pull takes less before t50 and reaches t50 later at cm = 0. Other
* corners not run.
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
*   D1, D2  isolated from VDDA and VSSA once EN is low; the decided latch node pulls its own D towards VSSD through the
*        cascode, and once both latch nodes are reset the equaliser ties D1 to D2, which rise together into the
*        cascodes' cut-off from OP and ON, that is from VDDD
*   QX1, QX2  the equaliser's inner nodes, with D1 and D2 in reset, isolated in evaluation
*
* COMMON SOURCES (N15), capacitance with the pair in subthreshold over the evaluation current of the supply that
* feeds it: SP 0.54 fF/uA, SN 0.89 fF/uA (target 0.6), from the first-cut study above.
*
* LATCH-SIDE SWITCH: on the cascode's source side, so that no node discharged while EN is low meets OP or ON; the
* fold switch is wider than the latch-side one, so that G1 and F1, parked at VDDA, lift S1 before the cascode pulls
* OP. The D-node equaliser makes the two D nodes start each decision level (memory above).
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
