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
T {five L = 0.8 stages hold the} 560 -30 0 0 0.3 0.3 {}
T {reset about 2 ns after EN at} 560 -10 0 0 0.3 0.3 {}
T {ss_cold, each edge under 1 ns} 560 10 0 0 0.3 0.3 {}
T {as XMD1N} 560 150 0 0 0.3 0.3 {}
T {as XMD1N} 560 330 0 0 0.3 0.3 {}
T {as XMD1N} 560 510 0 0 0.3 0.3 {}
T {as XMD1N} 560 690 0 0 0.3 0.3 {}
T {as XMD1N} 560 870 0 0 0.3 0.3 {}
T {as XMD1N} 560 1050 0 0 0.3 0.3 {}
T {as XMD1N} 560 1230 0 0 0.3 0.3 {}
T {as XMD1N} 1150 -30 0 0 0.3 0.3 {}
T {as XMD1N} 1150 150 0 0 0.3 0.3 {}
T {drives two reset gates and a} 1150 330 0 0 0.3 0.3 {}
T {NAND input} 1150 350 0 0 0.3 0.3 {}
T {drives two reset gates and a} 1150 510 0 0 0.3 0.3 {}
T {NAND input} 1150 530 0 0 0.3 0.3 {}
T {FOOT PHASE} 1510 -125 0 0 0.4 0.4 {layer=4}
T {four more L = 0.8 stages open} 1750 -30 0 0 0.3 0.3 {}
T {the foot about 1.3 ns after the} 1750 -10 0 0 0.3 0.3 {}
T {reset release at tt, cm = 0.5} 1750 10 0 0 0.3 0.3 {}
T {(decision study)} 1750 30 0 0 0.3 0.3 {}
T {as XMF1N} 1750 150 0 0 0.3 0.3 {}
T {as XMF1N} 1750 330 0 0 0.3 0.3 {}
T {as XMF1N} 1750 510 0 0 0.3 0.3 {}
T {as XMF1N} 1750 690 0 0 0.3 0.3 {}
T {as XMF1N} 1750 870 0 0 0.3 0.3 {}
T {as XMF1N} 1750 1050 0 0 0.3 0.3 {}
T {as XMF1N} 1750 1230 0 0 0.3 0.3 {}
T {PMOS RESET} 2130 -125 0 0 0.4 0.4 {layer=4}
T {holds OP near VDDD against the} 2370 -30 0 0 0.3 0.3 {}
T {cascodes' inrush at EN; on while} 2370 -10 0 0 0.3 0.3 {}
T {CLK is low, so minimum L} 2370 10 0 0 0.3 0.3 {}
T {matched to XMR1} 2370 150 0 0 0.3 0.3 {}
T {CROSS-COUPLED INVERTERS} 2760 -125 0 0 0.4 0.4 {layer=4}
T {lvt starts regeneration 0.4 to} 3000 -30 0 0 0.3 0.3 {}
T {0.65 V below VDDD; 2 um2 for the} 3000 -10 0 0 0.3 0.3 {}
T {latch's share of offset} 3000 10 0 0 0.3 0.3 {}
T {matched to XMP5} 3000 150 0 0 0.3 0.3 {}
T {0.4 um2; conducts once the foot} 3000 330 0 0 0.3 0.3 {}
T {opens, whose early phase leaves} 3000 350 0 0 0.3 0.3 {}
T {its mismatch in the offset} 3000 370 0 0 0.3 0.3 {}
T {matched to XMN7} 3000 510 0 0 0.3 0.3 {}
T {foot, on from the split or the} 3000 690 0 0 0.3 0.3 {}
T {delayed phase CLKF until the} 3000 710 0 0 0.3 0.3 {}
T {reset returns} 3000 730 0 0 0.3 0.3 {}
T {SPLIT DETECTORS} 3370 -125 0 0 0.4 0.4 {layer=4}
T {strong NMOS against a weak PMOS} 3610 -30 0 0 0.3 0.3 {}
T {keeps the trip low, 0.71 to 0.79} 3610 -10 0 0 0.3 0.3 {}
T {V over the corners} 3610 10 0 0 0.3 0.3 {}
T {weak PMOS keeps the trip low; L} 3610 150 0 0 0.3 0.3 {}
T {= 0.25 for its leakage at ff_hot} 3610 170 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3610 330 0 0 0.3 0.3 {}
T {the APC gate} 3610 350 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3610 510 0 0 0.3 0.3 {}
T {the APC gate} 3610 530 0 0 0.3 0.3 {}
T {matched to XMTN1} 3610 690 0 0 0.3 0.3 {}
T {matched to XMTP1} 3610 870 0 0 0.3 0.3 {}
T {matched to XMBN1} 3610 1050 0 0 0.3 0.3 {}
T {matched to XMBP1} 3610 1230 0 0 0.3 0.3 {}
T {FOOT CONTROL} 4000 -125 0 0 0.4 0.4 {layer=4}
T {NAND of the detectors, high once} 4240 -30 0 0 0.3 0.3 {}
T {either fired} 4240 -10 0 0 0.3 0.3 {}
T {NAND of the detectors} 4240 150 0 0 0.3 0.3 {}
T {NAND of the detectors} 4240 330 0 0 0.3 0.3 {}
T {NAND of the detectors} 4240 510 0 0 0.3 0.3 {}
T {NAND with the delayed clock, so} 4240 690 0 0 0.3 0.3 {}
T {the foot is off in reset} 4240 710 0 0 0.3 0.3 {}
T {the split, or} 4240 870 0 0 0.3 0.3 {}
T {the delayed phase, whichever} 4240 1050 0 0 0.3 0.3 {}
T {comes first} 4240 1070 0 0 0.3 0.3 {}
T {NAND with the delayed clock} 4240 1230 0 0 0.3 0.3 {}
T {two in series, the OR of split} 4870 -30 0 0 0.3 0.3 {}
T {and CLKF} 4870 -10 0 0 0.3 0.3 {}
T {two in series} 4870 150 0 0 0.3 0.3 {}
T {foot driver} 4870 330 0 0 0.3 0.3 {}
T {foot driver} 4870 510 0 0 0.3 0.3 {}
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
N 400 1050 400 1010 {lab=D4}
N 360 1080 320 1080 {lab=D3}
N 400 1110 400 1150 {lab=VSSD}
N 400 1080 460 1080 {lab=VSSD}
N 400 1290 400 1330 {lab=D4}
N 360 1260 320 1260 {lab=D3}
N 400 1230 400 1190 {lab=VDDD}
N 400 1260 460 1260 {lab=VDDD}
N 990 -30 990 -70 {lab=D5}
N 950 0 910 0 {lab=D4}
N 990 30 990 70 {lab=VSSD}
N 990 0 1050 0 {lab=VSSD}
N 990 210 990 250 {lab=D5}
N 950 180 910 180 {lab=D4}
N 990 150 990 110 {lab=VDDD}
N 990 180 1050 180 {lab=VDDD}
N 990 330 990 290 {lab=CLKR}
N 950 360 910 360 {lab=D5}
N 990 390 990 430 {lab=VSSD}
N 990 360 1050 360 {lab=VSSD}
N 990 570 990 610 {lab=CLKR}
N 950 540 910 540 {lab=D5}
N 990 510 990 470 {lab=VDDD}
N 990 540 1050 540 {lab=VDDD}
N 1590 -30 1590 -70 {lab=E1}
N 1550 0 1510 0 {lab=CLKR}
N 1590 30 1590 70 {lab=VSSD}
N 1590 0 1650 0 {lab=VSSD}
N 1590 210 1590 250 {lab=E1}
N 1550 180 1510 180 {lab=CLKR}
N 1590 150 1590 110 {lab=VDDD}
N 1590 180 1650 180 {lab=VDDD}
N 1590 330 1590 290 {lab=E2}
N 1550 360 1510 360 {lab=E1}
N 1590 390 1590 430 {lab=VSSD}
N 1590 360 1650 360 {lab=VSSD}
N 1590 570 1590 610 {lab=E2}
N 1550 540 1510 540 {lab=E1}
N 1590 510 1590 470 {lab=VDDD}
N 1590 540 1650 540 {lab=VDDD}
N 1590 690 1590 650 {lab=E3}
N 1550 720 1510 720 {lab=E2}
N 1590 750 1590 790 {lab=VSSD}
N 1590 720 1650 720 {lab=VSSD}
N 1590 930 1590 970 {lab=E3}
N 1550 900 1510 900 {lab=E2}
N 1590 870 1590 830 {lab=VDDD}
N 1590 900 1650 900 {lab=VDDD}
N 1590 1050 1590 1010 {lab=CLKF}
N 1550 1080 1510 1080 {lab=E3}
N 1590 1110 1590 1150 {lab=VSSD}
N 1590 1080 1650 1080 {lab=VSSD}
N 1590 1290 1590 1330 {lab=CLKF}
N 1550 1260 1510 1260 {lab=E3}
N 1590 1230 1590 1190 {lab=VDDD}
N 1590 1260 1650 1260 {lab=VDDD}
N 2210 30 2210 70 {lab=OP}
N 2170 0 2130 0 {lab=CLKR}
N 2210 -30 2210 -70 {lab=VDDD}
N 2210 0 2270 0 {lab=VDDD}
N 2210 210 2210 250 {lab=ON}
N 2170 180 2130 180 {lab=CLKR}
N 2210 150 2210 110 {lab=VDDD}
N 2210 180 2270 180 {lab=VDDD}
N 2840 30 2840 70 {lab=OP}
N 2800 0 2760 0 {lab=ON}
N 2840 -30 2840 -70 {lab=VDDD}
N 2840 0 2900 0 {lab=VDDD}
N 2840 210 2840 250 {lab=ON}
N 2800 180 2760 180 {lab=OP}
N 2840 150 2840 110 {lab=VDDD}
N 2840 180 2900 180 {lab=VDDD}
N 2840 330 2840 290 {lab=OP}
N 2800 360 2760 360 {lab=ON}
N 2840 390 2840 430 {lab=FT}
N 2840 360 2900 360 {lab=VSSD}
N 2840 510 2840 470 {lab=ON}
N 2800 540 2760 540 {lab=OP}
N 2840 570 2840 610 {lab=FT}
N 2840 540 2900 540 {lab=VSSD}
N 2840 690 2840 650 {lab=FT}
N 2800 720 2760 720 {lab=HOLD}
N 2840 750 2840 790 {lab=VSSD}
N 2840 720 2900 720 {lab=VSSD}
N 3450 -30 3450 -70 {lab=DP}
N 3410 0 3370 0 {lab=OP}
N 3450 30 3450 70 {lab=VSSD}
N 3450 0 3510 0 {lab=VSSD}
N 3450 210 3450 250 {lab=DP}
N 3410 180 3370 180 {lab=OP}
N 3450 150 3450 110 {lab=VDDD}
N 3450 180 3510 180 {lab=VDDD}
N 3450 330 3450 290 {lab=LP}
N 3410 360 3370 360 {lab=DP}
N 3450 390 3450 430 {lab=VSSD}
N 3450 360 3510 360 {lab=VSSD}
N 3450 570 3450 610 {lab=LP}
N 3410 540 3370 540 {lab=DP}
N 3450 510 3450 470 {lab=VDDD}
N 3450 540 3510 540 {lab=VDDD}
N 3450 690 3450 650 {lab=DN}
N 3410 720 3370 720 {lab=ON}
N 3450 750 3450 790 {lab=VSSD}
N 3450 720 3510 720 {lab=VSSD}
N 3450 930 3450 970 {lab=DN}
N 3410 900 3370 900 {lab=ON}
N 3450 870 3450 830 {lab=VDDD}
N 3450 900 3510 900 {lab=VDDD}
N 3450 1050 3450 1010 {lab=LN}
N 3410 1080 3370 1080 {lab=DN}
N 3450 1110 3450 1150 {lab=VSSD}
N 3450 1080 3510 1080 {lab=VSSD}
N 3450 1290 3450 1330 {lab=LN}
N 3410 1260 3370 1260 {lab=DN}
N 3450 1230 3450 1190 {lab=VDDD}
N 3450 1260 3510 1260 {lab=VDDD}
N 4080 -30 4080 -70 {lab=SPL}
N 4040 0 4000 0 {lab=LP}
N 4080 30 4080 70 {lab=SX}
N 4080 0 4140 0 {lab=VSSD}
N 4080 150 4080 110 {lab=SX}
N 4040 180 4000 180 {lab=LN}
N 4080 210 4080 250 {lab=VSSD}
N 4080 180 4140 180 {lab=VSSD}
N 4080 390 4080 430 {lab=SPL}
N 4040 360 4000 360 {lab=LP}
N 4080 330 4080 290 {lab=VDDD}
N 4080 360 4140 360 {lab=VDDD}
N 4080 570 4080 610 {lab=SPL}
N 4040 540 4000 540 {lab=LN}
N 4080 510 4080 470 {lab=VDDD}
N 4080 540 4140 540 {lab=VDDD}
N 4080 690 4080 650 {lab=HB}
N 4040 720 4000 720 {lab=CLKR}
N 4080 750 4080 790 {lab=HX}
N 4080 720 4140 720 {lab=VSSD}
N 4080 870 4080 830 {lab=HX}
N 4040 900 4000 900 {lab=SPL}
N 4080 930 4080 970 {lab=VSSD}
N 4080 900 4140 900 {lab=VSSD}
N 4080 1050 4080 1010 {lab=HX}
N 4040 1080 4000 1080 {lab=CLKF}
N 4080 1110 4080 1150 {lab=VSSD}
N 4080 1080 4140 1080 {lab=VSSD}
N 4080 1290 4080 1330 {lab=HB}
N 4040 1260 4000 1260 {lab=CLKR}
N 4080 1230 4080 1190 {lab=VDDD}
N 4080 1260 4140 1260 {lab=VDDD}
N 4710 30 4710 70 {lab=HB}
N 4670 0 4630 0 {lab=SPL}
N 4710 -30 4710 -70 {lab=HY}
N 4710 0 4770 0 {lab=VDDD}
N 4710 210 4710 250 {lab=HY}
N 4670 180 4630 180 {lab=CLKF}
N 4710 150 4710 110 {lab=VDDD}
N 4710 180 4770 180 {lab=VDDD}
N 4710 330 4710 290 {lab=HOLD}
N 4670 360 4630 360 {lab=HB}
N 4710 390 4710 430 {lab=VSSD}
N 4710 360 4770 360 {lab=VSSD}
N 4710 570 4710 610 {lab=HOLD}
N 4670 540 4630 540 {lab=HB}
N 4710 510 4710 470 {lab=VDDD}
N 4710 540 4770 540 {lab=VDDD}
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
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1010 0 1 {name=l25 lab=D4}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l26 lab=D3}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l27 lab=VSSD}
C {devices/lab_pin.sym} 460 1080 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 1260 0 0 {name=MD4P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l29 lab=D4}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l30 lab=D3}
C {devices/lab_pin.sym} 400 1190 0 1 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 460 1260 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 970 0 0 0 {name=MD5N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 990 -70 0 1 {name=l33 lab=D5}
C {devices/lab_pin.sym} 910 0 0 0 {name=l34 lab=D4}
C {devices/lab_pin.sym} 990 70 0 1 {name=l35 lab=VSSD}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 970 180 0 0 {name=MD5P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 990 250 0 1 {name=l37 lab=D5}
C {devices/lab_pin.sym} 910 180 0 0 {name=l38 lab=D4}
C {devices/lab_pin.sym} 990 110 0 1 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 1050 180 0 1 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 970 360 0 0 {name=MD6N
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 990 290 0 1 {name=l41 lab=CLKR}
C {devices/lab_pin.sym} 910 360 0 0 {name=l42 lab=D5}
C {devices/lab_pin.sym} 990 430 0 1 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 1050 360 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 970 540 0 0 {name=MD6P
W=1.68
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 990 610 0 1 {name=l45 lab=CLKR}
C {devices/lab_pin.sym} 910 540 0 0 {name=l46 lab=D5}
C {devices/lab_pin.sym} 990 470 0 1 {name=l47 lab=VDDD}
C {devices/lab_pin.sym} 1050 540 0 1 {name=l48 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1570 0 0 0 {name=MF1N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 -70 0 1 {name=l49 lab=E1}
C {devices/lab_pin.sym} 1510 0 0 0 {name=l50 lab=CLKR}
C {devices/lab_pin.sym} 1590 70 0 1 {name=l51 lab=VSSD}
C {devices/lab_pin.sym} 1650 0 0 1 {name=l52 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1570 180 0 0 {name=MF1P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 250 0 1 {name=l53 lab=E1}
C {devices/lab_pin.sym} 1510 180 0 0 {name=l54 lab=CLKR}
C {devices/lab_pin.sym} 1590 110 0 1 {name=l55 lab=VDDD}
C {devices/lab_pin.sym} 1650 180 0 1 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1570 360 0 0 {name=MF2N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 290 0 1 {name=l57 lab=E2}
C {devices/lab_pin.sym} 1510 360 0 0 {name=l58 lab=E1}
C {devices/lab_pin.sym} 1590 430 0 1 {name=l59 lab=VSSD}
C {devices/lab_pin.sym} 1650 360 0 1 {name=l60 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1570 540 0 0 {name=MF2P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 610 0 1 {name=l61 lab=E2}
C {devices/lab_pin.sym} 1510 540 0 0 {name=l62 lab=E1}
C {devices/lab_pin.sym} 1590 470 0 1 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 1650 540 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1570 720 0 0 {name=MF3N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 650 0 1 {name=l65 lab=E3}
C {devices/lab_pin.sym} 1510 720 0 0 {name=l66 lab=E2}
C {devices/lab_pin.sym} 1590 790 0 1 {name=l67 lab=VSSD}
C {devices/lab_pin.sym} 1650 720 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1570 900 0 0 {name=MF3P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 970 0 1 {name=l69 lab=E3}
C {devices/lab_pin.sym} 1510 900 0 0 {name=l70 lab=E2}
C {devices/lab_pin.sym} 1590 830 0 1 {name=l71 lab=VDDD}
C {devices/lab_pin.sym} 1650 900 0 1 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1570 1080 0 0 {name=MF4N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 1010 0 1 {name=l73 lab=CLKF}
C {devices/lab_pin.sym} 1510 1080 0 0 {name=l74 lab=E3}
C {devices/lab_pin.sym} 1590 1150 0 1 {name=l75 lab=VSSD}
C {devices/lab_pin.sym} 1650 1080 0 1 {name=l76 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1570 1260 0 0 {name=MF4P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 1330 0 1 {name=l77 lab=CLKF}
C {devices/lab_pin.sym} 1510 1260 0 0 {name=l78 lab=E3}
C {devices/lab_pin.sym} 1590 1190 0 1 {name=l79 lab=VDDD}
C {devices/lab_pin.sym} 1650 1260 0 1 {name=l80 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2190 0 0 0 {name=MR1
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2210 70 0 1 {name=l81 lab=OP}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l82 lab=CLKR}
C {devices/lab_pin.sym} 2210 -70 0 1 {name=l83 lab=VDDD}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l84 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2190 180 0 0 {name=MR2
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2210 250 0 1 {name=l85 lab=ON}
C {devices/lab_pin.sym} 2130 180 0 0 {name=l86 lab=CLKR}
C {devices/lab_pin.sym} 2210 110 0 1 {name=l87 lab=VDDD}
C {devices/lab_pin.sym} 2270 180 0 1 {name=l88 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 0 0 0 {name=MP5
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 70 0 1 {name=l89 lab=OP}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l90 lab=ON}
C {devices/lab_pin.sym} 2840 -70 0 1 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l92 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 180 0 0 {name=MP6
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 250 0 1 {name=l93 lab=ON}
C {devices/lab_pin.sym} 2760 180 0 0 {name=l94 lab=OP}
C {devices/lab_pin.sym} 2840 110 0 1 {name=l95 lab=VDDD}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l96 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2820 360 0 0 {name=MN7
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 290 0 1 {name=l97 lab=OP}
C {devices/lab_pin.sym} 2760 360 0 0 {name=l98 lab=ON}
C {devices/lab_pin.sym} 2840 430 0 1 {name=l99 lab=FT}
C {devices/lab_pin.sym} 2900 360 0 1 {name=l100 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2820 540 0 0 {name=MN8
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 470 0 1 {name=l101 lab=ON}
C {devices/lab_pin.sym} 2760 540 0 0 {name=l102 lab=OP}
C {devices/lab_pin.sym} 2840 610 0 1 {name=l103 lab=FT}
C {devices/lab_pin.sym} 2900 540 0 1 {name=l104 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2820 720 0 0 {name=MNF
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 650 0 1 {name=l105 lab=FT}
C {devices/lab_pin.sym} 2760 720 0 0 {name=l106 lab=HOLD}
C {devices/lab_pin.sym} 2840 790 0 1 {name=l107 lab=VSSD}
C {devices/lab_pin.sym} 2900 720 0 1 {name=l108 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3430 0 0 0 {name=MTN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 -70 0 1 {name=l109 lab=DP}
C {devices/lab_pin.sym} 3370 0 0 0 {name=l110 lab=OP}
C {devices/lab_pin.sym} 3450 70 0 1 {name=l111 lab=VSSD}
C {devices/lab_pin.sym} 3510 0 0 1 {name=l112 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3430 180 0 0 {name=MTP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 250 0 1 {name=l113 lab=DP}
C {devices/lab_pin.sym} 3370 180 0 0 {name=l114 lab=OP}
C {devices/lab_pin.sym} 3450 110 0 1 {name=l115 lab=VDDD}
C {devices/lab_pin.sym} 3510 180 0 1 {name=l116 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3430 360 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 290 0 1 {name=l117 lab=LP}
C {devices/lab_pin.sym} 3370 360 0 0 {name=l118 lab=DP}
C {devices/lab_pin.sym} 3450 430 0 1 {name=l119 lab=VSSD}
C {devices/lab_pin.sym} 3510 360 0 1 {name=l120 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3430 540 0 0 {name=MBP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 610 0 1 {name=l121 lab=LP}
C {devices/lab_pin.sym} 3370 540 0 0 {name=l122 lab=DP}
C {devices/lab_pin.sym} 3450 470 0 1 {name=l123 lab=VDDD}
C {devices/lab_pin.sym} 3510 540 0 1 {name=l124 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3430 720 0 0 {name=MTN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 650 0 1 {name=l125 lab=DN}
C {devices/lab_pin.sym} 3370 720 0 0 {name=l126 lab=ON}
C {devices/lab_pin.sym} 3450 790 0 1 {name=l127 lab=VSSD}
C {devices/lab_pin.sym} 3510 720 0 1 {name=l128 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3430 900 0 0 {name=MTP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 970 0 1 {name=l129 lab=DN}
C {devices/lab_pin.sym} 3370 900 0 0 {name=l130 lab=ON}
C {devices/lab_pin.sym} 3450 830 0 1 {name=l131 lab=VDDD}
C {devices/lab_pin.sym} 3510 900 0 1 {name=l132 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3430 1080 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 1010 0 1 {name=l133 lab=LN}
C {devices/lab_pin.sym} 3370 1080 0 0 {name=l134 lab=DN}
C {devices/lab_pin.sym} 3450 1150 0 1 {name=l135 lab=VSSD}
C {devices/lab_pin.sym} 3510 1080 0 1 {name=l136 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3430 1260 0 0 {name=MBP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3450 1330 0 1 {name=l137 lab=LN}
C {devices/lab_pin.sym} 3370 1260 0 0 {name=l138 lab=DN}
C {devices/lab_pin.sym} 3450 1190 0 1 {name=l139 lab=VDDD}
C {devices/lab_pin.sym} 3510 1260 0 1 {name=l140 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4060 0 0 0 {name=MSN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 -70 0 1 {name=l141 lab=SPL}
C {devices/lab_pin.sym} 4000 0 0 0 {name=l142 lab=LP}
C {devices/lab_pin.sym} 4080 70 0 1 {name=l143 lab=SX}
C {devices/lab_pin.sym} 4140 0 0 1 {name=l144 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 4060 180 0 0 {name=MSN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 110 0 1 {name=l145 lab=SX}
C {devices/lab_pin.sym} 4000 180 0 0 {name=l146 lab=LN}
C {devices/lab_pin.sym} 4080 250 0 1 {name=l147 lab=VSSD}
C {devices/lab_pin.sym} 4140 180 0 1 {name=l148 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 4060 360 0 0 {name=MSP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 430 0 1 {name=l149 lab=SPL}
C {devices/lab_pin.sym} 4000 360 0 0 {name=l150 lab=LP}
C {devices/lab_pin.sym} 4080 290 0 1 {name=l151 lab=VDDD}
C {devices/lab_pin.sym} 4140 360 0 1 {name=l152 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4060 540 0 0 {name=MSP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 610 0 1 {name=l153 lab=SPL}
C {devices/lab_pin.sym} 4000 540 0 0 {name=l154 lab=LN}
C {devices/lab_pin.sym} 4080 470 0 1 {name=l155 lab=VDDD}
C {devices/lab_pin.sym} 4140 540 0 1 {name=l156 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4060 720 0 0 {name=MHN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 650 0 1 {name=l157 lab=HB}
C {devices/lab_pin.sym} 4000 720 0 0 {name=l158 lab=CLKR}
C {devices/lab_pin.sym} 4080 790 0 1 {name=l159 lab=HX}
C {devices/lab_pin.sym} 4140 720 0 1 {name=l160 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 4060 900 0 0 {name=MHN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 830 0 1 {name=l161 lab=HX}
C {devices/lab_pin.sym} 4000 900 0 0 {name=l162 lab=SPL}
C {devices/lab_pin.sym} 4080 970 0 1 {name=l163 lab=VSSD}
C {devices/lab_pin.sym} 4140 900 0 1 {name=l164 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 4060 1080 0 0 {name=MHN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 1010 0 1 {name=l165 lab=HX}
C {devices/lab_pin.sym} 4000 1080 0 0 {name=l166 lab=CLKF}
C {devices/lab_pin.sym} 4080 1150 0 1 {name=l167 lab=VSSD}
C {devices/lab_pin.sym} 4140 1080 0 1 {name=l168 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 4060 1260 0 0 {name=MHP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4080 1330 0 1 {name=l169 lab=HB}
C {devices/lab_pin.sym} 4000 1260 0 0 {name=l170 lab=CLKR}
C {devices/lab_pin.sym} 4080 1190 0 1 {name=l171 lab=VDDD}
C {devices/lab_pin.sym} 4140 1260 0 1 {name=l172 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4690 0 0 0 {name=MHP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4710 70 0 1 {name=l173 lab=HB}
C {devices/lab_pin.sym} 4630 0 0 0 {name=l174 lab=SPL}
C {devices/lab_pin.sym} 4710 -70 0 1 {name=l175 lab=HY}
C {devices/lab_pin.sym} 4770 0 0 1 {name=l176 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4690 180 0 0 {name=MHP4
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4710 250 0 1 {name=l177 lab=HY}
C {devices/lab_pin.sym} 4630 180 0 0 {name=l178 lab=CLKF}
C {devices/lab_pin.sym} 4710 110 0 1 {name=l179 lab=VDDD}
C {devices/lab_pin.sym} 4770 180 0 1 {name=l180 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4690 360 0 0 {name=MHN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4710 290 0 1 {name=l181 lab=HOLD}
C {devices/lab_pin.sym} 4630 360 0 0 {name=l182 lab=HB}
C {devices/lab_pin.sym} 4710 430 0 1 {name=l183 lab=VSSD}
C {devices/lab_pin.sym} 4770 360 0 1 {name=l184 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 4690 540 0 0 {name=MHP3
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4710 610 0 1 {name=l185 lab=HOLD}
C {devices/lab_pin.sym} 4630 540 0 0 {name=l186 lab=HB}
C {devices/lab_pin.sym} 4710 470 0 1 {name=l187 lab=VDDD}
C {devices/lab_pin.sym} 4770 540 0 1 {name=l188 lab=VDDD}
