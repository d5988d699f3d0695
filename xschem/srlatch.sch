v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/typeout_xschem.py from blocks/srlatch.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/srlatch.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {Q SIDE NAND} 300 -125 0 0 0.4 0.4 {layer=4}
T {two in series, drives an inv_1} 540 -30 0 0 0.3 0.3 {}
T {and 10 fF} 540 -10 0 0 0.3 0.3 {}
T {two in series} 540 150 0 0 0.3 0.3 {}
T {drives an inv_1 and 10 fF} 540 330 0 0 0.3 0.3 {}
T {drives an inv_1 and 10 fF} 540 510 0 0 0.3 0.3 {}
T {QB SIDE NAND} 890 -125 0 0 0.4 0.4 {layer=4}
T {matched to the Q side} 1130 -30 0 0 0.3 0.3 {}
T {matched to the Q side} 1130 150 0 0 0.3 0.3 {}
T {matched to the Q side} 1130 330 0 0 0.3 0.3 {}
T {matched to the Q side} 1130 510 0 0 0.3 0.3 {}
N 380 -30 380 -70 {lab=Q}
N 340 0 300 0 {lab=LP}
N 380 30 380 70 {lab=QX}
N 380 0 440 0 {lab=VSSD}
N 380 150 380 110 {lab=QX}
N 340 180 300 180 {lab=QB}
N 380 210 380 250 {lab=VSSD}
N 380 180 440 180 {lab=VSSD}
N 380 390 380 430 {lab=Q}
N 340 360 300 360 {lab=LP}
N 380 330 380 290 {lab=VDDD}
N 380 360 440 360 {lab=VDDD}
N 380 570 380 610 {lab=Q}
N 340 540 300 540 {lab=QB}
N 380 510 380 470 {lab=VDDD}
N 380 540 440 540 {lab=VDDD}
N 970 -30 970 -70 {lab=QB}
N 930 0 890 0 {lab=LN}
N 970 30 970 70 {lab=BX}
N 970 0 1030 0 {lab=VSSD}
N 970 150 970 110 {lab=BX}
N 930 180 890 180 {lab=Q}
N 970 210 970 250 {lab=VSSD}
N 970 180 1030 180 {lab=VSSD}
N 970 390 970 430 {lab=QB}
N 930 360 890 360 {lab=LN}
N 970 330 970 290 {lab=VDDD}
N 970 360 1030 360 {lab=VDDD}
N 970 570 970 610 {lab=QB}
N 930 540 890 540 {lab=Q}
N 970 510 970 470 {lab=VDDD}
N 970 540 1030 540 {lab=VDDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=LP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=LN}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MQN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l1 lab=Q}
C {devices/lab_pin.sym} 300 0 0 0 {name=l2 lab=LP}
C {devices/lab_pin.sym} 380 70 0 1 {name=l3 lab=QX}
C {devices/lab_pin.sym} 440 0 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 360 180 0 0 {name=MQN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 110 0 1 {name=l5 lab=QX}
C {devices/lab_pin.sym} 300 180 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 380 250 0 1 {name=l7 lab=VSSD}
C {devices/lab_pin.sym} 440 180 0 1 {name=l8 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 360 360 0 0 {name=MQP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 430 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} 300 360 0 0 {name=l10 lab=LP}
C {devices/lab_pin.sym} 380 290 0 1 {name=l11 lab=VDDD}
C {devices/lab_pin.sym} 440 360 0 1 {name=l12 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 540 0 0 {name=MQP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 610 0 1 {name=l13 lab=Q}
C {devices/lab_pin.sym} 300 540 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 380 470 0 1 {name=l15 lab=VDDD}
C {devices/lab_pin.sym} 440 540 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=MBN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -70 0 1 {name=l17 lab=QB}
C {devices/lab_pin.sym} 890 0 0 0 {name=l18 lab=LN}
C {devices/lab_pin.sym} 970 70 0 1 {name=l19 lab=BX}
C {devices/lab_pin.sym} 1030 0 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 950 180 0 0 {name=MBN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 110 0 1 {name=l21 lab=BX}
C {devices/lab_pin.sym} 890 180 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 970 250 0 1 {name=l23 lab=VSSD}
C {devices/lab_pin.sym} 1030 180 0 1 {name=l24 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 950 360 0 0 {name=MBP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 430 0 1 {name=l25 lab=QB}
C {devices/lab_pin.sym} 890 360 0 0 {name=l26 lab=LN}
C {devices/lab_pin.sym} 970 290 0 1 {name=l27 lab=VDDD}
C {devices/lab_pin.sym} 1030 360 0 1 {name=l28 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 950 540 0 0 {name=MBP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 610 0 1 {name=l29 lab=QB}
C {devices/lab_pin.sym} 890 540 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 970 470 0 1 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 1030 540 0 1 {name=l32 lab=VDDD}
