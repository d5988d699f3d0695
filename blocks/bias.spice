.subckt bias VDDA VSSA IBIAS NB PB
* NB DIODE AND FILTER
XMNB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 $ takes the 0.5 uA bench current, one square, long L so tails copy it over drain voltage
XMNR NB VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ always on, a few hundred kOhm that keeps the tails' kick off the bias pin
XMNC VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 $ about 140 fF on NB
* PB BRANCH, ALWAYS ON
XMNP PB NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=7 nf=1 $ 35 to 57 nA over the corners, always on, under 1 % of the VDDA current with one pair on
XMPB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 $ one unit of the PMOS tail, which copies it 48 times
XMPC VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 $ about 140 fF to VDDA holds PB against the tail switch's kick
.ends
