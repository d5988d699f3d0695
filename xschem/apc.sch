v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/typeout_xschem.py from blocks/apc.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/apc.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {CLOCK BUFFER} 320 -125 0 0 0.4 0.4 {layer=4}
T {minimum size keeps the pin under} 560 -30 0 0 0.3 0.3 {}
T {5 fF} 560 -10 0 0 0.3 0.3 {}
T {minimum width keeps the pin} 560 150 0 0 0.3 0.3 {}
T {under 5 fF; L=0.25 because a} 560 170 0 0 0.3 0.3 {}
T {0.15 um PMOS leaks 50 nA/um at} 560 190 0 0 0.3 0.3 {}
T {ff_hot} 560 210 0 0 0.3 0.3 {}
T {drives the NAND3, the latch's} 560 330 0 0 0.3 0.3 {}
T {reset and its trigger phase} 560 350 0 0 0.3 0.3 {}
T {drives the NAND3, the latch's} 560 510 0 0 0.3 0.3 {}
T {reset and its trigger phase} 560 530 0 0 0.3 0.3 {}
T {NAND3} 950 -125 0 0 0.4 0.4 {layer=4}
T {three in series, three times} 1190 -30 0 0 0.3 0.3 {}
T {minimum} 1190 -10 0 0 0.3 0.3 {}
T {three in series} 1190 150 0 0 0.3 0.3 {}
T {three in series} 1190 330 0 0 0.3 0.3 {}
T {raises ENB within 0.5 ns of the} 1190 510 0 0 0.3 0.3 {}
T {split} 1190 530 0 0 0.3 0.3 {}
T {raises ENB within 0.5 ns of the} 1190 690 0 0 0.3 0.3 {}
T {split} 1190 710 0 0 0.3 0.3 {}
T {raises ENB within 0.5 ns of the} 1190 870 0 0 0.3 0.3 {}
T {split} 1190 890 0 0 0.3 0.3 {}
T {EN DRIVER} 1560 -125 0 0 0.4 0.4 {layer=4}
T {drives about 10 fF of switch} 1800 -30 0 0 0.3 0.3 {}
T {gates} 1800 -10 0 0 0.3 0.3 {}
T {drives about 10 fF of switch} 1800 150 0 0 0.3 0.3 {}
T {gates} 1800 170 0 0 0.3 0.3 {}
T {ESTIMATED WIRE LOADS} 2120 -125 0 0 0.4 0.4 {layer=4}
T {first to second clock inverter,} 2360 -30 0 0 0.3 0.3 {}
T {8 um} 2360 -10 0 0 0.3 0.3 {}
T {NAND3 stack, abutted} 2360 150 0 0 0.3 0.3 {}
T {NAND3 stack, abutted} 2360 330 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=CLKB}
N 360 0 320 0 {lab=CLK}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=CLKB}
N 360 180 320 180 {lab=CLK}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 400 330 400 290 {lab=CLKI}
N 360 360 320 360 {lab=CLKB}
N 400 390 400 430 {lab=VSSD}
N 400 360 460 360 {lab=VSSD}
N 400 570 400 610 {lab=CLKI}
N 360 540 320 540 {lab=CLKB}
N 400 510 400 470 {lab=VDDD}
N 400 540 460 540 {lab=VDDD}
N 1030 -30 1030 -70 {lab=ENB}
N 990 0 950 0 {lab=CLKI}
N 1030 30 1030 70 {lab=AX1}
N 1030 0 1090 0 {lab=VSSD}
N 1030 150 1030 110 {lab=AX1}
N 990 180 950 180 {lab=LP}
N 1030 210 1030 250 {lab=AX2}
N 1030 180 1090 180 {lab=VSSD}
N 1030 330 1030 290 {lab=AX2}
N 990 360 950 360 {lab=LN}
N 1030 390 1030 430 {lab=VSSD}
N 1030 360 1090 360 {lab=VSSD}
N 1030 570 1030 610 {lab=ENB}
N 990 540 950 540 {lab=CLKI}
N 1030 510 1030 470 {lab=VDDD}
N 1030 540 1090 540 {lab=VDDD}
N 1030 750 1030 790 {lab=ENB}
N 990 720 950 720 {lab=LP}
N 1030 690 1030 650 {lab=VDDD}
N 1030 720 1090 720 {lab=VDDD}
N 1030 930 1030 970 {lab=ENB}
N 990 900 950 900 {lab=LN}
N 1030 870 1030 830 {lab=VDDD}
N 1030 900 1090 900 {lab=VDDD}
N 1640 -30 1640 -70 {lab=EN}
N 1600 0 1560 0 {lab=ENB}
N 1640 30 1640 70 {lab=VSSD}
N 1640 0 1700 0 {lab=VSSD}
N 1640 210 1640 250 {lab=EN}
N 1600 180 1560 180 {lab=ENB}
N 1640 150 1640 110 {lab=VDDD}
N 1640 180 1700 180 {lab=VDDD}
N 2180 -30 2180 -70 {lab=CLKB}
N 2180 30 2180 70 {lab=VSSD}
N 2180 150 2180 110 {lab=AX1}
N 2180 210 2180 250 {lab=VSSD}
N 2180 330 2180 290 {lab=AX2}
N 2180 390 2180 430 {lab=VSSD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=LP}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=LN}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=CLKI}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=EN}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MCN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l1 lab=CLKB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 400 70 0 1 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 180 0 0 {name=MCP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 460 180 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 360 0 0 {name=MCN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 290 0 1 {name=l9 lab=CLKI}
C {devices/lab_pin.sym} 320 360 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 400 430 0 1 {name=l11 lab=VSSD}
C {devices/lab_pin.sym} 460 360 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 540 0 0 {name=MCP2
W=1.68
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 610 0 1 {name=l13 lab=CLKI}
C {devices/lab_pin.sym} 320 540 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 400 470 0 1 {name=l15 lab=VDDD}
C {devices/lab_pin.sym} 460 540 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1010 0 0 0 {name=MAN1
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -70 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 950 0 0 0 {name=l18 lab=CLKI}
C {devices/lab_pin.sym} 1030 70 0 1 {name=l19 lab=AX1}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1010 180 0 0 {name=MAN2
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 110 0 1 {name=l21 lab=AX1}
C {devices/lab_pin.sym} 950 180 0 0 {name=l22 lab=LP}
C {devices/lab_pin.sym} 1030 250 0 1 {name=l23 lab=AX2}
C {devices/lab_pin.sym} 1090 180 0 1 {name=l24 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1010 360 0 0 {name=MAN3
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 290 0 1 {name=l25 lab=AX2}
C {devices/lab_pin.sym} 950 360 0 0 {name=l26 lab=LN}
C {devices/lab_pin.sym} 1030 430 0 1 {name=l27 lab=VSSD}
C {devices/lab_pin.sym} 1090 360 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 540 0 0 {name=MAP1
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 610 0 1 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 950 540 0 0 {name=l30 lab=CLKI}
C {devices/lab_pin.sym} 1030 470 0 1 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 1090 540 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 720 0 0 {name=MAP2
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 790 0 1 {name=l33 lab=ENB}
C {devices/lab_pin.sym} 950 720 0 0 {name=l34 lab=LP}
C {devices/lab_pin.sym} 1030 650 0 1 {name=l35 lab=VDDD}
C {devices/lab_pin.sym} 1090 720 0 1 {name=l36 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 900 0 0 {name=MAP3
W=1
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 970 0 1 {name=l37 lab=ENB}
C {devices/lab_pin.sym} 950 900 0 0 {name=l38 lab=LN}
C {devices/lab_pin.sym} 1030 830 0 1 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 1090 900 0 1 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MEN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -70 0 1 {name=l41 lab=EN}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 1640 70 0 1 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1620 180 0 0 {name=MEP
W=2
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 250 0 1 {name=l45 lab=EN}
C {devices/lab_pin.sym} 1560 180 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 1640 110 0 1 {name=l47 lab=VDDD}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l48 lab=VDDD}
C {devices/capa.sym} 2180 0 0 0 {name=CCLKB value=1f m=1}
C {devices/lab_pin.sym} 2180 -70 0 1 {name=l49 lab=CLKB}
C {devices/lab_pin.sym} 2180 70 0 1 {name=l50 lab=VSSD}
C {devices/capa.sym} 2180 180 0 0 {name=CAX1 value=0.5f m=1}
C {devices/lab_pin.sym} 2180 110 0 1 {name=l51 lab=AX1}
C {devices/lab_pin.sym} 2180 250 0 1 {name=l52 lab=VSSD}
C {devices/capa.sym} 2180 360 0 0 {name=CAX2 value=0.5f m=1}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l53 lab=AX2}
C {devices/lab_pin.sym} 2180 430 0 1 {name=l54 lab=VSSD}
