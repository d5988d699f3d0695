v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pull-down: the preamplifier's folded currents are the only pull-down of OP and ON until a split detector fires;} 0 -325 0 0 0.5 0.5 {}
T {the NMOS halves of the cross-coupled inverters reach VSSD only through the foot XMNF, on from the split until the} 0 -295 0 0 0.5 0.5 {}
T {reset returns, so nothing conducts from VDDD to VSSD in reset. Split detectors: XMTN1/XMTP1 and XMTN2/XMTP2, equal} 0 -265 0 0 0.5 0.5 {}
T {inverters with a weak PMOS whose trip lies well under the latch's metastable level, then buffers to LP and LN.} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/latch.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/latch.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {RESET RELEASE DELAY} 320 -125 0 0 0.4 0.4 {layer=4}
T {long L and the cap below hold} 560 -30 0 0 0.3 0.3 {}
T {the reset about 5 ns into} 560 -10 0 0 0.3 0.3 {}
T {evaluation, until the fold lines} 560 10 0 0 0.3 0.3 {}
T {settle} 560 30 0 0 0.3 0.3 {}
T {twice the NMOS width for equal} 560 150 0 0 0.3 0.3 {}
T {edges} 560 170 0 0 0.3 0.3 {}
T {about 35 fF of delay load} 560 330 0 0 0.3 0.3 {}
T {sharpens the slow edge, drives} 560 510 0 0 0.3 0.3 {}
T {two reset gates and a NAND input} 560 530 0 0 0.3 0.3 {}
T {sharpens the slow edge} 560 690 0 0 0.3 0.3 {}
T {PMOS RESET} 950 -125 0 0 0.4 0.4 {layer=4}
T {restores OP within the low half,} 1190 -30 0 0 0.3 0.3 {}
T {holds it against the sinks for} 1190 -10 0 0 0.3 0.3 {}
T {the settling delay} 1190 10 0 0 0.3 0.3 {}
T {matched to XMR1} 1190 150 0 0 0.3 0.3 {}
T {CROSS-COUPLED INVERTERS} 1580 -125 0 0 0.4 0.4 {layer=4}
T {lvt puts the metastable level} 1820 -30 0 0 0.3 0.3 {}
T {high, 0.35 um2 for an estimated} 1820 -10 0 0 0.3 0.3 {}
T {latch share of offset near 1 mV} 1820 10 0 0 0.3 0.3 {}
T {matched to XMP5} 1820 150 0 0 0.3 0.3 {}
T {acts only after a detector} 1820 330 0 0 0.3 0.3 {}
T {fires, so minimum size} 1820 350 0 0 0.3 0.3 {}
T {matched to XMN7} 1820 510 0 0 0.3 0.3 {}
T {foot, on from the split until} 1820 690 0 0 0.3 0.3 {}
T {the reset returns} 1820 710 0 0 0.3 0.3 {}
T {SPLIT DETECTORS} 2180 -125 0 0 0.4 0.4 {layer=4}
T {weak PMOS puts the trip well} 2420 -30 0 0 0.3 0.3 {}
T {under the metastable level} 2420 -10 0 0 0.3 0.3 {}
T {weak PMOS puts the trip well} 2420 150 0 0 0.3 0.3 {}
T {under the metastable level} 2420 170 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 2420 330 0 0 0.3 0.3 {}
T {the APC gate} 2420 350 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 2420 510 0 0 0.3 0.3 {}
T {the APC gate} 2420 530 0 0 0.3 0.3 {}
T {matched to XMTN1} 2420 690 0 0 0.3 0.3 {}
T {matched to XMTP1} 2420 870 0 0 0.3 0.3 {}
T {matched to XMBN1} 2420 1050 0 0 0.3 0.3 {}
T {matched to XMBP1} 2420 1230 0 0 0.3 0.3 {}
T {FOOT CONTROL} 2800 -125 0 0 0.4 0.4 {layer=4}
T {NAND of the detectors, high once} 3040 -30 0 0 0.3 0.3 {}
T {either fired} 3040 -10 0 0 0.3 0.3 {}
T {NAND of the detectors} 3040 150 0 0 0.3 0.3 {}
T {NAND of the detectors} 3040 330 0 0 0.3 0.3 {}
T {NAND of the detectors} 3040 510 0 0 0.3 0.3 {}
T {NAND with the delayed clock, so} 3040 690 0 0 0.3 0.3 {}
T {the foot is off in reset} 3040 710 0 0 0.3 0.3 {}
T {NAND with the delayed clock} 3040 870 0 0 0.3 0.3 {}
T {NAND with the delayed clock} 3040 1050 0 0 0.3 0.3 {}
T {NAND with the delayed clock} 3040 1230 0 0 0.3 0.3 {}
T {foot driver} 3650 -30 0 0 0.3 0.3 {}
T {foot driver} 3650 150 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=D1}
N 360 0 320 0 {lab=CLKI}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=D1}
N 360 180 320 180 {lab=CLKI}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 400 330 400 290 {lab=VSSD}
N 360 360 320 360 {lab=D1}
N 400 390 400 430 {lab=VSSD}
N 400 360 460 360 {lab=VSSD}
N 400 510 400 470 {lab=CLKR}
N 360 540 320 540 {lab=D1}
N 400 570 400 610 {lab=VSSD}
N 400 540 460 540 {lab=VSSD}
N 400 750 400 790 {lab=CLKR}
N 360 720 320 720 {lab=D1}
N 400 690 400 650 {lab=VDDD}
N 400 720 460 720 {lab=VDDD}
N 1030 30 1030 70 {lab=OP}
N 990 0 950 0 {lab=CLKR}
N 1030 -30 1030 -70 {lab=VDDD}
N 1030 0 1090 0 {lab=VDDD}
N 1030 210 1030 250 {lab=ON}
N 990 180 950 180 {lab=CLKR}
N 1030 150 1030 110 {lab=VDDD}
N 1030 180 1090 180 {lab=VDDD}
N 1660 30 1660 70 {lab=OP}
N 1620 0 1580 0 {lab=ON}
N 1660 -30 1660 -70 {lab=VDDD}
N 1660 0 1720 0 {lab=VDDD}
N 1660 210 1660 250 {lab=ON}
N 1620 180 1580 180 {lab=OP}
N 1660 150 1660 110 {lab=VDDD}
N 1660 180 1720 180 {lab=VDDD}
N 1660 330 1660 290 {lab=OP}
N 1620 360 1580 360 {lab=ON}
N 1660 390 1660 430 {lab=FT}
N 1660 360 1720 360 {lab=VSSD}
N 1660 510 1660 470 {lab=ON}
N 1620 540 1580 540 {lab=OP}
N 1660 570 1660 610 {lab=FT}
N 1660 540 1720 540 {lab=VSSD}
N 1660 690 1660 650 {lab=FT}
N 1620 720 1580 720 {lab=HOLD}
N 1660 750 1660 790 {lab=VSSD}
N 1660 720 1720 720 {lab=VSSD}
N 2260 -30 2260 -70 {lab=DP}
N 2220 0 2180 0 {lab=OP}
N 2260 30 2260 70 {lab=VSSD}
N 2260 0 2320 0 {lab=VSSD}
N 2260 210 2260 250 {lab=DP}
N 2220 180 2180 180 {lab=OP}
N 2260 150 2260 110 {lab=VDDD}
N 2260 180 2320 180 {lab=VDDD}
N 2260 330 2260 290 {lab=LP}
N 2220 360 2180 360 {lab=DP}
N 2260 390 2260 430 {lab=VSSD}
N 2260 360 2320 360 {lab=VSSD}
N 2260 570 2260 610 {lab=LP}
N 2220 540 2180 540 {lab=DP}
N 2260 510 2260 470 {lab=VDDD}
N 2260 540 2320 540 {lab=VDDD}
N 2260 690 2260 650 {lab=DN}
N 2220 720 2180 720 {lab=ON}
N 2260 750 2260 790 {lab=VSSD}
N 2260 720 2320 720 {lab=VSSD}
N 2260 930 2260 970 {lab=DN}
N 2220 900 2180 900 {lab=ON}
N 2260 870 2260 830 {lab=VDDD}
N 2260 900 2320 900 {lab=VDDD}
N 2260 1050 2260 1010 {lab=LN}
N 2220 1080 2180 1080 {lab=DN}
N 2260 1110 2260 1150 {lab=VSSD}
N 2260 1080 2320 1080 {lab=VSSD}
N 2260 1290 2260 1330 {lab=LN}
N 2220 1260 2180 1260 {lab=DN}
N 2260 1230 2260 1190 {lab=VDDD}
N 2260 1260 2320 1260 {lab=VDDD}
N 2880 -30 2880 -70 {lab=SPL}
N 2840 0 2800 0 {lab=LP}
N 2880 30 2880 70 {lab=SX}
N 2880 0 2940 0 {lab=VSSD}
N 2880 150 2880 110 {lab=SX}
N 2840 180 2800 180 {lab=LN}
N 2880 210 2880 250 {lab=VSSD}
N 2880 180 2940 180 {lab=VSSD}
N 2880 390 2880 430 {lab=SPL}
N 2840 360 2800 360 {lab=LP}
N 2880 330 2880 290 {lab=VDDD}
N 2880 360 2940 360 {lab=VDDD}
N 2880 570 2880 610 {lab=SPL}
N 2840 540 2800 540 {lab=LN}
N 2880 510 2880 470 {lab=VDDD}
N 2880 540 2940 540 {lab=VDDD}
N 2880 690 2880 650 {lab=HB}
N 2840 720 2800 720 {lab=CLKR}
N 2880 750 2880 790 {lab=HX}
N 2880 720 2940 720 {lab=VSSD}
N 2880 870 2880 830 {lab=HX}
N 2840 900 2800 900 {lab=SPL}
N 2880 930 2880 970 {lab=VSSD}
N 2880 900 2940 900 {lab=VSSD}
N 2880 1110 2880 1150 {lab=HB}
N 2840 1080 2800 1080 {lab=CLKR}
N 2880 1050 2880 1010 {lab=VDDD}
N 2880 1080 2940 1080 {lab=VDDD}
N 2880 1290 2880 1330 {lab=HB}
N 2840 1260 2800 1260 {lab=SPL}
N 2880 1230 2880 1190 {lab=VDDD}
N 2880 1260 2940 1260 {lab=VDDD}
N 3490 -30 3490 -70 {lab=HOLD}
N 3450 0 3410 0 {lab=HB}
N 3490 30 3490 70 {lab=VSSD}
N 3490 0 3550 0 {lab=VSSD}
N 3490 210 3490 250 {lab=HOLD}
N 3450 180 3410 180 {lab=HB}
N 3490 150 3490 110 {lab=VDDD}
N 3490 180 3550 180 {lab=VDDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLKI}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OP}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ON}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=LP}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MD1N
W=0.42
L=4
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
W=0.84
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l5 lab=D1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=CLKI}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 460 180 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 360 0 0 {name=MD1C
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 290 0 1 {name=l9 lab=VSSD}
C {devices/lab_pin.sym} 320 360 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 400 430 0 1 {name=l11 lab=VSSD}
C {devices/lab_pin.sym} 460 360 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 380 540 0 0 {name=MD2N
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 470 0 1 {name=l13 lab=CLKR}
C {devices/lab_pin.sym} 320 540 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 400 610 0 1 {name=l15 lab=VSSD}
C {devices/lab_pin.sym} 460 540 0 1 {name=l16 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 720 0 0 {name=MD2P
W=1.68
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 790 0 1 {name=l17 lab=CLKR}
C {devices/lab_pin.sym} 320 720 0 0 {name=l18 lab=D1}
C {devices/lab_pin.sym} 400 650 0 1 {name=l19 lab=VDDD}
C {devices/lab_pin.sym} 460 720 0 1 {name=l20 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 0 0 0 {name=MR1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 70 0 1 {name=l21 lab=OP}
C {devices/lab_pin.sym} 950 0 0 0 {name=l22 lab=CLKR}
C {devices/lab_pin.sym} 1030 -70 0 1 {name=l23 lab=VDDD}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1010 180 0 0 {name=MR2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 250 0 1 {name=l25 lab=ON}
C {devices/lab_pin.sym} 950 180 0 0 {name=l26 lab=CLKR}
C {devices/lab_pin.sym} 1030 110 0 1 {name=l27 lab=VDDD}
C {devices/lab_pin.sym} 1090 180 0 1 {name=l28 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=MP5
W=1
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l29 lab=OP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=ON}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 180 0 0 {name=MP6
W=1
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 250 0 1 {name=l33 lab=ON}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l34 lab=OP}
C {devices/lab_pin.sym} 1660 110 0 1 {name=l35 lab=VDDD}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l36 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 360 0 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 290 0 1 {name=l37 lab=OP}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l38 lab=ON}
C {devices/lab_pin.sym} 1660 430 0 1 {name=l39 lab=FT}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l40 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 540 0 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 470 0 1 {name=l41 lab=ON}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l42 lab=OP}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l43 lab=FT}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 720 0 0 {name=MNF
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 650 0 1 {name=l45 lab=FT}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l46 lab=HOLD}
C {devices/lab_pin.sym} 1660 790 0 1 {name=l47 lab=VSSD}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l48 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MTN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -70 0 1 {name=l49 lab=DP}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l50 lab=OP}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l51 lab=VSSD}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l52 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 180 0 0 {name=MTP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l53 lab=DP}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l54 lab=OP}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l55 lab=VDDD}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 360 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l57 lab=LP}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l58 lab=DP}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l59 lab=VSSD}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l60 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 540 0 0 {name=MBP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 610 0 1 {name=l61 lab=LP}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l62 lab=DP}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 2320 540 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 720 0 0 {name=MTN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 650 0 1 {name=l65 lab=DN}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l66 lab=ON}
C {devices/lab_pin.sym} 2260 790 0 1 {name=l67 lab=VSSD}
C {devices/lab_pin.sym} 2320 720 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 900 0 0 {name=MTP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l69 lab=DN}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l70 lab=ON}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l71 lab=VDDD}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1080 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1010 0 1 {name=l73 lab=LN}
C {devices/lab_pin.sym} 2180 1080 0 0 {name=l74 lab=DN}
C {devices/lab_pin.sym} 2260 1150 0 1 {name=l75 lab=VSSD}
C {devices/lab_pin.sym} 2320 1080 0 1 {name=l76 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1260 0 0 {name=MBP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l77 lab=LN}
C {devices/lab_pin.sym} 2180 1260 0 0 {name=l78 lab=DN}
C {devices/lab_pin.sym} 2260 1190 0 1 {name=l79 lab=VDDD}
C {devices/lab_pin.sym} 2320 1260 0 1 {name=l80 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 0 0 0 {name=MSN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -70 0 1 {name=l81 lab=SPL}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l82 lab=LP}
C {devices/lab_pin.sym} 2880 70 0 1 {name=l83 lab=SX}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l84 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 180 0 0 {name=MSN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 110 0 1 {name=l85 lab=SX}
C {devices/lab_pin.sym} 2800 180 0 0 {name=l86 lab=LN}
C {devices/lab_pin.sym} 2880 250 0 1 {name=l87 lab=VSSD}
C {devices/lab_pin.sym} 2940 180 0 1 {name=l88 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 360 0 0 {name=MSP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 430 0 1 {name=l89 lab=SPL}
C {devices/lab_pin.sym} 2800 360 0 0 {name=l90 lab=LP}
C {devices/lab_pin.sym} 2880 290 0 1 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 2940 360 0 1 {name=l92 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 540 0 0 {name=MSP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 610 0 1 {name=l93 lab=SPL}
C {devices/lab_pin.sym} 2800 540 0 0 {name=l94 lab=LN}
C {devices/lab_pin.sym} 2880 470 0 1 {name=l95 lab=VDDD}
C {devices/lab_pin.sym} 2940 540 0 1 {name=l96 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 720 0 0 {name=MHN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 650 0 1 {name=l97 lab=HB}
C {devices/lab_pin.sym} 2800 720 0 0 {name=l98 lab=CLKR}
C {devices/lab_pin.sym} 2880 790 0 1 {name=l99 lab=HX}
C {devices/lab_pin.sym} 2940 720 0 1 {name=l100 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 900 0 0 {name=MHN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 830 0 1 {name=l101 lab=HX}
C {devices/lab_pin.sym} 2800 900 0 0 {name=l102 lab=SPL}
C {devices/lab_pin.sym} 2880 970 0 1 {name=l103 lab=VSSD}
C {devices/lab_pin.sym} 2940 900 0 1 {name=l104 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 1080 0 0 {name=MHP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 1150 0 1 {name=l105 lab=HB}
C {devices/lab_pin.sym} 2800 1080 0 0 {name=l106 lab=CLKR}
C {devices/lab_pin.sym} 2880 1010 0 1 {name=l107 lab=VDDD}
C {devices/lab_pin.sym} 2940 1080 0 1 {name=l108 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 1260 0 0 {name=MHP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 1330 0 1 {name=l109 lab=HB}
C {devices/lab_pin.sym} 2800 1260 0 0 {name=l110 lab=SPL}
C {devices/lab_pin.sym} 2880 1190 0 1 {name=l111 lab=VDDD}
C {devices/lab_pin.sym} 2940 1260 0 1 {name=l112 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3470 0 0 0 {name=MHN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3490 -70 0 1 {name=l113 lab=HOLD}
C {devices/lab_pin.sym} 3410 0 0 0 {name=l114 lab=HB}
C {devices/lab_pin.sym} 3490 70 0 1 {name=l115 lab=VSSD}
C {devices/lab_pin.sym} 3550 0 0 1 {name=l116 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3470 180 0 0 {name=MHP3
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3490 250 0 1 {name=l117 lab=HOLD}
C {devices/lab_pin.sym} 3410 180 0 0 {name=l118 lab=HB}
C {devices/lab_pin.sym} 3490 110 0 1 {name=l119 lab=VDDD}
C {devices/lab_pin.sym} 3550 180 0 1 {name=l120 lab=VDDD}
