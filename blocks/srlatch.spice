.subckt srlatch VDDD VSSD LP LN Q QB
* Q SIDE NAND
XMQN1 Q LP QX VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ two in series, drives an inv_1 and 10 fF
XMQN2 QX QB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ two in series
XMQP1 Q LP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ drives an inv_1 and 10 fF
XMQP2 Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ drives an inv_1 and 10 fF
* QB SIDE NAND
XMBN1 QB LN BX VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ matched to the Q side
XMBN2 BX Q VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ matched to the Q side
XMBP1 QB LN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ matched to the Q side
XMBP2 QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 $ matched to the Q side
.ends
