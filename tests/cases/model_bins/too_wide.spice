* A hold capacitor of revision 2's bias cell: one 220 um wide unit, outside the bins of libs.tech/ngspice
.subckt too_wide VSSA NB
XMCNB VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=220 L=12 nf=1 $ one wide unit
.ends
