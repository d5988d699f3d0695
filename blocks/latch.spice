* The cross-coupled NMOS reach VSSD only through the foot XMNF, which opens on the split or on the delayed phase CLKF,
* whichever comes first, and closes with the reset, so nothing conducts from VDDD to VSSD in reset. The split detectors
* are equal inverters with a weak PMOS, tripping under the latch's metastable level, buffered to LP and LN.
.subckt latch VDDD VSSD CLKI OP ON LP LN
* RESET RELEASE DELAY
XMD1N D1 CLKI VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 nf=1 $ three L = 0.8 stages with the drawn chain's 4 fF a node hold the reset 1.5 ns after EN at tt and 2.2 ns at ss_cold on the drawn core (delay bench), each edge under 1 ns
XMD1P D1 CLKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 $ as XMD1N
XMD2N D2 D1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 nf=1 $ as XMD1N
XMD2P D2 D1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 $ as XMD1N
XMD3N D3 D2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 nf=1 $ as XMD1N
XMD3P D3 D2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 $ as XMD1N
XMD4N CLKR D3 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ drives two reset gates and a NAND input
XMD4P CLKR D3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 $ drives two reset gates and a NAND input
* FOOT PHASE
XMF1N E1 CLKR VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 nf=1 $ two more L = 0.8 stages open the foot about 1.5 ns after the reset release at tt, cm = 0.5, on the drawn core (timing study)
XMF1P E1 CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 $ as XMF1N
XMF2N CLKF E1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 nf=1 $ as XMF1N
XMF2P CLKF E1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 $ as XMF1N
* PMOS RESET
XMR1 OP CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 $ holds OP near VDDD against the cascodes' inrush at EN; on while CLK is low, so minimum L
XMR2 ON CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 $ matched to XMR1
* CROSS-COUPLED INVERTERS
XMP5 OP ON VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 $ lvt starts regeneration 0.4 to 0.65 V below VDDD; 2 um2 for the latch's share of offset
XMP6 ON OP VDDD VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 $ matched to XMP5
XMN7 OP ON FT VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 $ 0.4 um2; conducts once the foot opens, whose early phase leaves its mismatch in the offset
XMN8 ON OP FT VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 $ matched to XMN7
XMNF FT HOLD VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ foot, on from the split or the delayed phase CLKF until the reset returns
* SPLIT DETECTORS
XMTN1 DP OP VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ strong NMOS against a weak PMOS keeps the trip low, 0.71 to 0.79 V over the corners
XMTP1 DP OP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ weak PMOS keeps the trip low; L = 0.25 for its leakage at ff_hot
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
XMHN2 HX SPL VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ the split, or
XMHN4 HX CLKF VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ the delayed phase, whichever comes first
XMHP1 HB CLKR VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ NAND with the delayed clock
XMHP2 HB SPL HY VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ two in series, the OR of split and CLKF
XMHP4 HY CLKF VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 $ two in series
XMHN3 HOLD HB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ foot driver
XMHP3 HOLD HB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ foot driver
.ends
