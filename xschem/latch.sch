v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The cross-coupled NMOS reach VSSD only through the foot XMNF, whose gate is the trigger node TRG. TRG is held at VSSD} 0 -415 0 0 0.5 0.5 {}
T {while CLK is low and charged from VDDD through two lvt PMOS, one on OP and one on ON, once the common mode of OP and ON} 0 -385 0 0 0.5 0.5 {}
T {has fallen by about an lvt threshold, so that the preamplifier's current integrates on OP and ON until then. The reset} 0 -355 0 0 0.5 0.5 {}
T {is released through one long-L stage after EN, so that the charge that the preamplifier's cascode nodes D1 and D2} 0 -325 0 0 0.5 0.5 {}
T {(discharged while EN is low) take at the edge comes through the reset, and OP and ON start to fall once the} 0 -295 0 0 0.5 0.5 {}
T {preamplifier has settled. The} 0 -265 0 0 0.5 0.5 {}
T {split detectors are equal inverters with a weak PMOS, tripping under the latch's metastable level, buffered to LP and LN.} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/latch.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/latch.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {TRIGGER PHASE} 320 -125 0 0 0.4 0.4 {layer=4}
T {the trigger's phase, CLKI} 560 -30 0 0 0.3 0.3 {}
T {inverted; minimum size for its} 560 -10 0 0 0.3 0.3 {}
T {switched charge} 560 10 0 0 0.3 0.3 {}
T {L = 0.25 for its leakage at} 560 150 0 0 0.3 0.3 {}
T {ff_hot} 560 170 0 0 0.3 0.3 {}
T {RESET RELEASE} 930 -125 0 0 0.4 0.4 {layer=4}
T {returns the reset at once when} 1170 -30 0 0 0.3 0.3 {}
T {CLK falls, after the foot is off} 1170 -10 0 0 0.3 0.3 {}
T {long, so that the reset holds OP} 1170 150 0 0 0.3 0.3 {}
T {and ON while the preamplifier} 1170 170 0 0 0.3 0.3 {}
T {settles after EN; L = 0.25 and 4} 1170 190 0 0 0.3 0.3 {}
T {gave no better offset (with the} 1170 210 0 0 0.3 0.3 {}
T {preamplifier's D-node equaliser,} 1170 230 0 0 0.3 0.3 {}
T {since removed; offset bench, tt,} 1170 250 0 0 0.3 0.3 {}
T {9 samples)} 1170 270 0 0 0.3 0.3 {}
T {PMOS RESET} 1540 -125 0 0 0.4 0.4 {layer=4}
T {on while CLK is low, so minimum} 1780 -30 0 0 0.3 0.3 {}
T {L} 1780 -10 0 0 0.3 0.3 {}
T {matched to XMR1} 1780 150 0 0 0.3 0.3 {}
T {CROSS-COUPLED INVERTERS} 2150 -125 0 0 0.4 0.4 {layer=4}
T {lvt starts regeneration 0.4 to} 2390 -30 0 0 0.3 0.3 {}
T {0.65 V below VDDD; 2 um2 for the} 2390 -10 0 0 0.3 0.3 {}
T {latch's share of offset} 2390 10 0 0 0.3 0.3 {}
T {matched to XMP5} 2390 150 0 0 0.3 0.3 {}
T {0.4 um2; its mismatch reaches} 2390 330 0 0 0.3 0.3 {}
T {the input divided by the} 2390 350 0 0 0.3 0.3 {}
T {integration gain} 2390 370 0 0 0.3 0.3 {}
T {matched to XMN7} 2390 510 0 0 0.3 0.3 {}
T {foot, on from the trigger until} 2390 690 0 0 0.3 0.3 {}
T {the reset returns} 2390 710 0 0 0.3 0.3 {}
T {COMMON-MODE TRIGGER} 2780 -125 0 0 0.4 0.4 {layer=4}
T {cuts the lvt trigger devices off} 3020 -30 0 0 0.3 0.3 {}
T {VDDD while CLK is low, which} 3020 -10 0 0 0.3 0.3 {}
T {would otherwise stand off the} 3020 10 0 0 0.3 0.3 {}
T {full supply} 3020 30 0 0 0.3 0.3 {}
T {the latch PMOS's type and} 3020 150 0 0 0.3 0.3 {}
T {length, so that the trigger's} 3020 170 0 0 0.3 0.3 {}
T {fall tracks their threshold over} 3020 190 0 0 0.3 0.3 {}
T {the corners} 3020 210 0 0 0.3 0.3 {}
T {matched to XMTP, the equal load} 3020 330 0 0 0.3 0.3 {}
T {on ON} 3020 350 0 0 0.3 0.3 {}
T {holds TRG and the foot off while} 3020 510 0 0 0.3 0.3 {}
T {CLK is low} 3020 530 0 0 0.3 0.3 {}
T {SPLIT DETECTORS} 3390 -125 0 0 0.4 0.4 {layer=4}
T {strong NMOS against a weak PMOS} 3630 -30 0 0 0.3 0.3 {}
T {keeps the trip low, 0.71 to 0.79} 3630 -10 0 0 0.3 0.3 {}
T {V over the corners} 3630 10 0 0 0.3 0.3 {}
T {weak PMOS keeps the trip low; L} 3630 150 0 0 0.3 0.3 {}
T {= 0.25 for its leakage at ff_hot} 3630 170 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3630 330 0 0 0.3 0.3 {}
T {the APC gate} 3630 350 0 0 0.3 0.3 {}
T {buffer, drives the SR latch and} 3630 510 0 0 0.3 0.3 {}
T {the APC gate} 3630 530 0 0 0.3 0.3 {}
T {matched to XMTN1} 3630 690 0 0 0.3 0.3 {}
T {matched to XMTP1} 3630 870 0 0 0.3 0.3 {}
T {matched to XMBN1} 3630 1050 0 0 0.3 0.3 {}
T {matched to XMBP1} 3630 1230 0 0 0.3 0.3 {}
T {ESTIMATED WIRE LOADS} 3980 -125 0 0 0.4 0.4 {layer=4}
T {inverter to the trigger's enable} 4220 -30 0 0 0.3 0.3 {}
T {and hold gates, 8 um} 4220 -10 0 0 0.3 0.3 {}
T {release stage to the two reset} 4220 150 0 0 0.3 0.3 {}
T {gates, 8 um} 4220 170 0 0 0.3 0.3 {}
T {abutted source of the trigger} 4220 330 0 0 0.3 0.3 {}
T {pair} 4220 350 0 0 0.3 0.3 {}
T {trigger drains to the foot gate,} 4220 510 0 0 0.3 0.3 {}
T {8 um} 4220 530 0 0 0.3 0.3 {}
T {abutted foot} 4220 690 0 0 0.3 0.3 {}
T {detector to its buffer, abutted} 4220 870 0 0 0.3 0.3 {}
T {matched to CDP} 4220 1050 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=CLKN}
N 360 0 320 0 {lab=CLKI}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=CLKN}
N 360 180 320 180 {lab=CLKI}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 1010 -30 1010 -70 {lab=RD}
N 970 0 930 0 {lab=CLKN}
N 1010 30 1010 70 {lab=VSSD}
N 1010 0 1070 0 {lab=VSSD}
N 1010 210 1010 250 {lab=RD}
N 970 180 930 180 {lab=CLKN}
N 1010 150 1010 110 {lab=VDDD}
N 1010 180 1070 180 {lab=VDDD}
N 1620 30 1620 70 {lab=OP}
N 1580 0 1540 0 {lab=RD}
N 1620 -30 1620 -70 {lab=VDDD}
N 1620 0 1680 0 {lab=VDDD}
N 1620 210 1620 250 {lab=ON}
N 1580 180 1540 180 {lab=RD}
N 1620 150 1620 110 {lab=VDDD}
N 1620 180 1680 180 {lab=VDDD}
N 2230 30 2230 70 {lab=OP}
N 2190 0 2150 0 {lab=ON}
N 2230 -30 2230 -70 {lab=VDDD}
N 2230 0 2290 0 {lab=VDDD}
N 2230 210 2230 250 {lab=ON}
N 2190 180 2150 180 {lab=OP}
N 2230 150 2230 110 {lab=VDDD}
N 2230 180 2290 180 {lab=VDDD}
N 2230 330 2230 290 {lab=OP}
N 2190 360 2150 360 {lab=ON}
N 2230 390 2230 430 {lab=FT}
N 2230 360 2290 360 {lab=VSSD}
N 2230 510 2230 470 {lab=ON}
N 2190 540 2150 540 {lab=OP}
N 2230 570 2230 610 {lab=FT}
N 2230 540 2290 540 {lab=VSSD}
N 2230 690 2230 650 {lab=FT}
N 2190 720 2150 720 {lab=TRG}
N 2230 750 2230 790 {lab=VSSD}
N 2230 720 2290 720 {lab=VSSD}
N 2860 30 2860 70 {lab=TS}
N 2820 0 2780 0 {lab=CLKN}
N 2860 -30 2860 -70 {lab=VDDD}
N 2860 0 2920 0 {lab=VDDD}
N 2860 210 2860 250 {lab=TRG}
N 2820 180 2780 180 {lab=OP}
N 2860 150 2860 110 {lab=TS}
N 2860 180 2920 180 {lab=VDDD}
N 2860 390 2860 430 {lab=TRG}
N 2820 360 2780 360 {lab=ON}
N 2860 330 2860 290 {lab=TS}
N 2860 360 2920 360 {lab=VDDD}
N 2860 510 2860 470 {lab=TRG}
N 2820 540 2780 540 {lab=CLKN}
N 2860 570 2860 610 {lab=VSSD}
N 2860 540 2920 540 {lab=VSSD}
N 3470 -30 3470 -70 {lab=DP}
N 3430 0 3390 0 {lab=OP}
N 3470 30 3470 70 {lab=VSSD}
N 3470 0 3530 0 {lab=VSSD}
N 3470 210 3470 250 {lab=DP}
N 3430 180 3390 180 {lab=OP}
N 3470 150 3470 110 {lab=VDDD}
N 3470 180 3530 180 {lab=VDDD}
N 3470 330 3470 290 {lab=LP}
N 3430 360 3390 360 {lab=DP}
N 3470 390 3470 430 {lab=VSSD}
N 3470 360 3530 360 {lab=VSSD}
N 3470 570 3470 610 {lab=LP}
N 3430 540 3390 540 {lab=DP}
N 3470 510 3470 470 {lab=VDDD}
N 3470 540 3530 540 {lab=VDDD}
N 3470 690 3470 650 {lab=DN}
N 3430 720 3390 720 {lab=ON}
N 3470 750 3470 790 {lab=VSSD}
N 3470 720 3530 720 {lab=VSSD}
N 3470 930 3470 970 {lab=DN}
N 3430 900 3390 900 {lab=ON}
N 3470 870 3470 830 {lab=VDDD}
N 3470 900 3530 900 {lab=VDDD}
N 3470 1050 3470 1010 {lab=LN}
N 3430 1080 3390 1080 {lab=DN}
N 3470 1110 3470 1150 {lab=VSSD}
N 3470 1080 3530 1080 {lab=VSSD}
N 3470 1290 3470 1330 {lab=LN}
N 3430 1260 3390 1260 {lab=DN}
N 3470 1230 3470 1190 {lab=VDDD}
N 3470 1260 3530 1260 {lab=VDDD}
N 4040 -30 4040 -70 {lab=CLKN}
N 4040 30 4040 70 {lab=VSSD}
N 4040 150 4040 110 {lab=RD}
N 4040 210 4040 250 {lab=VSSD}
N 4040 330 4040 290 {lab=TS}
N 4040 390 4040 430 {lab=VDDD}
N 4040 510 4040 470 {lab=TRG}
N 4040 570 4040 610 {lab=VSSD}
N 4040 690 4040 650 {lab=FT}
N 4040 750 4040 790 {lab=VSSD}
N 4040 870 4040 830 {lab=DP}
N 4040 930 4040 970 {lab=VSSD}
N 4040 1050 4040 1010 {lab=DN}
N 4040 1110 4040 1150 {lab=VSSD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLKI}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OP}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ON}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=LP}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l1 lab=CLKN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l2 lab=CLKI}
C {devices/lab_pin.sym} 400 70 0 1 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 180 0 0 {name=MIP
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l5 lab=CLKN}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=CLKI}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 460 180 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 990 0 0 0 {name=MDN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 -70 0 1 {name=l9 lab=RD}
C {devices/lab_pin.sym} 930 0 0 0 {name=l10 lab=CLKN}
C {devices/lab_pin.sym} 1010 70 0 1 {name=l11 lab=VSSD}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 990 180 0 0 {name=MDP
W=0.42
L=2.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 250 0 1 {name=l13 lab=RD}
C {devices/lab_pin.sym} 930 180 0 0 {name=l14 lab=CLKN}
C {devices/lab_pin.sym} 1010 110 0 1 {name=l15 lab=VDDD}
C {devices/lab_pin.sym} 1070 180 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MR1
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l17 lab=OP}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=RD}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l19 lab=VDDD}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l20 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 180 0 0 {name=MR2
W=1.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l21 lab=ON}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l22 lab=RD}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l23 lab=VDDD}
C {devices/lab_pin.sym} 1680 180 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 0 0 0 {name=MP5
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 70 0 1 {name=l25 lab=OP}
C {devices/lab_pin.sym} 2150 0 0 0 {name=l26 lab=ON}
C {devices/lab_pin.sym} 2230 -70 0 1 {name=l27 lab=VDDD}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l28 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 180 0 0 {name=MP6
W=2
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 250 0 1 {name=l29 lab=ON}
C {devices/lab_pin.sym} 2150 180 0 0 {name=l30 lab=OP}
C {devices/lab_pin.sym} 2230 110 0 1 {name=l31 lab=VDDD}
C {devices/lab_pin.sym} 2290 180 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2210 360 0 0 {name=MN7
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 290 0 1 {name=l33 lab=OP}
C {devices/lab_pin.sym} 2150 360 0 0 {name=l34 lab=ON}
C {devices/lab_pin.sym} 2230 430 0 1 {name=l35 lab=FT}
C {devices/lab_pin.sym} 2290 360 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2210 540 0 0 {name=MN8
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 470 0 1 {name=l37 lab=ON}
C {devices/lab_pin.sym} 2150 540 0 0 {name=l38 lab=OP}
C {devices/lab_pin.sym} 2230 610 0 1 {name=l39 lab=FT}
C {devices/lab_pin.sym} 2290 540 0 1 {name=l40 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2210 720 0 0 {name=MNF
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 650 0 1 {name=l41 lab=FT}
C {devices/lab_pin.sym} 2150 720 0 0 {name=l42 lab=TRG}
C {devices/lab_pin.sym} 2230 790 0 1 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 2290 720 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 0 {name=MTE
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 70 0 1 {name=l45 lab=TS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l46 lab=CLKN}
C {devices/lab_pin.sym} 2860 -70 0 1 {name=l47 lab=VDDD}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l48 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 180 0 0 {name=MTP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 250 0 1 {name=l49 lab=TRG}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l50 lab=OP}
C {devices/lab_pin.sym} 2860 110 0 1 {name=l51 lab=TS}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l52 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 360 0 0 {name=MTM
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 430 0 1 {name=l53 lab=TRG}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l54 lab=ON}
C {devices/lab_pin.sym} 2860 290 0 1 {name=l55 lab=TS}
C {devices/lab_pin.sym} 2920 360 0 1 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2840 540 0 0 {name=MTR
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 470 0 1 {name=l57 lab=TRG}
C {devices/lab_pin.sym} 2780 540 0 0 {name=l58 lab=CLKN}
C {devices/lab_pin.sym} 2860 610 0 1 {name=l59 lab=VSSD}
C {devices/lab_pin.sym} 2920 540 0 1 {name=l60 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 0 0 0 {name=MTN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 -70 0 1 {name=l61 lab=DP}
C {devices/lab_pin.sym} 3390 0 0 0 {name=l62 lab=OP}
C {devices/lab_pin.sym} 3470 70 0 1 {name=l63 lab=VSSD}
C {devices/lab_pin.sym} 3530 0 0 1 {name=l64 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3450 180 0 0 {name=MTP1
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 250 0 1 {name=l65 lab=DP}
C {devices/lab_pin.sym} 3390 180 0 0 {name=l66 lab=OP}
C {devices/lab_pin.sym} 3470 110 0 1 {name=l67 lab=VDDD}
C {devices/lab_pin.sym} 3530 180 0 1 {name=l68 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 360 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 290 0 1 {name=l69 lab=LP}
C {devices/lab_pin.sym} 3390 360 0 0 {name=l70 lab=DP}
C {devices/lab_pin.sym} 3470 430 0 1 {name=l71 lab=VSSD}
C {devices/lab_pin.sym} 3530 360 0 1 {name=l72 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3450 540 0 0 {name=MBP1
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 610 0 1 {name=l73 lab=LP}
C {devices/lab_pin.sym} 3390 540 0 0 {name=l74 lab=DP}
C {devices/lab_pin.sym} 3470 470 0 1 {name=l75 lab=VDDD}
C {devices/lab_pin.sym} 3530 540 0 1 {name=l76 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 720 0 0 {name=MTN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 650 0 1 {name=l77 lab=DN}
C {devices/lab_pin.sym} 3390 720 0 0 {name=l78 lab=ON}
C {devices/lab_pin.sym} 3470 790 0 1 {name=l79 lab=VSSD}
C {devices/lab_pin.sym} 3530 720 0 1 {name=l80 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3450 900 0 0 {name=MTP2
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 970 0 1 {name=l81 lab=DN}
C {devices/lab_pin.sym} 3390 900 0 0 {name=l82 lab=ON}
C {devices/lab_pin.sym} 3470 830 0 1 {name=l83 lab=VDDD}
C {devices/lab_pin.sym} 3530 900 0 1 {name=l84 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 1080 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 1010 0 1 {name=l85 lab=LN}
C {devices/lab_pin.sym} 3390 1080 0 0 {name=l86 lab=DN}
C {devices/lab_pin.sym} 3470 1150 0 1 {name=l87 lab=VSSD}
C {devices/lab_pin.sym} 3530 1080 0 1 {name=l88 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 3450 1260 0 0 {name=MBP2
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 1330 0 1 {name=l89 lab=LN}
C {devices/lab_pin.sym} 3390 1260 0 0 {name=l90 lab=DN}
C {devices/lab_pin.sym} 3470 1190 0 1 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 3530 1260 0 1 {name=l92 lab=VDDD}
C {devices/capa.sym} 4040 0 0 0 {name=CCLKN value=1f m=1}
C {devices/lab_pin.sym} 4040 -70 0 1 {name=l93 lab=CLKN}
C {devices/lab_pin.sym} 4040 70 0 1 {name=l94 lab=VSSD}
C {devices/capa.sym} 4040 180 0 0 {name=CRD value=1f m=1}
C {devices/lab_pin.sym} 4040 110 0 1 {name=l95 lab=RD}
C {devices/lab_pin.sym} 4040 250 0 1 {name=l96 lab=VSSD}
C {devices/capa.sym} 4040 360 0 0 {name=CTS value=0.5f m=1}
C {devices/lab_pin.sym} 4040 290 0 1 {name=l97 lab=TS}
C {devices/lab_pin.sym} 4040 430 0 1 {name=l98 lab=VDDD}
C {devices/capa.sym} 4040 540 0 0 {name=CTRG value=1f m=1}
C {devices/lab_pin.sym} 4040 470 0 1 {name=l99 lab=TRG}
C {devices/lab_pin.sym} 4040 610 0 1 {name=l100 lab=VSSD}
C {devices/capa.sym} 4040 720 0 0 {name=CFT value=0.5f m=1}
C {devices/lab_pin.sym} 4040 650 0 1 {name=l101 lab=FT}
C {devices/lab_pin.sym} 4040 790 0 1 {name=l102 lab=VSSD}
C {devices/capa.sym} 4040 900 0 0 {name=CDP value=0.5f m=1}
C {devices/lab_pin.sym} 4040 830 0 1 {name=l103 lab=DP}
C {devices/lab_pin.sym} 4040 970 0 1 {name=l104 lab=VSSD}
C {devices/capa.sym} 4040 1080 0 0 {name=CDN value=0.5f m=1}
C {devices/lab_pin.sym} 4040 1010 0 1 {name=l105 lab=DN}
C {devices/lab_pin.sym} 4040 1150 0 1 {name=l106 lab=VSSD}
