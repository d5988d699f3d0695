v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/typeout_xschem.py from blocks/preamp.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/preamp.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {PMOS PAIR} 310 -125 0 0 0.4 0.4 {layer=4}
T {lvt for handover headroom, 10} 550 -30 0 0 0.3 0.3 {}
T {um2 for offset} 550 -10 0 0 0.3 0.3 {}
T {matched to XMP1} 550 150 0 0 0.3 0.3 {}
T {3 uA tail, 300 times the PB} 550 330 0 0 0.3 0.3 {}
T {diode} 550 350 0 0 0.3 0.3 {}
T {APC switch on the tail's drain} 550 510 0 0 0.3 0.3 {}
T {side, drop under 20 mV} 550 530 0 0 0.3 0.3 {}
T {NMOS PAIR} 910 -125 0 0 0.4 0.4 {layer=4}
T {lvt for handover headroom, 10} 1150 -30 0 0 0.3 0.3 {}
T {um2 for offset} 1150 -10 0 0 0.3 0.3 {}
T {matched to XMN1} 1150 150 0 0 0.3 0.3 {}
T {APC switch on the tail's drain} 1150 330 0 0 0.3 0.3 {}
T {side} 1150 350 0 0 0.3 0.3 {}
T {3 uA tail, six times the NB} 1150 510 0 0 0.3 0.3 {}
T {diode} 1150 530 0 0 0.3 0.3 {}
T {NMOS PAIR LOADS} 1500 -125 0 0 0.4 0.4 {layer=4}
T {wide lvt diode keeps the pair's} 1740 -30 0 0 0.3 0.3 {}
T {drain high} 1740 -10 0 0 0.3 0.3 {}
T {matched to XMPD1} 1740 150 0 0 0.3 0.3 {}
T {NMOS PAIR LOAD BLEED} 2100 -125 0 0 0.4 0.4 {layer=4}
T {APC switch of the bleed} 2340 -30 0 0 0.3 0.3 {}
T {1 uA keeps a diode line defined} 2340 150 0 0 0.3 0.3 {}
T {when the NMOS pair is off, so a} 2340 170 0 0 0.3 0.3 {}
T {line never holds an old decision} 2340 190 0 0 0.3 0.3 {}
T {matched to XMBS1} 2340 330 0 0 0.3 0.3 {}
T {matched to XMBL1} 2340 510 0 0 0.3 0.3 {}
T {FOLD MIRRORS} 2720 -125 0 0 0.4 0.4 {layer=4}
T {1:1 copy of the NMOS pair's} 2960 -30 0 0 0.3 0.3 {}
T {side-1 current} 2960 -10 0 0 0.3 0.3 {}
T {APC switch, folds into the other} 2960 150 0 0 0.3 0.3 {}
T {side's sum} 2960 170 0 0 0.3 0.3 {}
T {matched to XMPM1} 2960 330 0 0 0.3 0.3 {}
T {matched to XMPF1} 2960 510 0 0 0.3 0.3 {}
T {SUMMING DIODES, NO SWITCH ON THE LINE SO NO NODE KEEPS AN OLD DECISION} 3330 -125 0 0 0.4 0.4 {layer=4}
T {wide lvt diode keeps the PMOS} 3570 -30 0 0 0.3 0.3 {}
T {pair's drain low} 3570 -10 0 0 0.3 0.3 {}
T {matched to XMND1} 3570 150 0 0 0.3 0.3 {}
T {LATCH SINKS} 4250 -125 0 0 0.4 0.4 {layer=4}
T {1:1 copy of the side-1 sum pulls} 4490 -30 0 0 0.3 0.3 {}
T {OP} 4490 -10 0 0 0.3 0.3 {}
T {APC switch on the sink's drain} 4490 150 0 0 0.3 0.3 {}
T {matched to XMNK1} 4490 330 0 0 0.3 0.3 {}
T {matched to XMNL1} 4490 510 0 0 0.3 0.3 {}
N 390 30 390 70 {lab=G1}
N 350 0 310 0 {lab=INP}
N 390 -30 390 -70 {lab=SP}
N 390 0 450 0 {lab=VDDA}
N 390 210 390 250 {lab=G2}
N 350 180 310 180 {lab=INN}
N 390 150 390 110 {lab=SP}
N 390 180 450 180 {lab=VDDA}
N 390 390 390 430 {lab=TP}
N 350 360 310 360 {lab=PB}
N 390 330 390 290 {lab=VDDA}
N 390 360 450 360 {lab=VDDA}
N 390 570 390 610 {lab=SP}
N 350 540 310 540 {lab=ENB}
N 390 510 390 470 {lab=TP}
N 390 540 450 540 {lab=VDDA}
N 990 -30 990 -70 {lab=H1}
N 950 0 910 0 {lab=INP}
N 990 30 990 70 {lab=SN}
N 990 0 1050 0 {lab=VSSA}
N 990 150 990 110 {lab=H2}
N 950 180 910 180 {lab=INN}
N 990 210 990 250 {lab=SN}
N 990 180 1050 180 {lab=VSSA}
N 990 330 990 290 {lab=SN}
N 950 360 910 360 {lab=EN}
N 990 390 990 430 {lab=TN}
N 990 360 1050 360 {lab=VSSA}
N 990 510 990 470 {lab=TN}
N 950 540 910 540 {lab=NB}
N 990 570 990 610 {lab=VSSA}
N 990 540 1050 540 {lab=VSSA}
N 1580 30 1580 70 {lab=H1}
N 1540 0 1500 0 {lab=H1}
N 1580 -30 1580 -70 {lab=VDDA}
N 1580 0 1640 0 {lab=VDDA}
N 1580 210 1580 250 {lab=H2}
N 1540 180 1500 180 {lab=H2}
N 1580 150 1580 110 {lab=VDDA}
N 1580 180 1640 180 {lab=VDDA}
N 2180 -30 2180 -70 {lab=H1}
N 2140 0 2100 0 {lab=EN}
N 2180 30 2180 70 {lab=BL1}
N 2180 0 2240 0 {lab=VSSA}
N 2180 150 2180 110 {lab=BL1}
N 2140 180 2100 180 {lab=NB}
N 2180 210 2180 250 {lab=VSSA}
N 2180 180 2240 180 {lab=VSSA}
N 2180 330 2180 290 {lab=H2}
N 2140 360 2100 360 {lab=EN}
N 2180 390 2180 430 {lab=BL2}
N 2180 360 2240 360 {lab=VSSA}
N 2180 510 2180 470 {lab=BL2}
N 2140 540 2100 540 {lab=NB}
N 2180 570 2180 610 {lab=VSSA}
N 2180 540 2240 540 {lab=VSSA}
N 2800 30 2800 70 {lab=F1}
N 2760 0 2720 0 {lab=H1}
N 2800 -30 2800 -70 {lab=VDDA}
N 2800 0 2860 0 {lab=VDDA}
N 2800 210 2800 250 {lab=G2}
N 2760 180 2720 180 {lab=ENB}
N 2800 150 2800 110 {lab=F1}
N 2800 180 2860 180 {lab=VDDA}
N 2800 390 2800 430 {lab=F2}
N 2760 360 2720 360 {lab=H2}
N 2800 330 2800 290 {lab=VDDA}
N 2800 360 2860 360 {lab=VDDA}
N 2800 570 2800 610 {lab=G1}
N 2760 540 2720 540 {lab=ENB}
N 2800 510 2800 470 {lab=F2}
N 2800 540 2860 540 {lab=VDDA}
N 3410 -30 3410 -70 {lab=G1}
N 3370 0 3330 0 {lab=G1}
N 3410 30 3410 70 {lab=VSSA}
N 3410 0 3470 0 {lab=VSSA}
N 3410 150 3410 110 {lab=G2}
N 3370 180 3330 180 {lab=G2}
N 3410 210 3410 250 {lab=VSSA}
N 3410 180 3470 180 {lab=VSSA}
N 4330 -30 4330 -70 {lab=K1}
N 4290 0 4250 0 {lab=G1}
N 4330 30 4330 70 {lab=VSSA}
N 4330 0 4390 0 {lab=VSSA}
N 4330 150 4330 110 {lab=OP}
N 4290 180 4250 180 {lab=EN}
N 4330 210 4330 250 {lab=K1}
N 4330 180 4390 180 {lab=VSSA}
N 4330 330 4330 290 {lab=K2}
N 4290 360 4250 360 {lab=G2}
N 4330 390 4330 430 {lab=VSSA}
N 4330 360 4390 360 {lab=VSSA}
N 4330 510 4330 470 {lab=ON}
N 4290 540 4250 540 {lab=EN}
N 4330 570 4330 610 {lab=K2}
N 4330 540 4390 540 {lab=VSSA}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=ENB}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=OP}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=ON}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 0 0 0 {name=MP1
W=10
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 70 0 1 {name=l1 lab=G1}
C {devices/lab_pin.sym} 310 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 390 -70 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 450 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 180 0 0 {name=MP2
W=10
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 250 0 1 {name=l5 lab=G2}
C {devices/lab_pin.sym} 310 180 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 390 110 0 1 {name=l7 lab=SP}
C {devices/lab_pin.sym} 450 180 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 370 360 0 0 {name=MPT
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 390 430 0 1 {name=l9 lab=TP}
C {devices/lab_pin.sym} 310 360 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 390 290 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 450 360 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 370 540 0 0 {name=MPS
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 390 610 0 1 {name=l13 lab=SP}
C {devices/lab_pin.sym} 310 540 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 390 470 0 1 {name=l15 lab=TP}
C {devices/lab_pin.sym} 450 540 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 970 0 0 0 {name=MN1
W=10
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 990 -70 0 1 {name=l17 lab=H1}
C {devices/lab_pin.sym} 910 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 990 70 0 1 {name=l19 lab=SN}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 970 180 0 0 {name=MN2
W=10
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 990 110 0 1 {name=l21 lab=H2}
C {devices/lab_pin.sym} 910 180 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 990 250 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 1050 180 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 970 360 0 0 {name=MNS
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 990 290 0 1 {name=l25 lab=SN}
C {devices/lab_pin.sym} 910 360 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 990 430 0 1 {name=l27 lab=TN}
C {devices/lab_pin.sym} 1050 360 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 970 540 0 0 {name=MNT
W=12
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 990 470 0 1 {name=l29 lab=TN}
C {devices/lab_pin.sym} 910 540 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 990 610 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1050 540 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MPD1
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l33 lab=H1}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l34 lab=H1}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 180 0 0 {name=MPD2
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l37 lab=H2}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l38 lab=H2}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 1640 180 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MBS1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -70 0 1 {name=l41 lab=H1}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 2180 70 0 1 {name=l43 lab=BL1}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2160 180 0 0 {name=MBL1
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 110 0 1 {name=l45 lab=BL1}
C {devices/lab_pin.sym} 2100 180 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 2180 250 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 2240 180 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2160 360 0 0 {name=MBS2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l49 lab=H2}
C {devices/lab_pin.sym} 2100 360 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 2180 430 0 1 {name=l51 lab=BL2}
C {devices/lab_pin.sym} 2240 360 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2160 540 0 0 {name=MBL2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 470 0 1 {name=l53 lab=BL2}
C {devices/lab_pin.sym} 2100 540 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 2180 610 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 2240 540 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 0 0 0 {name=MPM1
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 70 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l58 lab=H1}
C {devices/lab_pin.sym} 2800 -70 0 1 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 180 0 0 {name=MPF1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 250 0 1 {name=l61 lab=G2}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 2800 110 0 1 {name=l63 lab=F1}
C {devices/lab_pin.sym} 2860 180 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 360 0 0 {name=MPM2
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l65 lab=F2}
C {devices/lab_pin.sym} 2720 360 0 0 {name=l66 lab=H2}
C {devices/lab_pin.sym} 2800 290 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 2860 360 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 540 0 0 {name=MPF2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 610 0 1 {name=l69 lab=G1}
C {devices/lab_pin.sym} 2720 540 0 0 {name=l70 lab=ENB}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l71 lab=F2}
C {devices/lab_pin.sym} 2860 540 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3390 0 0 0 {name=MND1
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3410 -70 0 1 {name=l73 lab=G1}
C {devices/lab_pin.sym} 3330 0 0 0 {name=l74 lab=G1}
C {devices/lab_pin.sym} 3410 70 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 3470 0 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3390 180 0 0 {name=MND2
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3410 110 0 1 {name=l77 lab=G2}
C {devices/lab_pin.sym} 3330 180 0 0 {name=l78 lab=G2}
C {devices/lab_pin.sym} 3410 250 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 3470 180 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4310 0 0 0 {name=MNK1
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 -70 0 1 {name=l81 lab=K1}
C {devices/lab_pin.sym} 4250 0 0 0 {name=l82 lab=G1}
C {devices/lab_pin.sym} 4330 70 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 4390 0 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4310 180 0 0 {name=MNL1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 110 0 1 {name=l85 lab=OP}
C {devices/lab_pin.sym} 4250 180 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 4330 250 0 1 {name=l87 lab=K1}
C {devices/lab_pin.sym} 4390 180 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4310 360 0 0 {name=MNK2
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 290 0 1 {name=l89 lab=K2}
C {devices/lab_pin.sym} 4250 360 0 0 {name=l90 lab=G2}
C {devices/lab_pin.sym} 4330 430 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 4390 360 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4310 540 0 0 {name=MNL2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4330 470 0 1 {name=l93 lab=ON}
C {devices/lab_pin.sym} 4250 540 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 4330 610 0 1 {name=l95 lab=K2}
C {devices/lab_pin.sym} 4390 540 0 1 {name=l96 lab=VSSA}
