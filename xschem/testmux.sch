v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/typeout_xschem.py from blocks/testmux.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/testmux.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {TEST INVERTER} 320 -125 0 0 0.4 0.4 {layer=4}
T {minimum, TEST moves only in} 560 -30 0 0 0.3 0.3 {}
T {reset} 560 -10 0 0 0.3 0.3 {}
T {minimum, TEST moves only in} 560 150 0 0 0.3 0.3 {}
T {reset} 560 170 0 0 0.3 0.3 {}
T {NORMAL PATH} 920 -125 0 0 0.4 0.4 {layer=4}
T {lvt so the gate conducts at mid-} 1160 -30 0 0 0.3 0.3 {}
T {rail at 1.62 V cold} 1160 -10 0 0 0.3 0.3 {}
T {lvt so the gate conducts at mid-} 1160 150 0 0 0.3 0.3 {}
T {rail at 1.62 V cold} 1160 170 0 0 0.3 0.3 {}
T {matched to the COL gate} 1160 330 0 0 0.3 0.3 {}
T {matched to the COL gate} 1160 510 0 0 0.3 0.3 {}
T {TEST PATH} 1560 -125 0 0 0.4 0.4 {layer=4}
T {same as the normal path so test} 1800 -30 0 0 0.3 0.3 {}
T {mode sees its offset} 1800 -10 0 0 0.3 0.3 {}
T {same as the normal path} 1800 150 0 0 0.3 0.3 {}
T {same as the normal path} 1800 330 0 0 0.3 0.3 {}
T {same as the normal path} 1800 510 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=TESTB}
N 360 0 320 0 {lab=TEST}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=TESTB}
N 360 180 320 180 {lab=TEST}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 1000 -30 1000 -70 {lab=COL}
N 960 0 920 0 {lab=TESTB}
N 1000 30 1000 70 {lab=INP}
N 1000 0 1060 0 {lab=VSSD}
N 1000 210 1000 250 {lab=COL}
N 960 180 920 180 {lab=TEST}
N 1000 150 1000 110 {lab=INP}
N 1000 180 1060 180 {lab=VDDD}
N 1000 330 1000 290 {lab=RAMP}
N 960 360 920 360 {lab=TESTB}
N 1000 390 1000 430 {lab=INN}
N 1000 360 1060 360 {lab=VSSD}
N 1000 570 1000 610 {lab=RAMP}
N 960 540 920 540 {lab=TEST}
N 1000 510 1000 470 {lab=INN}
N 1000 540 1060 540 {lab=VDDD}
N 1640 -30 1640 -70 {lab=TPA}
N 1600 0 1560 0 {lab=TEST}
N 1640 30 1640 70 {lab=INP}
N 1640 0 1700 0 {lab=VSSD}
N 1640 210 1640 250 {lab=TPA}
N 1600 180 1560 180 {lab=TESTB}
N 1640 150 1640 110 {lab=INP}
N 1640 180 1700 180 {lab=VDDD}
N 1640 330 1640 290 {lab=TPB}
N 1600 360 1560 360 {lab=TEST}
N 1640 390 1640 430 {lab=INN}
N 1640 360 1700 360 {lab=VSSD}
N 1640 570 1640 610 {lab=TPB}
N 1600 540 1560 540 {lab=TESTB}
N 1640 510 1640 470 {lab=INN}
N 1640 540 1700 540 {lab=VDDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=TEST}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=COL}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=RAMP}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=TPA}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=TPB}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=INP}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l1 lab=TESTB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l2 lab=TEST}
C {devices/lab_pin.sym} 400 70 0 1 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 180 0 0 {name=MIP
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l5 lab=TESTB}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=TEST}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 460 180 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=MGN1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l9 lab=COL}
C {devices/lab_pin.sym} 920 0 0 0 {name=l10 lab=TESTB}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l11 lab=INP}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 180 0 0 {name=MGP1
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l13 lab=COL}
C {devices/lab_pin.sym} 920 180 0 0 {name=l14 lab=TEST}
C {devices/lab_pin.sym} 1000 110 0 1 {name=l15 lab=INP}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 360 0 0 {name=MGN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l17 lab=RAMP}
C {devices/lab_pin.sym} 920 360 0 0 {name=l18 lab=TESTB}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l19 lab=INN}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 540 0 0 {name=MGP2
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l21 lab=RAMP}
C {devices/lab_pin.sym} 920 540 0 0 {name=l22 lab=TEST}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l23 lab=INN}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 0 0 0 {name=MGN3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -70 0 1 {name=l25 lab=TPA}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l26 lab=TEST}
C {devices/lab_pin.sym} 1640 70 0 1 {name=l27 lab=INP}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 180 0 0 {name=MGP3
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 250 0 1 {name=l29 lab=TPA}
C {devices/lab_pin.sym} 1560 180 0 0 {name=l30 lab=TESTB}
C {devices/lab_pin.sym} 1640 110 0 1 {name=l31 lab=INP}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 360 0 0 {name=MGN4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 290 0 1 {name=l33 lab=TPB}
C {devices/lab_pin.sym} 1560 360 0 0 {name=l34 lab=TEST}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l35 lab=INN}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 540 0 0 {name=MGP4
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 610 0 1 {name=l37 lab=TPB}
C {devices/lab_pin.sym} 1560 540 0 0 {name=l38 lab=TESTB}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l39 lab=INN}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l40 lab=VDDD}
