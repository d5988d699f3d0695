* Pull-down: the preamplifier's folded currents are the only pull-down of OP and ON until a split detector fires;
* the NMOS halves of the cross-coupled inverters reach VSSD only through the foot XMNF, on from the split until the
* reset returns, so nothing conducts from VDDD to VSSD in reset. Split detectors: XMTN1/XMTP1 and XMTN2/XMTP2, equal
* inverters with a weak PMOS whose trip lies well under the latch's metastable level, then buffers to LP and LN.
.subckt latch VDDD VSSD CLKI OP ON LP LN
* RESET RELEASE DELAY
XMD1N D1 CLKI VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ long L and the cap below hold the reset about 5 ns into evaluation, until the fold lines settle
XMD1P D1 CLKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 $ twice the NMOS width for equal edges
XMD1C VSSD D1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 $ about 35 fF of delay load
XMD2N CLKR D1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ sharpens the slow edge, drives two reset gates and a NAND input
XMD2P CLKR D1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 $ sharpens the slow edge
* PMOS RESET
XMR1 OP CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ restores OP within the low half, holds it against the sinks for the settling delay
XMR2 ON CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ matched to XMR1
* CROSS-COUPLED INVERTERS
XMP5 OP ON VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ lvt puts the metastable level high, 0.35 um2 for an estimated latch share of offset near 1 mV
XMP6 ON OP VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ matched to XMP5
XMN7 OP ON FT VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ acts only after a detector fires, so minimum size
XMN8 ON OP FT VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XMN7
XMNF FT HOLD VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ foot, on from the split until the reset returns
* SPLIT DETECTORS
XMTN1 DP OP VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ weak PMOS puts the trip well under the metastable level
XMTP1 DP OP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ weak PMOS puts the trip well under the metastable level
XMBN1 LP DP VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ buffer, drives the SR latch and the APC gate
XMBP1 LP DP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ buffer, drives the SR latch and the APC gate
XMTN2 DN ON VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XMTN1
XMTP2 DN ON VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ matched to XMTP1
XMBN2 LN DN VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XMBN1
XMBP2 LN DN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ matched to XMBP1
* FOOT CONTROL
XMSN1 SPL LP SX VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ NAND of the detectors, high once either fired
XMSN2 SX LN VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ NAND of the detectors
XMSP1 SPL LP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ NAND of the detectors
XMSP2 SPL LN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ NAND of the detectors
XMHN1 HB CLKR HX VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ NAND with the delayed clock, so the foot is off in reset
XMHN2 HX SPL VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ NAND with the delayed clock
XMHP1 HB CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ NAND with the delayed clock
XMHP2 HB SPL VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ NAND with the delayed clock
XMHN3 HOLD HB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ foot driver
XMHP3 HOLD HB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ foot driver
.ends
