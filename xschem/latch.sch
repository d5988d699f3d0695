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
T {the reset 1.5 ns after EN at tt} 560 10 0 0 0.3 0.3 {}
T {and 2.2 ns at ss_cold on the} 560 30 0 0 0.3 0.3 {}
T {drawn core (delay bench), each} 560 50 0 0 0.3 0.3 {}
T {edge under 1 ns} 560 70 0 0 0.3 0.3 {}
T {as XMD1N} 560 150 0 0 0.3 0.3 {}
T {as XMD1N} 560 330 0 0 0.3 0.3 {}
T {as XMD1N} 560 510 0 0 0.3 0.3 {}
T {as XMD1N} 560 690 0 0 0.3 0.3 {}
T {as XMD1N} 560 870 0 0 0.3 0.3 {}
T {drives two reset gates and a} 560 1050 0 0 0.3 0.3 {}
T {NAND input} 560 1070 0 0 0.3 0.3 {}
T {drives two reset gates and a} 560 1230 0 0 0.3 0.3 {}
T {NAND input} 560 1250 0 0 0.3 0.3 {}
T {FOOT PHASE} 940 -125 0 0 0.4 0.4 {layer=4}
T {two more L = 0.8 stages open the} 1180 -30 0 0 0.3 0.3 {}
T {foot about 1.5 ns after the} 1180 -10 0 0 0.3 0.3 {}
T {reset release at tt, cm = 0.5,} 1180 10 0 0 0.3 0.3 {}
T {on the drawn core (timing study)} 1180 30 0 0 0.3 0.3 {}
T {as XMF1N} 1180 150 0 0 0.3 0.3 {}
T {as XMF1N} 1180 330 0 0 0.3 0.3 {}
T {as XMF1N} 1180 510 0 0 0.3 0.3 {}
T {PMOS RESET} 1570 -125 0 0 0.4 0.4 {layer=4}
T {holds OP near VDDD against the} 1810 -30 0 0 0.3 0.3 {}
T {cascodes' inrush at EN; on while} 1810 -10 0 0 0.3 0.3 {}
T {CLK is low, so minimum L} 1810 10 0 0 0.3 0.3 {}
T {matched to XMR1} 1810 150 0 0 0.3 0.3 {}
T {CROSS-COUPLED INVERTERS} 2200 -125 0 0 0.4 0.4 {layer=4}
T {lvt starts regeneration 0.4 to} 2440 -30 0 0 0.3 0.3 {}
T {0.65 V below VDDD; 2 um2 for the} 2440 -10 0 0 0.3 0.3 {}
T {latch's share of offset} 2440 10 0 0 0.3 0.3 {}
T {matched to XMP5} 2440 150 0 0 0.3 0.3 {}
T {0.4 um2; conducts once the foot} 2440 330 0 0 0.3 0.3 {}
T {opens, whose early phase leaves} 2440 350 0 0 0.3 0.3 {}
T {its mismatch in the offset} 2440 370 0 0 0.3 0.3 {}
T {matched to XMN7} 2440 510 0 0 0.3 0.3 {}
T {foot, on from the split or the} 2440 690 0 0 0.3 0.3 {}
T {delayed phase CLKF until the} 2440 710 0 0 0.3 0.3 {}
T {reset returns} 2440 730 0 0 0.3 0.3 {}
T {SPLIT DETECTORS} 2810 -125 0 0 0.4 0.4 {layer=4}
T {strong NMOS against a weak PMOS} 3050 -30 0 0 0.3 0.3 {}
T {keeps the trip low, 0.71 to 0.79} 3050 -10 0 0 0.3 0.3 {}
T {V over the corners} 3050 10 0 0 0.3 0.3 {}
T {weak PMOS keeps the trip low; L} 3050 150 0 0 0.3 0.3 {}
T {= 0.25 for its leakage at ff_hot} 3050 170 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3050 330 0 0 0.3 0.3 {}
T {the APC gate} 3050 350 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3050 510 0 0 0.3 0.3 {}
T {the APC gate} 3050 530 0 0 0.3 0.3 {}
T {matched to XMTN1} 3050 690 0 0 0.3 0.3 {}
T {matched to XMTP1} 3050 870 0 0 0.3 0.3 {}
T {matched to XMBN1} 3050 1050 0 0 0.3 0.3 {}
T {matched to XMBP1} 3050 1230 0 0 0.3 0.3 {}
T {FOOT CONTROL} 3440 -125 0 0 0.4 0.4 {layer=4}
T {NAND of the detectors, high once} 3680 -30 0 0 0.3 0.3 {}
T {either fired} 3680 -10 0 0 0.3 0.3 {}
T {NAND of the detectors} 3680 150 0 0 0.3 0.3 {}
T {NAND of the detectors} 3680 330 0 0 0.3 0.3 {}
T {NAND of the detectors} 3680 510 0 0 0.3 0.3 {}
T {NAND with the delayed clock, so} 3680 690 0 0 0.3 0.3 {}
T {the foot is off in reset} 3680 710 0 0 0.3 0.3 {}
T {the split, or} 3680 870 0 0 0.3 0.3 {}
T {the delayed phase, whichever} 3680 1050 0 0 0.3 0.3 {}
T {comes first} 3680 1070 0 0 0.3 0.3 {}
T {NAND with the delayed clock} 3680 1230 0 0 0.3 0.3 {}
T {two in series, the OR of split} 4310 -30 0 0 0.3 0.3 {}
T {and CLKF} 4310 -10 0 0 0.3 0.3 {}
T {two in series} 4310 150 0 0 0.3 0.3 {}
T {foot driver} 4310 330 0 0 0.3 0.3 {}
T {foot driver} 4310 510 0 0 0.3 0.3 {}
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
N 1020 -30 1020 -70 {lab=E1}
N 980 0 940 0 {lab=CLKR}
N 1020 30 1020 70 {lab=VSSD}
N 1020 0 1080 0 {lab=VSSD}
N 1020 210 1020 250 {lab=E1}
N 980 180 940 180 {lab=CLKR}
N 1020 150 1020 110 {lab=VDDD}
N 1020 180 1080 180 {lab=VDDD}
N 1020 330 1020 290 {lab=CLKF}
N 980 360 940 360 {lab=E1}
N 1020 390 1020 430 {lab=VSSD}
N 1020 360 1080 360 {lab=VSSD}
N 1020 570 1020 610 {lab=CLKF}
N 980 540 940 540 {lab=E1}
N 1020 510 1020 470 {lab=VDDD}
N 1020 540 1080 540 {lab=VDDD}
N 1650 30 1650 70 {lab=OP}
N 1610 0 1570 0 {lab=CLKR}
N 1650 -30 1650 -70 {lab=VDDD}
N 1650 0 1710 0 {lab=VDDD}
N 1650 210 1650 250 {lab=ON}
N 1610 180 1570 180 {lab=CLKR}
N 1650 150 1650 110 {lab=VDDD}
N 1650 180 1710 180 {lab=VDDD}
N 2280 30 2280 70 {lab=OP}
N 2240 0 2200 0 {lab=ON}
N 2280 -30 2280 -70 {lab=VDDD}
N 2280 0 2340 0 {lab=VDDD}
N 2280 210 2280 250 {lab=ON}
N 2240 180 2200 180 {lab=OP}
N 2280 150 2280 110 {lab=VDDD}
N 2280 180 2340 180 {lab=VDDD}
N 2280 330 2280 290 {lab=OP}
N 2240 360 2200 360 {lab=ON}
N 2280 390 2280 430 {lab=FT}
N 2280 360 2340 360 {lab=VSSD}
N 2280 510 2280 470 {lab=ON}
N 2240 540 2200 540 {lab=OP}
N 2280 570 2280 610 {lab=FT}
N 2280 540 2340 540 {lab=VSSD}
N 2280 690 2280 650 {lab=FT}
N 2240 720 2200 720 {lab=HOLD}
N 2280 750 2280 790 {lab=VSSD}
N 2280 720 2340 720 {lab=VSSD}
N 2890 -30 2890 -70 {lab=DP}
N 2850 0 2810 0 {lab=OP}
N 2890 30 2890 70 {lab=VSSD}
N 2890 0 2950 0 {lab=VSSD}
N 2890 210 2890 250 {lab=DP}
N 2850 180 2810 180 {lab=OP}
N 2890 150 2890 110 {lab=VDDD}
N 2890 180 2950 180 {lab=VDDD}
N 2890 330 2890 290 {lab=LP}
N 2850 360 2810 360 {lab=DP}
N 2890 390 2890 430 {lab=VSSD}
N 2890 360 2950 360 {lab=VSSD}
N 2890 570 2890 610 {lab=LP}
N 2850 540 2810 540 {lab=DP}
N 2890 510 2890 470 {lab=VDDD}
N 2890 540 2950 540 {lab=VDDD}
N 2890 690 2890 650 {lab=DN}
N 2850 720 2810 720 {lab=ON}
N 2890 750 2890 790 {lab=VSSD}
N 2890 720 2950 720 {lab=VSSD}
N 2890 930 2890 970 {lab=DN}
N 2850 900 2810 900 {lab=ON}
N 2890 870 2890 830 {lab=VDDD}
N 2890 900 2950 900 {lab=VDDD}
N 2890 1050 2890 1010 {lab=LN}
N 2850 1080 2810 1080 {lab=DN}
N 2890 1110 2890 1150 {lab=VSSD}
N 2890 1080 2950 1080 {lab=VSSD}
N 2890 1290 2890 1330 {lab=LN}
N 2850 1260 2810 1260 {lab=DN}
N 2890 1230 2890 1190 {lab=VDDD}
N 2890 1260 2950 1260 {lab=VDDD}
N 3520 -30 3520 -70 {lab=SPL}
N 3480 0 3440 0 {lab=LP}
N 3520 30 3520 70 {lab=SX}
N 3520 0 3580 0 {lab=VSSD}
N 3520 150 3520 110 {lab=SX}
N 3480 180 3440 180 {lab=LN}
N 3520 210 3520 250 {lab=VSSD}
N 3520 180 3580 180 {lab=VSSD}
N 3520 390 3520 430 {lab=SPL}
N 3480 360 3440 360 {lab=LP}
N 3520 330 3520 290 {lab=VDDD}
N 3520 360 3580 360 {lab=VDDD}
N 3520 570 3520 610 {lab=SPL}
N 3480 540 3440 540 {lab=LN}
N 3520 510 3520 470 {lab=VDDD}
N 3520 540 3580 540 {lab=VDDD}
N 3520 690 3520 650 {lab=HB}
N 3480 720 3440 720 {lab=CLKR}
N 3520 750 3520 790 {lab=HX}
N 3520 720 3580 720 {lab=VSSD}
N 3520 870 3520 830 {lab=HX}
N 3480 900 3440 900 {lab=SPL}
N 3520 930 3520 970 {lab=VSSD}
N 3520 900 3580 900 {lab=VSSD}
N 3520 1050 3520 1010 {lab=HX}
N 3480 1080 3440 1080 {lab=CLKF}
N 3520 1110 3520 1150 {lab=VSSD}
N 3520 1080 3580 1080 {lab=VSSD}
N 3520 1290 3520 1330 {lab=HB}
N 3480 1260 3440 1260 {lab=CLKR}
N 3520 1230 3520 1190 {lab=VDDD}
N 3520 1260 3580 1260 {lab=VDDD}
N 4150 30 4150 70 {lab=HB}
N 4110 0 4070 0 {lab=SPL}
N 4150 -30 4150 -70 {lab=HY}
N 4150 0 4210 0 {lab=VDDD}
N 4150 210 4150 250 {lab=HY}
N 4110 180 4070 180 {lab=CLKF}
N 4150 150 4150 110 {lab=VDDD}
N 4150 180 4210 180 {lab=VDDD}
N 4150 330 4150 290 {lab=HOLD}
N 4110 360 4070 360 {lab=HB}
N 4150 390 4150 430 {lab=VSSD}
N 4150 360 4210 360 {lab=VSSD}
N 4150 570 4150 610 {lab=HOLD}
N 4110 540 4070 540 {lab=HB}
N 4150 510 4150 470 {lab=VDDD}
N 4150 540 4210 540 {lab=VDDD}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MF1N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l33 lab=E1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l34 lab=CLKR}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l35 lab=VSSD}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MF1P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l37 lab=E1}
C {devices/lab_pin.sym} 940 180 0 0 {name=l38 lab=CLKR}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MF2N
W=0.42
L=0.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l41 lab=CLKF}
C {devices/lab_pin.sym} 940 360 0 0 {name=l42 lab=E1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 540 0 0 {name=MF2P
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l45 lab=CLKF}
C {devices/lab_pin.sym} 940 540 0 0 {name=l46 lab=E1}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l47 lab=VDDD}
C {devices/lab_pin.sym} 1080 540 0 1 {name=l48 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1630 0 0 0 {name=MR1
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 70 0 1 {name=l49 lab=OP}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l50 lab=CLKR}
C {devices/lab_pin.sym} 1650 -70 0 1 {name=l51 lab=VDDD}
C {devices/lab_pin.sym} 1710 0 0 1 {name=l52 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1630 180 0 0 {name=MR2
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1650 250 0 1 {name=l53 lab=ON}
C {devices/lab_pin.sym} 1570 180 0 0 {name=l54 lab=CLKR}
C {devices/lab_pin.sym} 1650 110 0 1 {name=l55 lab=VDDD}
C {devices/lab_pin.sym} 1710 180 0 1 {name=l56 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 0 0 0 {name=MP5
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 70 0 1 {name=l57 lab=OP}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l58 lab=ON}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l59 lab=VDDD}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l60 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 180 0 0 {name=MP6
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 250 0 1 {name=l61 lab=ON}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l62 lab=OP}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 2340 180 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 360 0 0 {name=MN7
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 290 0 1 {name=l65 lab=OP}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l66 lab=ON}
C {devices/lab_pin.sym} 2280 430 0 1 {name=l67 lab=FT}
C {devices/lab_pin.sym} 2340 360 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 540 0 0 {name=MN8
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 470 0 1 {name=l69 lab=ON}
C {devices/lab_pin.sym} 2200 540 0 0 {name=l70 lab=OP}
C {devices/lab_pin.sym} 2280 610 0 1 {name=l71 lab=FT}
C {devices/lab_pin.sym} 2340 540 0 1 {name=l72 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 720 0 0 {name=MNF
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 650 0 1 {name=l73 lab=FT}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l74 lab=HOLD}
C {devices/lab_pin.sym} 2280 790 0 1 {name=l75 lab=VSSD}
C {devices/lab_pin.sym} 2340 720 0 1 {name=l76 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2870 0 0 0 {name=MTN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 -70 0 1 {name=l77 lab=DP}
C {devices/lab_pin.sym} 2810 0 0 0 {name=l78 lab=OP}
C {devices/lab_pin.sym} 2890 70 0 1 {name=l79 lab=VSSD}
C {devices/lab_pin.sym} 2950 0 0 1 {name=l80 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2870 180 0 0 {name=MTP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 250 0 1 {name=l81 lab=DP}
C {devices/lab_pin.sym} 2810 180 0 0 {name=l82 lab=OP}
C {devices/lab_pin.sym} 2890 110 0 1 {name=l83 lab=VDDD}
C {devices/lab_pin.sym} 2950 180 0 1 {name=l84 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2870 360 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 290 0 1 {name=l85 lab=LP}
C {devices/lab_pin.sym} 2810 360 0 0 {name=l86 lab=DP}
C {devices/lab_pin.sym} 2890 430 0 1 {name=l87 lab=VSSD}
C {devices/lab_pin.sym} 2950 360 0 1 {name=l88 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2870 540 0 0 {name=MBP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 610 0 1 {name=l89 lab=LP}
C {devices/lab_pin.sym} 2810 540 0 0 {name=l90 lab=DP}
C {devices/lab_pin.sym} 2890 470 0 1 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 2950 540 0 1 {name=l92 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2870 720 0 0 {name=MTN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 650 0 1 {name=l93 lab=DN}
C {devices/lab_pin.sym} 2810 720 0 0 {name=l94 lab=ON}
C {devices/lab_pin.sym} 2890 790 0 1 {name=l95 lab=VSSD}
C {devices/lab_pin.sym} 2950 720 0 1 {name=l96 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2870 900 0 0 {name=MTP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 970 0 1 {name=l97 lab=DN}
C {devices/lab_pin.sym} 2810 900 0 0 {name=l98 lab=ON}
C {devices/lab_pin.sym} 2890 830 0 1 {name=l99 lab=VDDD}
C {devices/lab_pin.sym} 2950 900 0 1 {name=l100 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2870 1080 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 1010 0 1 {name=l101 lab=LN}
C {devices/lab_pin.sym} 2810 1080 0 0 {name=l102 lab=DN}
C {devices/lab_pin.sym} 2890 1150 0 1 {name=l103 lab=VSSD}
C {devices/lab_pin.sym} 2950 1080 0 1 {name=l104 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2870 1260 0 0 {name=MBP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2890 1330 0 1 {name=l105 lab=LN}
C {devices/lab_pin.sym} 2810 1260 0 0 {name=l106 lab=DN}
C {devices/lab_pin.sym} 2890 1190 0 1 {name=l107 lab=VDDD}
C {devices/lab_pin.sym} 2950 1260 0 1 {name=l108 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MSN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l109 lab=SPL}
C {devices/lab_pin.sym} 3440 0 0 0 {name=l110 lab=LP}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l111 lab=SX}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l112 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 180 0 0 {name=MSN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 110 0 1 {name=l113 lab=SX}
C {devices/lab_pin.sym} 3440 180 0 0 {name=l114 lab=LN}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l115 lab=VSSD}
C {devices/lab_pin.sym} 3580 180 0 1 {name=l116 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 360 0 0 {name=MSP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l117 lab=SPL}
C {devices/lab_pin.sym} 3440 360 0 0 {name=l118 lab=LP}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l119 lab=VDDD}
C {devices/lab_pin.sym} 3580 360 0 1 {name=l120 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 540 0 0 {name=MSP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 610 0 1 {name=l121 lab=SPL}
C {devices/lab_pin.sym} 3440 540 0 0 {name=l122 lab=LN}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l123 lab=VDDD}
C {devices/lab_pin.sym} 3580 540 0 1 {name=l124 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 720 0 0 {name=MHN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 650 0 1 {name=l125 lab=HB}
C {devices/lab_pin.sym} 3440 720 0 0 {name=l126 lab=CLKR}
C {devices/lab_pin.sym} 3520 790 0 1 {name=l127 lab=HX}
C {devices/lab_pin.sym} 3580 720 0 1 {name=l128 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 900 0 0 {name=MHN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l129 lab=HX}
C {devices/lab_pin.sym} 3440 900 0 0 {name=l130 lab=SPL}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l131 lab=VSSD}
C {devices/lab_pin.sym} 3580 900 0 1 {name=l132 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1080 0 0 {name=MHN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1010 0 1 {name=l133 lab=HX}
C {devices/lab_pin.sym} 3440 1080 0 0 {name=l134 lab=CLKF}
C {devices/lab_pin.sym} 3520 1150 0 1 {name=l135 lab=VSSD}
C {devices/lab_pin.sym} 3580 1080 0 1 {name=l136 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1260 0 0 {name=MHP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l137 lab=HB}
C {devices/lab_pin.sym} 3440 1260 0 0 {name=l138 lab=CLKR}
C {devices/lab_pin.sym} 3520 1190 0 1 {name=l139 lab=VDDD}
C {devices/lab_pin.sym} 3580 1260 0 1 {name=l140 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4130 0 0 0 {name=MHP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4150 70 0 1 {name=l141 lab=HB}
C {devices/lab_pin.sym} 4070 0 0 0 {name=l142 lab=SPL}
C {devices/lab_pin.sym} 4150 -70 0 1 {name=l143 lab=HY}
C {devices/lab_pin.sym} 4210 0 0 1 {name=l144 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 4130 180 0 0 {name=MHP4
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4150 250 0 1 {name=l145 lab=HY}
C {devices/lab_pin.sym} 4070 180 0 0 {name=l146 lab=CLKF}
C {devices/lab_pin.sym} 4150 110 0 1 {name=l147 lab=VDDD}
C {devices/lab_pin.sym} 4210 180 0 1 {name=l148 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4130 360 0 0 {name=MHN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4150 290 0 1 {name=l149 lab=HOLD}
C {devices/lab_pin.sym} 4070 360 0 0 {name=l150 lab=HB}
C {devices/lab_pin.sym} 4150 430 0 1 {name=l151 lab=VSSD}
C {devices/lab_pin.sym} 4210 360 0 1 {name=l152 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 4130 540 0 0 {name=MHP3
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4150 610 0 1 {name=l153 lab=HOLD}
C {devices/lab_pin.sym} 4070 540 0 0 {name=l154 lab=HB}
C {devices/lab_pin.sym} 4150 470 0 1 {name=l155 lab=VDDD}
C {devices/lab_pin.sym} 4210 540 0 1 {name=l156 lab=VDDD}
