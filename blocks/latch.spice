* The cross-coupled NMOS reach VSSD only through the foot XMNF, whose gate is the trigger node TRG. TRG is held at VSSD
* while CLK is low and charged from VDDD through two lvt PMOS, one on OP and one on ON, once the common mode of OP and ON
* has fallen by about an lvt threshold, so that the preamplifier's current integrates on OP and ON until then. The reset
* is released through one long-L stage after EN, so that the charge that the preamplifier's cascode nodes D1 and D2
* (discharged while EN is low) take at the edge comes through the reset, and OP and ON start to fall once the
* preamplifier has settled. The
* split detectors are equal inverters with a weak PMOS, tripping under the latch's metastable level, buffered to LP and LN.
.subckt latch VDDD VSSD CLKI OP ON LP LN
* TRIGGER PHASE
XMIN CLKN CLKI VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ the trigger's phase, CLKI inverted; minimum size for its switched charge
XMIP CLKN CLKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ L = 0.25 for its leakage at ff_hot
* RESET RELEASE
XMDN RD CLKN VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ returns the reset at once when CLK falls, after the foot is off
XMDP RD CLKN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=2.5 nf=1 $ long, so that the reset holds OP and ON while the preamplifier settles after EN; L = 0.25 and 4 gave no better offset (with the preamplifier's D-node equaliser, since removed; offset bench, tt, 9 samples)
* PMOS RESET
XMR1 OP RD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 $ on while CLK is low, so minimum L
XMR2 ON RD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 $ matched to XMR1
* CROSS-COUPLED INVERTERS
XMP5 OP ON VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 $ lvt starts regeneration 0.4 to 0.65 V below VDDD; 2 um2 for the latch's share of offset
XMP6 ON OP VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 $ matched to XMP5
XMN7 OP ON FT VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 $ 0.4 um2; its mismatch reaches the input divided by the integration gain
XMN8 ON OP FT VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 $ matched to XMN7
XMNF FT TRG VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ foot, on from the trigger until the reset returns
* COMMON-MODE TRIGGER
XMTE TS CLKN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ cuts the lvt trigger devices off VDDD while CLK is low, which would otherwise stand off the full supply
XMTP TRG OP TS VDDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 $ the latch PMOS's type and length, so that the trigger's fall tracks their threshold over the corners
XMTM TRG ON TS VDDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 $ matched to XMTP, the equal load on ON
XMTR TRG CLKN VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ holds TRG and the foot off while CLK is low
* SPLIT DETECTORS
XMTN1 DP OP VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ strong NMOS against a weak PMOS keeps the trip low, 0.71 to 0.79 V over the corners
XMTP1 DP OP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ weak PMOS keeps the trip low; L = 0.25 for its leakage at ff_hot
XMBN1 LP DP VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ buffer, drives the SR latch and the APC gate
XMBP1 LP DP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ buffer, drives the SR latch and the APC gate
XMTN2 DN ON VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XMTN1
XMTP2 DN ON VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ matched to XMTP1
XMBN2 LN DN VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XMBN1
XMBP2 LN DN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ matched to XMBP1
* ESTIMATED WIRE LOADS
CCLKN CLKN VSSD 1f $ inverter to the trigger's enable and hold gates, 8 um
CRD RD VSSD 1f $ release stage to the two reset gates, 8 um
CTS TS VDDD 0.5f $ abutted source of the trigger pair
CTRG TRG VSSD 1f $ trigger drains to the foot gate, 8 um
CFT FT VSSD 0.5f $ abutted foot
CDP DP VSSD 0.5f $ detector to its buffer, abutted
CDN DN VSSD 0.5f $ matched to CDP
.ends
