v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/typeout_xschem.py from blocks/bias.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/bias.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {NB DIODE AND FILTER} 330 -125 0 0 0.4 0.4 {layer=4}
T {takes the 0.5 uA bench current,} 570 -30 0 0 0.3 0.3 {}
T {one square, long L so tails copy} 570 -10 0 0 0.3 0.3 {}
T {it over drain voltage} 570 10 0 0 0.3 0.3 {}
T {always on, a few hundred kOhm} 570 150 0 0 0.3 0.3 {}
T {that keeps the tails' kick off} 570 170 0 0 0.3 0.3 {}
T {the bias pin} 570 190 0 0 0.3 0.3 {}
T {about 140 fF on NB} 570 330 0 0 0.3 0.3 {}
T {PB BRANCH, ALWAYS ON} 940 -125 0 0 0.4 0.4 {layer=4}
T {35 to 57 nA over the corners,} 1180 -30 0 0 0.3 0.3 {}
T {always on, under 1 % of the VDDA} 1180 -10 0 0 0.3 0.3 {}
T {current with one pair on} 1180 10 0 0 0.3 0.3 {}
T {one unit of the PMOS tail, which} 1180 150 0 0 0.3 0.3 {}
T {copies it 48 times} 1180 170 0 0 0.3 0.3 {}
T {about 140 fF to VDDA holds PB} 1180 330 0 0 0.3 0.3 {}
T {against the tail switch's kick} 1180 350 0 0 0.3 0.3 {}
N 410 -30 410 -70 {lab=IBIAS}
N 370 0 330 0 {lab=IBIAS}
N 410 30 410 70 {lab=VSSA}
N 410 0 470 0 {lab=VSSA}
N 410 150 410 110 {lab=NB}
N 370 180 330 180 {lab=VDDA}
N 410 210 410 250 {lab=IBIAS}
N 410 180 470 180 {lab=VSSA}
N 410 330 410 290 {lab=VSSA}
N 370 360 330 360 {lab=NB}
N 410 390 410 430 {lab=VSSA}
N 410 360 470 360 {lab=VSSA}
N 1020 -30 1020 -70 {lab=PB}
N 980 0 940 0 {lab=NB}
N 1020 30 1020 70 {lab=VSSA}
N 1020 0 1080 0 {lab=VSSA}
N 1020 210 1020 250 {lab=PB}
N 980 180 940 180 {lab=PB}
N 1020 150 1020 110 {lab=VDDA}
N 1020 180 1080 180 {lab=VDDA}
N 1020 390 1020 430 {lab=VDDA}
N 980 360 940 360 {lab=PB}
N 1020 330 1020 290 {lab=VDDA}
N 1020 360 1080 360 {lab=VDDA}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=NB}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 390 0 0 0 {name=MNB
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 -70 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 330 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 410 70 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 470 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 390 180 0 0 {name=MNR
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 110 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 330 180 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 410 250 0 1 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 470 180 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 390 360 0 0 {name=MNC
W=4
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 290 0 1 {name=l9 lab=VSSA}
C {devices/lab_pin.sym} 330 360 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 410 430 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 470 360 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNP
W=0.42
L=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MPB
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 940 180 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 360 0 0 {name=MPC
W=4
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 940 360 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l24 lab=VDDA}
