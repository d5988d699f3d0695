* Headroom, Vds - Vdsat 4 ns into a 1 mV decision (delay bench, schematic):
* PMOS pair at cm = 0, vcm + Vsg(P) - V(S1) >= Vsdsat(P) + 50 mV: 637 mV over Vsdsat at ss_cold, 267 mV at ff_hot.
* NMOS pair at cm = 1, V(F1) - (vcm - Vgs(N)) >= Vdsat(N) + 50 mV: 426 mV over Vdsat at ss_cold, 108 mV at ff_hot.
* Sinks 32 mV and sources 56 mV over Vdsat at worst, over four corners and 11 cm.
* The pins take each pair's gate charge when its common source steps at the rising edge, and the step overshoots by the
* charge that the tail's drain node, parked at its rail while off, dumps into the common source. Small pair and tail
* units keep the kick at most 4.0 mV (kickback bench, four corners, schematic); smaller tails leave the common sources
* too slow at mid-rail, and the trip point then follows the last decision (delay bench, tt).
.subckt preamp VDDA VSSA INP INN NB PB NC PC EN ENB OP ON
* PMOS PAIR
XMP1A S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ lvt keeps the pair on down to cm = 0 at ss_cold; its gate charge kicks the pins, so four 3.9 um2 units
XMP1B S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP1
XMP1C S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP1
XMP1D S1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP1
XMP2A S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ matched to XMP1
XMP2B S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP2
XMP2C S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP2
XMP2D S2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ unit of XMP2
* PMOS TAIL
XMPTA TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.8 L=4 nf=1 $ four short units on PB: longer ones dump more channel charge into SP at switch-on, shorter ones settle SP slowly and leave more of the latch's offset at cm = 0
XMPTB TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.8 L=4 nf=1 $ unit of the tail
XMPTC TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.8 L=4 nf=1 $ unit of the tail
XMPTD TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.8 L=4 nf=1 $ unit of the tail
XMPS SP ENB TP VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 $ APC switch on the tail's drain side
* NMOS PAIR
XMN1A F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ lvt keeps the pair on up to cm = 1 at ss_cold; its gate charge kicks the pins, so four 1 um2 units
XMN1B F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN1
XMN1C F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN1
XMN1D F1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN1
XMN2A F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ matched to XMN1
XMN2B F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN2
XMN2C F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN2
XMN2D F2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 $ unit of XMN2
* NMOS TAIL
XMNS SN EN TN VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ APC switch on the tail's drain side
XMNTA TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.75 L=3 nf=1 $ five short units on NB, for the same reasons as the PMOS tail
XMNTB TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.75 L=3 nf=1 $ unit of the tail
XMNTC TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.75 L=3 nf=1 $ unit of the tail
XMNTD TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.75 L=3 nf=1 $ unit of the tail
XMNTE TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.75 L=3 nf=1 $ unit of the tail
* FOLDING SOURCES
XMS1A F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ five units on PB, 2.5 uA, above the NMOS tail so the PMOS cascode stays on; no switch of its own
XMS1B F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS1
XMS1C F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS1
XMS1D F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS1
XMS1E F1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS1
XMS2A F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ matched to XMS1
XMS2B F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS2
XMS2C F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS2
XMS2D F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS2
XMS2E F2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=6 nf=1 $ unit of XMS2
* PMOS CASCODES
XMC1A G1 PC F1 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.6 nf=1 $ lvt so that PC sits above ground at ss_cold
XMC1B G1 PC F1 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.6 nf=1 $ unit of XMC1
XMCS1 G1 EN S1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ APC switch below the cascode; while off, the source holds F1 at VDDA
XMC2A G2 PC F2 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.6 nf=1 $ matched to XMC1
XMC2B G2 PC F2 VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.6 nf=1 $ unit of XMC2
XMCS2 G2 EN S2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ matched to XMCS1
* SINKS
XMK1A S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ ten units on NB, about 5 uA, just above source plus PMOS tail; no switch, so it holds S1 at VSSA while off
XMK1B S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1C S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1D S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1E S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1F S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1G S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1H S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1I S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK1J S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK1
XMK2A S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ matched to XMK1
XMK2B S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2C S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2D S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2E S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2F S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2G S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2H S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2I S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
XMK2J S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ unit of XMK2
* NMOS CASCODES
XMD1A D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ lvt and wide, so that NC = NB leaves the sinks in saturation, 32 mV over Vdsat at worst (delay bench, ss_hot)
XMD1B D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD1
XMD1C D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD1
XMD1D D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD1
XMD1E D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD1
XMD1F D1 NC S1 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD1
XMDS1 OP EN D1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ APC switch, keeps a decided OP off the summing node
XMD2A D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ matched to XMD1
XMD2B D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD2
XMD2C D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD2
XMD2D D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD2
XMD2E D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD2
XMD2F D2 NC S2 VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.6 nf=1 $ unit of XMD2
XMDS2 ON EN D2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ matched to XMDS1
.ends
