v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Headroom at ss_cold (1.62 V, -40 C), figures from the delay bench on this schematic:} 0 -355 0 0 0.5 0.5 {}
T {NMOS pair at the top, VDDA - Vsg(XMPD) - (vcm - Vgs(XMN1)) >= Vdsat + 50 mV: Vds - Vdsat of XMN1 is 124 mV at cm = 1.} 0 -325 0 0 0.5 0.5 {}
T {PMOS pair at the bottom, (vcm + Vsg(XMP1)) - Vgs(XMND) >= Vsdsat + 50 mV: Vsd - Vsdsat of XMP1 is 182 mV at cm = 0.} 0 -295 0 0 0.5 0.5 {}
T {Handover, Vgs(XMN1) + Vsg(XMP1) + Vds(XMNT) + Vsd(XMPT) + two switch drops <= VDDA - 100 mV: the pairs overlap,} 0 -265 0 0 0.5 0.5 {}
T {and the differential current at 1 mV is at least 0.338 of its peak across the input range, least at 0.31 V (handover bench).} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/preamp.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/preamp.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {PMOS PAIR} 310 -125 0 0 0.4 0.4 {layer=4}
T {lvt for handover headroom, 10} 550 -30 0 0 0.3 0.3 {}
T {um2 for offset} 550 -10 0 0 0.3 0.3 {}
T {matched to XMP1} 550 150 0 0 0.3 0.3 {}
T {48 units of the PB diode, 1.7 to} 550 330 0 0 0.3 0.3 {}
T {2.6 uA; equal fingers because} 550 350 0 0 0.3 0.3 {}
T {weak-inversion Vt moves with} 550 370 0 0 0.3 0.3 {}
T {finger width} 550 390 0 0 0.3 0.3 {}
T {APC switch on the tail's drain} 550 510 0 0 0.3 0.3 {}
T {side, drop under 20 mV} 550 530 0 0 0.3 0.3 {}
T {NMOS PAIR} 930 -125 0 0 0.4 0.4 {layer=4}
T {lvt for handover headroom, 10} 1170 -30 0 0 0.3 0.3 {}
T {um2 for offset} 1170 -10 0 0 0.3 0.3 {}
T {matched to XMN1} 1170 150 0 0 0.3 0.3 {}
T {APC switch on the tail's drain} 1170 330 0 0 0.3 0.3 {}
T {side} 1170 350 0 0 0.3 0.3 {}
T {3 uA tail, six times the NB} 1170 510 0 0 0.3 0.3 {}
T {diode} 1170 530 0 0 0.3 0.3 {}
T {NMOS PAIR LOADS} 1520 -125 0 0 0.4 0.4 {layer=4}
T {lvt diode keeps the pair's drain} 1760 -30 0 0 0.3 0.3 {}
T {high; 2 um2 so its line follows} 1760 -10 0 0 0.3 0.3 {}
T {a new input within the reset} 1760 10 0 0 0.3 0.3 {}
T {hold} 1760 30 0 0 0.3 0.3 {}
T {matched to XMPD1} 1760 150 0 0 0.3 0.3 {}
T {NMOS PAIR LOAD BLEED} 2130 -125 0 0 0.4 0.4 {layer=4}
T {APC switch of the bleed} 2370 -30 0 0 0.3 0.3 {}
T {1 uA keeps a load line defined} 2370 150 0 0 0.3 0.3 {}
T {when the NMOS pair is off at low} 2370 170 0 0 0.3 0.3 {}
T {common mode} 2370 190 0 0 0.3 0.3 {}
T {matched to XMBS1} 2370 330 0 0 0.3 0.3 {}
T {matched to XMBL1} 2370 510 0 0 0.3 0.3 {}
T {FOLD MIRRORS} 2750 -125 0 0 0.4 0.4 {layer=4}
T {1:1 copy of the NMOS pair's} 2990 -30 0 0 0.3 0.3 {}
T {side-1 current} 2990 -10 0 0 0.3 0.3 {}
T {APC switch, folds into the other} 2990 150 0 0 0.3 0.3 {}
T {side's sum} 2990 170 0 0 0.3 0.3 {}
T {matched to XMPM1} 2990 330 0 0 0.3 0.3 {}
T {matched to XMPF1} 2990 510 0 0 0.3 0.3 {}
T {SUMMING DIODES, NO SWITCH ON THE LINE SO NO NODE KEEPS AN OLD DECISION} 3360 -125 0 0 0.4 0.4 {layer=4}
T {lvt diode keeps the PMOS pair's} 3600 -30 0 0 0.3 0.3 {}
T {drain low; 2 um2 so its line} 3600 -10 0 0 0.3 0.3 {}
T {settles within the reset hold} 3600 10 0 0 0.3 0.3 {}
T {matched to XMND1} 3600 150 0 0 0.3 0.3 {}
T {LATCH SINKS} 4280 -125 0 0 0.4 0.4 {layer=4}
T {1:1 copy of the side-1 sum pulls} 4520 -30 0 0 0.3 0.3 {}
T {OP} 4520 -10 0 0 0.3 0.3 {}
T {APC switch on the sink's drain} 4520 150 0 0 0.3 0.3 {}
T {matched to XMNK1} 4520 330 0 0 0.3 0.3 {}
T {matched to XMNL1} 4520 510 0 0 0.3 0.3 {}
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
N 1010 -30 1010 -70 {lab=H1}
N 970 0 930 0 {lab=INP}
N 1010 30 1010 70 {lab=SN}
N 1010 0 1070 0 {lab=VSSA}
N 1010 150 1010 110 {lab=H2}
N 970 180 930 180 {lab=INN}
N 1010 210 1010 250 {lab=SN}
N 1010 180 1070 180 {lab=VSSA}
N 1010 330 1010 290 {lab=SN}
N 970 360 930 360 {lab=EN}
N 1010 390 1010 430 {lab=TN}
N 1010 360 1070 360 {lab=VSSA}
N 1010 510 1010 470 {lab=TN}
N 970 540 930 540 {lab=NB}
N 1010 570 1010 610 {lab=VSSA}
N 1010 540 1070 540 {lab=VSSA}
N 1600 30 1600 70 {lab=H1}
N 1560 0 1520 0 {lab=H1}
N 1600 -30 1600 -70 {lab=VDDA}
N 1600 0 1660 0 {lab=VDDA}
N 1600 210 1600 250 {lab=H2}
N 1560 180 1520 180 {lab=H2}
N 1600 150 1600 110 {lab=VDDA}
N 1600 180 1660 180 {lab=VDDA}
N 2210 -30 2210 -70 {lab=H1}
N 2170 0 2130 0 {lab=EN}
N 2210 30 2210 70 {lab=BL1}
N 2210 0 2270 0 {lab=VSSA}
N 2210 150 2210 110 {lab=BL1}
N 2170 180 2130 180 {lab=NB}
N 2210 210 2210 250 {lab=VSSA}
N 2210 180 2270 180 {lab=VSSA}
N 2210 330 2210 290 {lab=H2}
N 2170 360 2130 360 {lab=EN}
N 2210 390 2210 430 {lab=BL2}
N 2210 360 2270 360 {lab=VSSA}
N 2210 510 2210 470 {lab=BL2}
N 2170 540 2130 540 {lab=NB}
N 2210 570 2210 610 {lab=VSSA}
N 2210 540 2270 540 {lab=VSSA}
N 2830 30 2830 70 {lab=F1}
N 2790 0 2750 0 {lab=H1}
N 2830 -30 2830 -70 {lab=VDDA}
N 2830 0 2890 0 {lab=VDDA}
N 2830 210 2830 250 {lab=G2}
N 2790 180 2750 180 {lab=ENB}
N 2830 150 2830 110 {lab=F1}
N 2830 180 2890 180 {lab=VDDA}
N 2830 390 2830 430 {lab=F2}
N 2790 360 2750 360 {lab=H2}
N 2830 330 2830 290 {lab=VDDA}
N 2830 360 2890 360 {lab=VDDA}
N 2830 570 2830 610 {lab=G1}
N 2790 540 2750 540 {lab=ENB}
N 2830 510 2830 470 {lab=F2}
N 2830 540 2890 540 {lab=VDDA}
N 3440 -30 3440 -70 {lab=G1}
N 3400 0 3360 0 {lab=G1}
N 3440 30 3440 70 {lab=VSSA}
N 3440 0 3500 0 {lab=VSSA}
N 3440 150 3440 110 {lab=G2}
N 3400 180 3360 180 {lab=G2}
N 3440 210 3440 250 {lab=VSSA}
N 3440 180 3500 180 {lab=VSSA}
N 4360 -30 4360 -70 {lab=K1}
N 4320 0 4280 0 {lab=G1}
N 4360 30 4360 70 {lab=VSSA}
N 4360 0 4420 0 {lab=VSSA}
N 4360 150 4360 110 {lab=OP}
N 4320 180 4280 180 {lab=EN}
N 4360 210 4360 250 {lab=K1}
N 4360 180 4420 180 {lab=VSSA}
N 4360 330 4360 290 {lab=K2}
N 4320 360 4280 360 {lab=G2}
N 4360 390 4360 430 {lab=VSSA}
N 4360 360 4420 360 {lab=VSSA}
N 4360 510 4360 470 {lab=ON}
N 4320 540 4280 540 {lab=EN}
N 4360 570 4360 610 {lab=K2}
N 4360 540 4420 540 {lab=VSSA}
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
W=48
L=1
nf=48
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
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 390 610 0 1 {name=l13 lab=SP}
C {devices/lab_pin.sym} 310 540 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 390 470 0 1 {name=l15 lab=TP}
C {devices/lab_pin.sym} 450 540 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 0 0 0 {name=MN1
W=10
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 -70 0 1 {name=l17 lab=H1}
C {devices/lab_pin.sym} 930 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 1010 70 0 1 {name=l19 lab=SN}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 180 0 0 {name=MN2
W=10
L=1
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 110 0 1 {name=l21 lab=H2}
C {devices/lab_pin.sym} 930 180 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 1010 250 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 1070 180 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 990 360 0 0 {name=MNS
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 290 0 1 {name=l25 lab=SN}
C {devices/lab_pin.sym} 930 360 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 1010 430 0 1 {name=l27 lab=TN}
C {devices/lab_pin.sym} 1070 360 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 990 540 0 0 {name=MNT
W=12
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 470 0 1 {name=l29 lab=TN}
C {devices/lab_pin.sym} 930 540 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1010 610 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1070 540 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 0 0 0 {name=MPD1
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l33 lab=H1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l34 lab=H1}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 180 0 0 {name=MPD2
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l37 lab=H2}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l38 lab=H2}
C {devices/lab_pin.sym} 1600 110 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 1660 180 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2190 0 0 0 {name=MBS1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2210 -70 0 1 {name=l41 lab=H1}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 2210 70 0 1 {name=l43 lab=BL1}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2190 180 0 0 {name=MBL1
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2210 110 0 1 {name=l45 lab=BL1}
C {devices/lab_pin.sym} 2130 180 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 2210 250 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 2270 180 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2190 360 0 0 {name=MBS2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2210 290 0 1 {name=l49 lab=H2}
C {devices/lab_pin.sym} 2130 360 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 2210 430 0 1 {name=l51 lab=BL2}
C {devices/lab_pin.sym} 2270 360 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2190 540 0 0 {name=MBL2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2210 470 0 1 {name=l53 lab=BL2}
C {devices/lab_pin.sym} 2130 540 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 2210 610 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 2270 540 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2810 0 0 0 {name=MPM1
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 70 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 2750 0 0 0 {name=l58 lab=H1}
C {devices/lab_pin.sym} 2830 -70 0 1 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 2890 0 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2810 180 0 0 {name=MPF1
W=2
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 250 0 1 {name=l61 lab=G2}
C {devices/lab_pin.sym} 2750 180 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 2830 110 0 1 {name=l63 lab=F1}
C {devices/lab_pin.sym} 2890 180 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2810 360 0 0 {name=MPM2
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 430 0 1 {name=l65 lab=F2}
C {devices/lab_pin.sym} 2750 360 0 0 {name=l66 lab=H2}
C {devices/lab_pin.sym} 2830 290 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 2890 360 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2810 540 0 0 {name=MPF2
W=2
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 610 0 1 {name=l69 lab=G1}
C {devices/lab_pin.sym} 2750 540 0 0 {name=l70 lab=ENB}
C {devices/lab_pin.sym} 2830 470 0 1 {name=l71 lab=F2}
C {devices/lab_pin.sym} 2890 540 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 0 0 0 {name=MND1
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -70 0 1 {name=l73 lab=G1}
C {devices/lab_pin.sym} 3360 0 0 0 {name=l74 lab=G1}
C {devices/lab_pin.sym} 3440 70 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 3500 0 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 180 0 0 {name=MND2
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 110 0 1 {name=l77 lab=G2}
C {devices/lab_pin.sym} 3360 180 0 0 {name=l78 lab=G2}
C {devices/lab_pin.sym} 3440 250 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 3500 180 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 0 0 0 {name=MNK1
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4360 -70 0 1 {name=l81 lab=K1}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l82 lab=G1}
C {devices/lab_pin.sym} 4360 70 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4340 180 0 0 {name=MNL1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4360 110 0 1 {name=l85 lab=OP}
C {devices/lab_pin.sym} 4280 180 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 4360 250 0 1 {name=l87 lab=K1}
C {devices/lab_pin.sym} 4420 180 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 360 0 0 {name=MNK2
W=2
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4360 290 0 1 {name=l89 lab=K2}
C {devices/lab_pin.sym} 4280 360 0 0 {name=l90 lab=G2}
C {devices/lab_pin.sym} 4360 430 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 4420 360 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4340 540 0 0 {name=MNL2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4360 470 0 1 {name=l93 lab=ON}
C {devices/lab_pin.sym} 4280 540 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 4360 610 0 1 {name=l95 lab=K2}
C {devices/lab_pin.sym} 4420 540 0 1 {name=l96 lab=VSSA}
