* The same 2,640 um2 as ten 22 um units, inside the bins of both libraries
.subckt in_bins VSSA NB
XMCNB VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=22 L=12 nf=1 m=10 $ ten units
XMP VSSA NB VSSA VSSA sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1.4 nf=1 $ a pair unit
.ends
