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
T {small, TEST moves only in reset;} 560 150 0 0 0.3 0.3 {}
T {L=0.25 for ff_hot leakage} 560 170 0 0 0.3 0.3 {}
T {NORMAL PATH} 960 -125 0 0 0.4 0.4 {layer=4}
T {lvt so the gate conducts at mid-} 1200 -30 0 0 0.3 0.3 {}
T {rail at 1.62 V cold} 1200 -10 0 0 0.3 0.3 {}
T {lvt so the gate conducts at mid-} 1200 150 0 0 0.3 0.3 {}
T {rail at 1.62 V cold} 1200 170 0 0 0.3 0.3 {}
T {matched to the COL gate} 1200 330 0 0 0.3 0.3 {}
T {matched to the COL gate} 1200 510 0 0 0.3 0.3 {}
T {TEST PATH} 1600 -125 0 0 0.4 0.4 {layer=4}
T {same as the normal path so test} 1840 -30 0 0 0.3 0.3 {}
T {mode sees its offset} 1840 -10 0 0 0.3 0.3 {}
T {same as the normal path} 1840 150 0 0 0.3 0.3 {}
T {same as the normal path} 1840 330 0 0 0.3 0.3 {}
T {same as the normal path} 1840 510 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=TESTB}
N 360 0 320 0 {lab=TEST}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=TESTB}
N 360 180 320 180 {lab=TEST}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 1040 -30 1040 -70 {lab=COL}
N 1000 0 960 0 {lab=TESTB}
N 1040 30 1040 70 {lab=INP}
N 1040 0 1100 0 {lab=VSSD}
N 1040 210 1040 250 {lab=COL}
N 1000 180 960 180 {lab=TEST}
N 1040 150 1040 110 {lab=INP}
N 1040 180 1100 180 {lab=VDDD}
N 1040 330 1040 290 {lab=RAMP}
N 1000 360 960 360 {lab=TESTB}
N 1040 390 1040 430 {lab=INN}
N 1040 360 1100 360 {lab=VSSD}
N 1040 570 1040 610 {lab=RAMP}
N 1000 540 960 540 {lab=TEST}
N 1040 510 1040 470 {lab=INN}
N 1040 540 1100 540 {lab=VDDD}
N 1680 -30 1680 -70 {lab=TPA}
N 1640 0 1600 0 {lab=TEST}
N 1680 30 1680 70 {lab=INP}
N 1680 0 1740 0 {lab=VSSD}
N 1680 210 1680 250 {lab=TPA}
N 1640 180 1600 180 {lab=TESTB}
N 1680 150 1680 110 {lab=INP}
N 1680 180 1740 180 {lab=VDDD}
N 1680 330 1680 290 {lab=TPB}
N 1640 360 1600 360 {lab=TEST}
N 1680 390 1680 430 {lab=INN}
N 1680 360 1740 360 {lab=VSSD}
N 1680 570 1680 610 {lab=TPB}
N 1640 540 1600 540 {lab=TESTB}
N 1680 510 1680 470 {lab=INN}
N 1680 540 1740 540 {lab=VDDD}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=MGN1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l9 lab=COL}
C {devices/lab_pin.sym} 960 0 0 0 {name=l10 lab=TESTB}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l11 lab=INP}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 180 0 0 {name=MGP1
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l13 lab=COL}
C {devices/lab_pin.sym} 960 180 0 0 {name=l14 lab=TEST}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l15 lab=INP}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 360 0 0 {name=MGN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l17 lab=RAMP}
C {devices/lab_pin.sym} 960 360 0 0 {name=l18 lab=TESTB}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l19 lab=INN}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 540 0 0 {name=MGP2
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l21 lab=RAMP}
C {devices/lab_pin.sym} 960 540 0 0 {name=l22 lab=TEST}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l23 lab=INN}
C {devices/lab_pin.sym} 1100 540 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 0 0 0 {name=MGN3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l25 lab=TPA}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l26 lab=TEST}
C {devices/lab_pin.sym} 1680 70 0 1 {name=l27 lab=INP}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 180 0 0 {name=MGP3
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l29 lab=TPA}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l30 lab=TESTB}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l31 lab=INP}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 360 0 0 {name=MGN4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l33 lab=TPB}
C {devices/lab_pin.sym} 1600 360 0 0 {name=l34 lab=TEST}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l35 lab=INN}
C {devices/lab_pin.sym} 1740 360 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 540 0 0 {name=MGP4
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l37 lab=TPB}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l38 lab=TESTB}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l39 lab=INN}
C {devices/lab_pin.sym} 1740 540 0 1 {name=l40 lab=VDDD}
