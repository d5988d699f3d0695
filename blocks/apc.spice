.subckt apc VDDD VSSD CLK LP LN CLKI EN ENB
* CLOCK BUFFER
XMCN1 CLKB CLK VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ minimum size keeps the pin under 5 fF
XMCP1 CLKB CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ minimum width keeps the pin under 5 fF; L=0.25 because a 0.15 um PMOS leaks 50 nA/um at ff_hot
XMCN2 CLKI CLKB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ drives the NAND3, the latch's reset and its trigger phase
XMCP2 CLKI CLKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 $ drives the NAND3, the latch's reset and its trigger phase
* NAND3
XMAN1 ENB CLKI AX1 VSSD sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 $ three in series, three times minimum
XMAN2 AX1 LP AX2 VSSD sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 $ three in series
XMAN3 AX2 LN VSSD VSSD sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 $ three in series
XMAP1 ENB CLKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 $ raises ENB within 0.5 ns of the split
XMAP2 ENB LP VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 $ raises ENB within 0.5 ns of the split
XMAP3 ENB LN VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 $ raises ENB within 0.5 ns of the split
* EN DRIVER
XMEN EN ENB VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ drives about 10 fF of switch gates
XMEP EN ENB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 $ drives about 10 fF of switch gates
* ESTIMATED WIRE LOADS
CCLKB CLKB VSSD 1f $ first to second clock inverter, 8 um
CAX1 AX1 VSSD 0.5f $ NAND3 stack, abutted
CAX2 AX2 VSSD 0.5f $ NAND3 stack, abutted
.ends
