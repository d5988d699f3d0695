* Headroom at ss_cold (1.62 V, -40 C), figures from the delay bench on this schematic:
* NMOS pair at the top, VDDA - Vsg(XMPD) - (vcm - Vgs(XMN1)) >= Vdsat + 50 mV: Vds - Vdsat of XMN1 is 124 mV at cm = 1.
* PMOS pair at the bottom, (vcm + Vsg(XMP1)) - Vgs(XMND) >= Vsdsat + 50 mV: Vsd - Vsdsat of XMP1 is 182 mV at cm = 0.
* Handover, Vgs(XMN1) + Vsg(XMP1) + Vds(XMNT) + Vsd(XMPT) + two switch drops <= VDDA - 100 mV: the pairs overlap,
* and the differential current at 1 mV is at least 0.338 of its peak across the input range, least at 0.31 V (handover bench).
.subckt preamp VDDA VSSA INP INN NB PB EN ENB OP ON
* PMOS PAIR
XMP1 G1 INP SP VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 $ lvt for handover headroom, 10 um2 for offset
XMP2 G2 INN SP VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 $ matched to XMP1
XMPT TP PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=1 nf=48 $ 48 units of the PB diode, 1.7 to 2.6 uA; equal fingers because weak-inversion Vt moves with finger width
XMPS SP ENB TP VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 $ APC switch on the tail's drain side, drop under 20 mV
* NMOS PAIR
XMN1 H1 INP SN VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 $ lvt for handover headroom, 10 um2 for offset
XMN2 H2 INN SN VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 $ matched to XMN1
XMNS SN EN TN VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ APC switch on the tail's drain side
XMNT TN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=12 L=2 nf=2 $ 3 uA tail, six times the NB diode
* NMOS PAIR LOADS
XMPD1 H1 H1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 $ lvt diode keeps the pair's drain high; 2 um2 so its line follows a new input within the reset hold
XMPD2 H2 H2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 $ matched to XMPD1
* NMOS PAIR LOAD BLEED
XMBS1 H1 EN BL1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ APC switch of the bleed
XMBL1 BL1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 $ 1 uA keeps a load line defined when the NMOS pair is off at low common mode
XMBS2 H2 EN BL2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ matched to XMBS1
XMBL2 BL2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 $ matched to XMBL1
* FOLD MIRRORS
XMPM1 F1 H1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 $ 1:1 copy of the NMOS pair's side-1 current
XMPF1 G2 ENB F1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 $ APC switch, folds into the other side's sum
XMPM2 F2 H2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 $ matched to XMPM1
XMPF2 G1 ENB F2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 $ matched to XMPF1
* SUMMING DIODES, NO SWITCH ON THE LINE SO NO NODE KEEPS AN OLD DECISION
XMND1 G1 G1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 $ lvt diode keeps the PMOS pair's drain low; 2 um2 so its line settles within the reset hold
XMND2 G2 G2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 $ matched to XMND1
* LATCH SINKS
XMNK1 K1 G1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 $ 1:1 copy of the side-1 sum pulls OP
XMNL1 OP EN K1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ APC switch on the sink's drain
XMNK2 K2 G2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 $ matched to XMNK1
XMNL2 ON EN K2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ matched to XMNL1
.ends
