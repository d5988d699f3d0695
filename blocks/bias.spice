.subckt bias VDDA VSSA IBIAS NB PB
* NB DIODE AND FILTER
XMNB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 $ takes the 0.5 uA bench current, one square, long L so tails copy it over drain voltage
XMNR NB VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ always on, a few hundred kOhm that keeps the tails' kick off the bias pin
XMNC VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 $ about 140 fF on NB
* PB BRANCH
XMNP PB NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 $ 1/38 of the diode, about 13 nA, always on; L no longer than the models bin
XMPB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 $ 1/150 of the PMOS tail, which then takes about 2 uA
XMPC VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 $ about 140 fF to VDDA holds PB against the tail switch's kick
.ends
