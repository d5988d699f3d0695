v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The cross-coupled NMOS reach VSSD only through the foot XMNF, which opens on the split or on the delayed phase CLKF,} 0 -295 0 0 0.5 0.5 {}
T {whichever comes first, and closes with the reset, so nothing conducts from VDDD to VSSD in reset. The split detectors} 0 -265 0 0 0.5 0.5 {}
T {are equal inverters with a weak PMOS, tripping under the latch's metastable level, buffered to LP and LN.} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/latch.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/latch.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {RESET RELEASE DELAY} 320 -125 0 0 0.4 0.4 {layer=4}
T {three L = 0.8 stages with the} 560 -30 0 0 0.3 0.3 {}
T {drawn chain's 4 fF a node hold} 560 -10 0 0 0.3 0.3 {}
T {the reset about 2.5 ns after EN} 560 10 0 0 0.3 0.3 {}
T {at ss_cold, each edge under 1 ns} 560 30 0 0 0.3 0.3 {}
T {as XMD1N} 560 150 0 0 0.3 0.3 {}
T {as XMD1N} 560 330 0 0 0.3 0.3 {}
T {as XMD1N} 560 510 0 0 0.3 0.3 {}
T {as XMD1N} 560 690 0 0 0.3 0.3 {}
T {as XMD1N} 560 870 0 0 0.3 0.3 {}
T {drives two reset gates and a} 560 1050 0 0 0.3 0.3 {}
T {NAND input} 560 1070 0 0 0.3 0.3 {}
T {drives two reset gates and a} 560 1230 0 0 0.3 0.3 {}
T {NAND input} 560 1250 0 0 0.3 0.3 {}
T {FOOT PHASE} 950 -125 0 0 0.4 0.4 {layer=4}
T {two more L = 0.8 stages open the} 1190 -30 0 0 0.3 0.3 {}
T {foot about 1.3 ns after the} 1190 -10 0 0 0.3 0.3 {}
T {reset release at tt, cm = 0.5,} 1190 10 0 0 0.3 0.3 {}
T {on the drawn chain} 1190 30 0 0 0.3 0.3 {}
T {as XMF1N} 1190 150 0 0 0.3 0.3 {}
T {as XMF1N} 1190 330 0 0 0.3 0.3 {}
T {as XMF1N} 1190 510 0 0 0.3 0.3 {}
T {PMOS RESET} 1580 -125 0 0 0.4 0.4 {layer=4}
T {holds OP near VDDD against the} 1820 -30 0 0 0.3 0.3 {}
T {cascodes' inrush at EN; on while} 1820 -10 0 0 0.3 0.3 {}
T {CLK is low, so minimum L} 1820 10 0 0 0.3 0.3 {}
T {matched to XMR1} 1820 150 0 0 0.3 0.3 {}
T {CROSS-COUPLED INVERTERS} 2210 -125 0 0 0.4 0.4 {layer=4}
T {lvt starts regeneration 0.4 to} 2450 -30 0 0 0.3 0.3 {}
T {0.65 V below VDDD; 2 um2 for the} 2450 -10 0 0 0.3 0.3 {}
T {latch's share of offset} 2450 10 0 0 0.3 0.3 {}
T {matched to XMP5} 2450 150 0 0 0.3 0.3 {}
T {0.4 um2; conducts once the foot} 2450 330 0 0 0.3 0.3 {}
T {opens, whose early phase leaves} 2450 350 0 0 0.3 0.3 {}
T {its mismatch in the offset} 2450 370 0 0 0.3 0.3 {}
T {matched to XMN7} 2450 510 0 0 0.3 0.3 {}
T {foot, on from the split or the} 2450 690 0 0 0.3 0.3 {}
T {delayed phase CLKF until the} 2450 710 0 0 0.3 0.3 {}
T {reset returns} 2450 730 0 0 0.3 0.3 {}
T {SPLIT DETECTORS} 2820 -125 0 0 0.4 0.4 {layer=4}
T {strong NMOS against a weak PMOS} 3060 -30 0 0 0.3 0.3 {}
T {keeps the trip low, 0.71 to 0.79} 3060 -10 0 0 0.3 0.3 {}
T {V over the corners} 3060 10 0 0 0.3 0.3 {}
T {weak PMOS keeps the trip low; L} 3060 150 0 0 0.3 0.3 {}
T {= 0.25 for its leakage at ff_hot} 3060 170 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3060 330 0 0 0.3 0.3 {}
T {the APC gate} 3060 350 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3060 510 0 0 0.3 0.3 {}
T {the APC gate} 3060 530 0 0 0.3 0.3 {}
T {matched to XMTN1} 3060 690 0 0 0.3 0.3 {}
T {matched to XMTP1} 3060 870 0 0 0.3 0.3 {}
T {matched to XMBN1} 3060 1050 0 0 0.3 0.3 {}
T {matched to XMBP1} 3060 1230 0 0 0.3 0.3 {}
T {FOOT CONTROL} 3450 -125 0 0 0.4 0.4 {layer=4}
T {NAND of the detectors, high once} 3690 -30 0 0 0.3 0.3 {}
T {either fired} 3690 -10 0 0 0.3 0.3 {}
T {NAND of the detectors} 3690 150 0 0 0.3 0.3 {}
T {NAND of the detectors} 3690 330 0 0 0.3 0.3 {}
T {NAND of the detectors} 3690 510 0 0 0.3 0.3 {}
T {NAND with the delayed clock, so} 3690 690 0 0 0.3 0.3 {}
T {the foot is off in reset} 3690 710 0 0 0.3 0.3 {}
T {the split, or} 3690 870 0 0 0.3 0.3 {}
T {the delayed phase, whichever} 3690 1050 0 0 0.3 0.3 {}
T {comes first} 3690 1070 0 0 0.3 0.3 {}
T {NAND with the delayed clock} 3690 1230 0 0 0.3 0.3 {}
T {two in series, the OR of split} 4320 -30 0 0 0.3 0.3 {}
T {and CLKF} 4320 -10 0 0 0.3 0.3 {}
T {two in series} 4320 150 0 0 0.3 0.3 {}
T {foot driver} 4320 330 0 0 0.3 0.3 {}
T {foot driver} 4320 510 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=D1}
N 360 0 320 0 {lab=CLKI}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=D1}
N 360 180 320 180 {lab=CLKI}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 400 330 400 290 {lab=D2}
N 360 360 320 360 {lab=D1}
N 400 390 400 430 {lab=VSSD}
N 400 360 460 360 {lab=VSSD}
N 400 570 400 610 {lab=D2}
N 360 540 320 540 {lab=D1}
N 400 510 400 470 {lab=VDDD}
N 400 540 460 540 {lab=VDDD}
N 400 690 400 650 {lab=D3}
N 360 720 320 720 {lab=D2}
N 400 750 400 790 {lab=VSSD}
N 400 720 460 720 {lab=VSSD}
N 400 930 400 970 {lab=D3}
N 360 900 320 900 {lab=D2}
N 400 870 400 830 {lab=VDDD}
N 400 900 460 900 {lab=VDDD}
N 400 1050 400 1010 {lab=CLKR}
N 360 1080 320 1080 {lab=D3}
N 400 1110 400 1150 {lab=VSSD}
N 400 1080 460 1080 {lab=VSSD}
N 400 1290 400 1330 {lab=CLKR}
N 360 1260 320 1260 {lab=D3}
N 400 1230 400 1190 {lab=VDDD}
N 400 1260 460 1260 {lab=VDDD}
N 1030 -30 1030 -70 {lab=E1}
N 990 0 950 0 {lab=CLKR}
N 1030 30 1030 70 {lab=VSSD}
N 1030 0 1090 0 {lab=VSSD}
N 1030 210 1030 250 {lab=E1}
N 990 180 950 180 {lab=CLKR}
N 1030 150 1030 110 {lab=VDDD}
N 1030 180 1090 180 {lab=VDDD}
N 1030 330 1030 290 {lab=CLKF}
N 990 360 950 360 {lab=E1}
N 1030 390 1030 430 {lab=VSSD}
N 1030 360 1090 360 {lab=VSSD}
N 1030 570 1030 610 {lab=CLKF}
N 990 540 950 540 {lab=E1}
N 1030 510 1030 470 {lab=VDDD}
N 1030 540 1090 540 {lab=VDDD}
N 1660 30 1660 70 {lab=OP}
N 1620 0 1580 0 {lab=CLKR}
N 1660 -30 1660 -70 {lab=VDDD}
N 1660 0 1720 0 {lab=VDDD}
N 1660 210 1660 250 {lab=ON}
N 1620 180 1580 180 {lab=CLKR}
N 1660 150 1660 110 {lab=VDDD}
N 1660 180 1720 180 {lab=VDDD}
N 2290 30 2290 70 {lab=OP}
N 2250 0 2210 0 {lab=ON}
N 2290 -30 2290 -70 {lab=VDDD}
N 2290 0 2350 0 {lab=VDDD}
N 2290 210 2290 250 {lab=ON}
N 2250 180 2210 180 {lab=OP}
N 2290 150 2290 110 {lab=VDDD}
N 2290 180 2350 180 {lab=VDDD}
N 2290 330 2290 290 {lab=OP}
N 2250 360 2210 360 {lab=ON}
N 2290 390 2290 430 {lab=FT}
N 2290 360 2350 360 {lab=VSSD}
N 2290 510 2290 470 {lab=ON}
N 2250 540 2210 540 {lab=OP}
N 2290 570 2290 610 {lab=FT}
N 2290 540 2350 540 {lab=VSSD}
N 2290 690 2290 650 {lab=FT}
N 2250 720 2210 720 {lab=HOLD}
N 2290 750 2290 790 {lab=VSSD}
N 2290 720 2350 720 {lab=VSSD}
N 2900 -30 2900 -70 {lab=DP}
N 2860 0 2820 0 {lab=OP}
N 2900 30 2900 70 {lab=VSSD}
N 2900 0 2960 0 {lab=VSSD}
N 2900 210 2900 250 {lab=DP}
N 2860 180 2820 180 {lab=OP}
N 2900 150 2900 110 {lab=VDDD}
N 2900 180 2960 180 {lab=VDDD}
N 2900 330 2900 290 {lab=LP}
N 2860 360 2820 360 {lab=DP}
N 2900 390 2900 430 {lab=VSSD}
N 2900 360 2960 360 {lab=VSSD}
N 2900 570 2900 610 {lab=LP}
N 2860 540 2820 540 {lab=DP}
N 2900 510 2900 470 {lab=VDDD}
N 2900 540 2960 540 {lab=VDDD}
N 2900 690 2900 650 {lab=DN}
N 2860 720 2820 720 {lab=ON}
N 2900 750 2900 790 {lab=VSSD}
N 2900 720 2960 720 {lab=VSSD}
N 2900 930 2900 970 {lab=DN}
N 2860 900 2820 900 {lab=ON}
N 2900 870 2900 830 {lab=VDDD}
N 2900 900 2960 900 {lab=VDDD}
N 2900 1050 2900 1010 {lab=LN}
N 2860 1080 2820 1080 {lab=DN}
N 2900 1110 2900 1150 {lab=VSSD}
N 2900 1080 2960 1080 {lab=VSSD}
N 2900 1290 2900 1330 {lab=LN}
N 2860 1260 2820 1260 {lab=DN}
N 2900 1230 2900 1190 {lab=VDDD}
N 2900 1260 2960 1260 {lab=VDDD}
N 3530 -30 3530 -70 {lab=SPL}
N 3490 0 3450 0 {lab=LP}
N 3530 30 3530 70 {lab=SX}
N 3530 0 3590 0 {lab=VSSD}
N 3530 150 3530 110 {lab=SX}
N 3490 180 3450 180 {lab=LN}
N 3530 210 3530 250 {lab=VSSD}
N 3530 180 3590 180 {lab=VSSD}
N 3530 390 3530 430 {lab=SPL}
N 3490 360 3450 360 {lab=LP}
N 3530 330 3530 290 {lab=VDDD}
N 3530 360 3590 360 {lab=VDDD}
N 3530 570 3530 610 {lab=SPL}
N 3490 540 3450 540 {lab=LN}
N 3530 510 3530 470 {lab=VDDD}
N 3530 540 3590 540 {lab=VDDD}
N 3530 690 3530 650 {lab=HB}
N 3490 720 3450 720 {lab=CLKR}
N 3530 750 3530 790 {lab=HX}
N 3530 720 3590 720 {lab=VSSD}
N 3530 870 3530 830 {lab=HX}
N 3490 900 3450 900 {lab=SPL}
N 3530 930 3530 970 {lab=VSSD}
N 3530 900 3590 900 {lab=VSSD}
N 3530 1050 3530 1010 {lab=HX}
N 3490 1080 3450 1080 {lab=CLKF}
N 3530 1110 3530 1150 {lab=VSSD}
N 3530 1080 3590 1080 {lab=VSSD}
N 3530 1290 3530 1330 {lab=HB}
N 3490 1260 3450 1260 {lab=CLKR}
N 3530 1230 3530 1190 {lab=VDDD}
N 3530 1260 3590 1260 {lab=VDDD}
N 4160 30 4160 70 {lab=HB}
N 4120 0 4080 0 {lab=SPL}
N 4160 -30 4160 -70 {lab=HY}
N 4160 0 4220 0 {lab=VDDD}
N 4160 210 4160 250 {lab=HY}
N 4120 180 4080 180 {lab=CLKF}
N 4160 150 4160 110 {lab=VDDD}
N 4160 180 4220 180 {lab=VDDD}
N 4160 330 4160 290 {lab=HOLD}
N 4120 360 4080 360 {lab=HB}
N 4160 390 4160 430 {lab=VSSD}
N 4160 360 4220 360 {lab=VSSD}
N 4160 570 4160 610 {lab=HOLD}
N 4120 540 4080 540 {lab=HB}
N 4160 510 4160 470 {lab=VDDD}
N 4160 540 4220 540 {lab=VDDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLKI}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OP}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ON}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=LP}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MD1N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l2 lab=CLKI}
C {devices/lab_pin.sym} 400 70 0 1 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 180 0 0 {name=MD1P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l5 lab=D1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=CLKI}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 460 180 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 360 0 0 {name=MD2N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 290 0 1 {name=l9 lab=D2}
C {devices/lab_pin.sym} 320 360 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 400 430 0 1 {name=l11 lab=VSSD}
C {devices/lab_pin.sym} 460 360 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 540 0 0 {name=MD2P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 610 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 320 540 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 400 470 0 1 {name=l15 lab=VDDD}
C {devices/lab_pin.sym} 460 540 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 720 0 0 {name=MD3N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 650 0 1 {name=l17 lab=D3}
C {devices/lab_pin.sym} 320 720 0 0 {name=l18 lab=D2}
C {devices/lab_pin.sym} 400 790 0 1 {name=l19 lab=VSSD}
C {devices/lab_pin.sym} 460 720 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 900 0 0 {name=MD3P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 970 0 1 {name=l21 lab=D3}
C {devices/lab_pin.sym} 320 900 0 0 {name=l22 lab=D2}
C {devices/lab_pin.sym} 400 830 0 1 {name=l23 lab=VDDD}
C {devices/lab_pin.sym} 460 900 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 1080 0 0 {name=MD4N
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1010 0 1 {name=l25 lab=CLKR}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l26 lab=D3}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l27 lab=VSSD}
C {devices/lab_pin.sym} 460 1080 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 1260 0 0 {name=MD4P
W=1.68
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l29 lab=CLKR}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l30 lab=D3}
C {devices/lab_pin.sym} 400 1190 0 1 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 460 1260 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1010 0 0 0 {name=MF1N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -70 0 1 {name=l33 lab=E1}
C {devices/lab_pin.sym} 950 0 0 0 {name=l34 lab=CLKR}
C {devices/lab_pin.sym} 1030 70 0 1 {name=l35 lab=VSSD}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 180 0 0 {name=MF1P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 250 0 1 {name=l37 lab=E1}
C {devices/lab_pin.sym} 950 180 0 0 {name=l38 lab=CLKR}
C {devices/lab_pin.sym} 1030 110 0 1 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 1090 180 0 1 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1010 360 0 0 {name=MF2N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 290 0 1 {name=l41 lab=CLKF}
C {devices/lab_pin.sym} 950 360 0 0 {name=l42 lab=E1}
C {devices/lab_pin.sym} 1030 430 0 1 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 1090 360 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 540 0 0 {name=MF2P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 610 0 1 {name=l45 lab=CLKF}
C {devices/lab_pin.sym} 950 540 0 0 {name=l46 lab=E1}
C {devices/lab_pin.sym} 1030 470 0 1 {name=l47 lab=VDDD}
C {devices/lab_pin.sym} 1090 540 0 1 {name=l48 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MR1
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l49 lab=OP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 lab=CLKR}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l51 lab=VDDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l52 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 180 0 0 {name=MR2
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 250 0 1 {name=l53 lab=ON}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l54 lab=CLKR}
C {devices/lab_pin.sym} 1660 110 0 1 {name=l55 lab=VDDD}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l56 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 0 0 0 {name=MP5
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2290 70 0 1 {name=l57 lab=OP}
C {devices/lab_pin.sym} 2210 0 0 0 {name=l58 lab=ON}
C {devices/lab_pin.sym} 2290 -70 0 1 {name=l59 lab=VDDD}
C {devices/lab_pin.sym} 2350 0 0 1 {name=l60 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 180 0 0 {name=MP6
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2290 250 0 1 {name=l61 lab=ON}
C {devices/lab_pin.sym} 2210 180 0 0 {name=l62 lab=OP}
C {devices/lab_pin.sym} 2290 110 0 1 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 2350 180 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2270 360 0 0 {name=MN7
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2290 290 0 1 {name=l65 lab=OP}
C {devices/lab_pin.sym} 2210 360 0 0 {name=l66 lab=ON}
C {devices/lab_pin.sym} 2290 430 0 1 {name=l67 lab=FT}
C {devices/lab_pin.sym} 2350 360 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2270 540 0 0 {name=MN8
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2290 470 0 1 {name=l69 lab=ON}
C {devices/lab_pin.sym} 2210 540 0 0 {name=l70 lab=OP}
C {devices/lab_pin.sym} 2290 610 0 1 {name=l71 lab=FT}
C {devices/lab_pin.sym} 2350 540 0 1 {name=l72 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2270 720 0 0 {name=MNF
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2290 650 0 1 {name=l73 lab=FT}
C {devices/lab_pin.sym} 2210 720 0 0 {name=l74 lab=HOLD}
C {devices/lab_pin.sym} 2290 790 0 1 {name=l75 lab=VSSD}
C {devices/lab_pin.sym} 2350 720 0 1 {name=l76 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MTN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -70 0 1 {name=l77 lab=DP}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l78 lab=OP}
C {devices/lab_pin.sym} 2900 70 0 1 {name=l79 lab=VSSD}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l80 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 180 0 0 {name=MTP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 250 0 1 {name=l81 lab=DP}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l82 lab=OP}
C {devices/lab_pin.sym} 2900 110 0 1 {name=l83 lab=VDDD}
C {devices/lab_pin.sym} 2960 180 0 1 {name=l84 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 360 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l85 lab=LP}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l86 lab=DP}
C {devices/lab_pin.sym} 2900 430 0 1 {name=l87 lab=VSSD}
C {devices/lab_pin.sym} 2960 360 0 1 {name=l88 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 540 0 0 {name=MBP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 610 0 1 {name=l89 lab=LP}
C {devices/lab_pin.sym} 2820 540 0 0 {name=l90 lab=DP}
C {devices/lab_pin.sym} 2900 470 0 1 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 2960 540 0 1 {name=l92 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 720 0 0 {name=MTN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 650 0 1 {name=l93 lab=DN}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l94 lab=ON}
C {devices/lab_pin.sym} 2900 790 0 1 {name=l95 lab=VSSD}
C {devices/lab_pin.sym} 2960 720 0 1 {name=l96 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 900 0 0 {name=MTP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 970 0 1 {name=l97 lab=DN}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l98 lab=ON}
C {devices/lab_pin.sym} 2900 830 0 1 {name=l99 lab=VDDD}
C {devices/lab_pin.sym} 2960 900 0 1 {name=l100 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1080 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 1010 0 1 {name=l101 lab=LN}
C {devices/lab_pin.sym} 2820 1080 0 0 {name=l102 lab=DN}
C {devices/lab_pin.sym} 2900 1150 0 1 {name=l103 lab=VSSD}
C {devices/lab_pin.sym} 2960 1080 0 1 {name=l104 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1260 0 0 {name=MBP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 1330 0 1 {name=l105 lab=LN}
C {devices/lab_pin.sym} 2820 1260 0 0 {name=l106 lab=DN}
C {devices/lab_pin.sym} 2900 1190 0 1 {name=l107 lab=VDDD}
C {devices/lab_pin.sym} 2960 1260 0 1 {name=l108 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3510 0 0 0 {name=MSN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 -70 0 1 {name=l109 lab=SPL}
C {devices/lab_pin.sym} 3450 0 0 0 {name=l110 lab=LP}
C {devices/lab_pin.sym} 3530 70 0 1 {name=l111 lab=SX}
C {devices/lab_pin.sym} 3590 0 0 1 {name=l112 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3510 180 0 0 {name=MSN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 110 0 1 {name=l113 lab=SX}
C {devices/lab_pin.sym} 3450 180 0 0 {name=l114 lab=LN}
C {devices/lab_pin.sym} 3530 250 0 1 {name=l115 lab=VSSD}
C {devices/lab_pin.sym} 3590 180 0 1 {name=l116 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3510 360 0 0 {name=MSP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 430 0 1 {name=l117 lab=SPL}
C {devices/lab_pin.sym} 3450 360 0 0 {name=l118 lab=LP}
C {devices/lab_pin.sym} 3530 290 0 1 {name=l119 lab=VDDD}
C {devices/lab_pin.sym} 3590 360 0 1 {name=l120 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 3510 540 0 0 {name=MSP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 610 0 1 {name=l121 lab=SPL}
C {devices/lab_pin.sym} 3450 540 0 0 {name=l122 lab=LN}
C {devices/lab_pin.sym} 3530 470 0 1 {name=l123 lab=VDDD}
C {devices/lab_pin.sym} 3590 540 0 1 {name=l124 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3510 720 0 0 {name=MHN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 650 0 1 {name=l125 lab=HB}
C {devices/lab_pin.sym} 3450 720 0 0 {name=l126 lab=CLKR}
C {devices/lab_pin.sym} 3530 790 0 1 {name=l127 lab=HX}
C {devices/lab_pin.sym} 3590 720 0 1 {name=l128 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3510 900 0 0 {name=MHN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 830 0 1 {name=l129 lab=HX}
C {devices/lab_pin.sym} 3450 900 0 0 {name=l130 lab=SPL}
C {devices/lab_pin.sym} 3530 970 0 1 {name=l131 lab=VSSD}
C {devices/lab_pin.sym} 3590 900 0 1 {name=l132 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3510 1080 0 0 {name=MHN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 1010 0 1 {name=l133 lab=HX}
C {devices/lab_pin.sym} 3450 1080 0 0 {name=l134 lab=CLKF}
C {devices/lab_pin.sym} 3530 1150 0 1 {name=l135 lab=VSSD}
C {devices/lab_pin.sym} 3590 1080 0 1 {name=l136 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3510 1260 0 0 {name=MHP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3530 1330 0 1 {name=l137 lab=HB}
C {devices/lab_pin.sym} 3450 1260 0 0 {name=l138 lab=CLKR}
C {devices/lab_pin.sym} 3530 1190 0 1 {name=l139 lab=VDDD}
C {devices/lab_pin.sym} 3590 1260 0 1 {name=l140 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4140 0 0 0 {name=MHP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4160 70 0 1 {name=l141 lab=HB}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l142 lab=SPL}
C {devices/lab_pin.sym} 4160 -70 0 1 {name=l143 lab=HY}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l144 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4140 180 0 0 {name=MHP4
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4160 250 0 1 {name=l145 lab=HY}
C {devices/lab_pin.sym} 4080 180 0 0 {name=l146 lab=CLKF}
C {devices/lab_pin.sym} 4160 110 0 1 {name=l147 lab=VDDD}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l148 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4140 360 0 0 {name=MHN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4160 290 0 1 {name=l149 lab=HOLD}
C {devices/lab_pin.sym} 4080 360 0 0 {name=l150 lab=HB}
C {devices/lab_pin.sym} 4160 430 0 1 {name=l151 lab=VSSD}
C {devices/lab_pin.sym} 4220 360 0 1 {name=l152 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 4140 540 0 0 {name=MHP3
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4160 610 0 1 {name=l153 lab=HOLD}
C {devices/lab_pin.sym} 4080 540 0 0 {name=l154 lab=HB}
C {devices/lab_pin.sym} 4160 470 0 1 {name=l155 lab=VDDD}
C {devices/lab_pin.sym} 4220 540 0 1 {name=l156 lab=VDDD}
