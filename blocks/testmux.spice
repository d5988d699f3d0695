.subckt testmux VDDD VSSD TEST COL RAMP TPA TPB INP INN
* TEST INVERTER
XMIN TESTB TEST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ minimum, TEST moves only in reset
XMIP TESTB TEST VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ small, TEST moves only in reset; L=0.25 for ff_hot leakage
* NORMAL PATH
XMGN1 COL TESTB INP VSSD sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ lvt so the gate conducts at mid-rail at 1.62 V cold
XMGP1 COL TEST INP VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 $ lvt so the gate conducts at mid-rail at 1.62 V cold
XMGN2 RAMP TESTB INN VSSD sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ matched to the COL gate
XMGP2 RAMP TEST INN VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 $ matched to the COL gate
* TEST PATH
XMGN3 TPA TEST INP VSSD sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ same as the normal path so test mode sees its offset
XMGP3 TPA TESTB INP VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 $ same as the normal path
XMGN4 TPB TEST INN VSSD sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ same as the normal path
XMGP4 TPB TESTB INN VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 $ same as the normal path
.ends
