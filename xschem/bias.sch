v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {From power-up, PB takes 1.5 ms to come within 10 mV, slewed by its 7 nA branch (supply-ramp study of this block at} 0 -265 0 0 0.5 0.5 {}
T {tt and ss_cold); NB 30 to 34 us, PC 0.3 ms. Standing VDDA current 12 to 16 nA (preamp_current bench).} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/bias.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/bias.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {IBIAS DIODE AND FILTERS} 330 -125 0 0 0.4 0.4 {layer=4}
T {one unit of the tails and sinks} 570 -30 0 0 0.3 0.3 {}
T {at the 0.5 uA bench current} 570 -10 0 0 0.3 0.3 {}
T {always on, keeps the sinks' kick} 570 150 0 0 0.3 0.3 {}
T {off the pin} 570 170 0 0 0.3 0.3 {}
T {NC = NB, apart so the cascodes'} 570 330 0 0 0.3 0.3 {}
T {kick stays off NB} 570 350 0 0 0.3 0.3 {}
T {HOLD CAPACITORS} 940 -125 0 0 0.4 0.4 {layer=4}
T {about 18 pF holds NB's step at} 1180 -30 0 0 0.3 0.3 {}
T {switch-on under 10 mV} 1180 -10 0 0 0.3 0.3 {}
T {about 7 pF for NC's step} 1180 150 0 0 0.3 0.3 {}
T {about 9 pF for PB's step; lvt} 1180 330 0 0 0.3 0.3 {}
T {stays inverted at ss_cold} 1180 350 0 0 0.3 0.3 {}
T {about 3.6 pF for PC's step} 1180 510 0 0 0.3 0.3 {}
T {PB BRANCH} 1530 -125 0 0 0.4 0.4 {layer=4}
T {ten in series take about 7 nA} 1770 -30 0 0 0.3 0.3 {}
T {from NB} 1770 -10 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 150 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 330 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 510 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 690 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 870 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 1050 0 0 0.3 0.3 {}
T {stack of XMNP0} 1770 1230 0 0 0.3 0.3 {}
T {stack of XMNP0} 2360 -30 0 0 0.3 0.3 {}
T {stack of XMNP0} 2360 150 0 0 0.3 0.3 {}
T {fourteen in series set a source} 2360 330 0 0 0.3 0.3 {}
T {unit to 0.5 uA} 2360 350 0 0 0.3 0.3 {}
T {stack of XMPP0} 2360 510 0 0 0.3 0.3 {}
T {stack of XMPP0} 2360 690 0 0 0.3 0.3 {}
T {stack of XMPP0} 2360 870 0 0 0.3 0.3 {}
T {stack of XMPP0} 2360 1050 0 0 0.3 0.3 {}
T {stack of XMPP0} 2360 1230 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 -30 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 150 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 330 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 510 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 690 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 870 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 1050 0 0 0.3 0.3 {}
T {stack of XMPP0} 2960 1230 0 0 0.3 0.3 {}
T {PC BRANCH} 3170 -125 0 0 0.4 0.4 {layer=4}
T {ten in series take about 7 nA} 3410 -30 0 0 0.3 0.3 {}
T {from NB} 3410 -10 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 150 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 330 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 510 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 690 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 870 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 1050 0 0 0.3 0.3 {}
T {stack of XMNQ0} 3410 1230 0 0 0.3 0.3 {}
T {stack of XMNQ0} 4000 -30 0 0 0.3 0.3 {}
T {stack of XMNQ0} 4000 150 0 0 0.3 0.3 {}
T {sets VDDA - PC to the source's} 4000 330 0 0 0.3 0.3 {}
T {Vsd plus the cascode's Vsg} 4000 350 0 0 0.3 0.3 {}
N 410 -30 410 -70 {lab=IBIAS}
N 370 0 330 0 {lab=IBIAS}
N 410 30 410 70 {lab=VSSA}
N 410 0 470 0 {lab=VSSA}
N 410 150 410 110 {lab=NB}
N 370 180 330 180 {lab=VDDA}
N 410 210 410 250 {lab=IBIAS}
N 410 180 470 180 {lab=VSSA}
N 410 330 410 290 {lab=NC}
N 370 360 330 360 {lab=VDDA}
N 410 390 410 430 {lab=IBIAS}
N 410 360 470 360 {lab=VSSA}
N 1020 -30 1020 -70 {lab=VSSA}
N 980 0 940 0 {lab=NB}
N 1020 30 1020 70 {lab=VSSA}
N 1020 0 1080 0 {lab=VSSA}
N 1020 150 1020 110 {lab=VSSA}
N 980 180 940 180 {lab=NC}
N 1020 210 1020 250 {lab=VSSA}
N 1020 180 1080 180 {lab=VSSA}
N 1020 390 1020 430 {lab=VDDA}
N 980 360 940 360 {lab=PB}
N 1020 330 1020 290 {lab=VDDA}
N 1020 360 1080 360 {lab=VDDA}
N 1020 570 1020 610 {lab=VDDA}
N 980 540 940 540 {lab=PC}
N 1020 510 1020 470 {lab=VDDA}
N 1020 540 1080 540 {lab=VDDA}
N 1610 -30 1610 -70 {lab=PB}
N 1570 0 1530 0 {lab=NB}
N 1610 30 1610 70 {lab=PBN1}
N 1610 0 1670 0 {lab=VSSA}
N 1610 150 1610 110 {lab=PBN1}
N 1570 180 1530 180 {lab=NB}
N 1610 210 1610 250 {lab=PBN2}
N 1610 180 1670 180 {lab=VSSA}
N 1610 330 1610 290 {lab=PBN2}
N 1570 360 1530 360 {lab=NB}
N 1610 390 1610 430 {lab=PBN3}
N 1610 360 1670 360 {lab=VSSA}
N 1610 510 1610 470 {lab=PBN3}
N 1570 540 1530 540 {lab=NB}
N 1610 570 1610 610 {lab=PBN4}
N 1610 540 1670 540 {lab=VSSA}
N 1610 690 1610 650 {lab=PBN4}
N 1570 720 1530 720 {lab=NB}
N 1610 750 1610 790 {lab=PBN5}
N 1610 720 1670 720 {lab=VSSA}
N 1610 870 1610 830 {lab=PBN5}
N 1570 900 1530 900 {lab=NB}
N 1610 930 1610 970 {lab=PBN6}
N 1610 900 1670 900 {lab=VSSA}
N 1610 1050 1610 1010 {lab=PBN6}
N 1570 1080 1530 1080 {lab=NB}
N 1610 1110 1610 1150 {lab=PBN7}
N 1610 1080 1670 1080 {lab=VSSA}
N 1610 1230 1610 1190 {lab=PBN7}
N 1570 1260 1530 1260 {lab=NB}
N 1610 1290 1610 1330 {lab=PBN8}
N 1610 1260 1670 1260 {lab=VSSA}
N 2200 -30 2200 -70 {lab=PBN8}
N 2160 0 2120 0 {lab=NB}
N 2200 30 2200 70 {lab=PBN9}
N 2200 0 2260 0 {lab=VSSA}
N 2200 150 2200 110 {lab=PBN9}
N 2160 180 2120 180 {lab=NB}
N 2200 210 2200 250 {lab=VSSA}
N 2200 180 2260 180 {lab=VSSA}
N 2200 390 2200 430 {lab=PBP1}
N 2160 360 2120 360 {lab=PB}
N 2200 330 2200 290 {lab=VDDA}
N 2200 360 2260 360 {lab=VDDA}
N 2200 570 2200 610 {lab=PBP2}
N 2160 540 2120 540 {lab=PB}
N 2200 510 2200 470 {lab=PBP1}
N 2200 540 2260 540 {lab=VDDA}
N 2200 750 2200 790 {lab=PBP3}
N 2160 720 2120 720 {lab=PB}
N 2200 690 2200 650 {lab=PBP2}
N 2200 720 2260 720 {lab=VDDA}
N 2200 930 2200 970 {lab=PBP4}
N 2160 900 2120 900 {lab=PB}
N 2200 870 2200 830 {lab=PBP3}
N 2200 900 2260 900 {lab=VDDA}
N 2200 1110 2200 1150 {lab=PBP5}
N 2160 1080 2120 1080 {lab=PB}
N 2200 1050 2200 1010 {lab=PBP4}
N 2200 1080 2260 1080 {lab=VDDA}
N 2200 1290 2200 1330 {lab=PBP6}
N 2160 1260 2120 1260 {lab=PB}
N 2200 1230 2200 1190 {lab=PBP5}
N 2200 1260 2260 1260 {lab=VDDA}
N 2800 30 2800 70 {lab=PBP7}
N 2760 0 2720 0 {lab=PB}
N 2800 -30 2800 -70 {lab=PBP6}
N 2800 0 2860 0 {lab=VDDA}
N 2800 210 2800 250 {lab=PBP8}
N 2760 180 2720 180 {lab=PB}
N 2800 150 2800 110 {lab=PBP7}
N 2800 180 2860 180 {lab=VDDA}
N 2800 390 2800 430 {lab=PBP9}
N 2760 360 2720 360 {lab=PB}
N 2800 330 2800 290 {lab=PBP8}
N 2800 360 2860 360 {lab=VDDA}
N 2800 570 2800 610 {lab=PBP10}
N 2760 540 2720 540 {lab=PB}
N 2800 510 2800 470 {lab=PBP9}
N 2800 540 2860 540 {lab=VDDA}
N 2800 750 2800 790 {lab=PBP11}
N 2760 720 2720 720 {lab=PB}
N 2800 690 2800 650 {lab=PBP10}
N 2800 720 2860 720 {lab=VDDA}
N 2800 930 2800 970 {lab=PBP12}
N 2760 900 2720 900 {lab=PB}
N 2800 870 2800 830 {lab=PBP11}
N 2800 900 2860 900 {lab=VDDA}
N 2800 1110 2800 1150 {lab=PBP13}
N 2760 1080 2720 1080 {lab=PB}
N 2800 1050 2800 1010 {lab=PBP12}
N 2800 1080 2860 1080 {lab=VDDA}
N 2800 1290 2800 1330 {lab=PB}
N 2760 1260 2720 1260 {lab=PB}
N 2800 1230 2800 1190 {lab=PBP13}
N 2800 1260 2860 1260 {lab=VDDA}
N 3250 -30 3250 -70 {lab=PC}
N 3210 0 3170 0 {lab=NB}
N 3250 30 3250 70 {lab=PCN1}
N 3250 0 3310 0 {lab=VSSA}
N 3250 150 3250 110 {lab=PCN1}
N 3210 180 3170 180 {lab=NB}
N 3250 210 3250 250 {lab=PCN2}
N 3250 180 3310 180 {lab=VSSA}
N 3250 330 3250 290 {lab=PCN2}
N 3210 360 3170 360 {lab=NB}
N 3250 390 3250 430 {lab=PCN3}
N 3250 360 3310 360 {lab=VSSA}
N 3250 510 3250 470 {lab=PCN3}
N 3210 540 3170 540 {lab=NB}
N 3250 570 3250 610 {lab=PCN4}
N 3250 540 3310 540 {lab=VSSA}
N 3250 690 3250 650 {lab=PCN4}
N 3210 720 3170 720 {lab=NB}
N 3250 750 3250 790 {lab=PCN5}
N 3250 720 3310 720 {lab=VSSA}
N 3250 870 3250 830 {lab=PCN5}
N 3210 900 3170 900 {lab=NB}
N 3250 930 3250 970 {lab=PCN6}
N 3250 900 3310 900 {lab=VSSA}
N 3250 1050 3250 1010 {lab=PCN6}
N 3210 1080 3170 1080 {lab=NB}
N 3250 1110 3250 1150 {lab=PCN7}
N 3250 1080 3310 1080 {lab=VSSA}
N 3250 1230 3250 1190 {lab=PCN7}
N 3210 1260 3170 1260 {lab=NB}
N 3250 1290 3250 1330 {lab=PCN8}
N 3250 1260 3310 1260 {lab=VSSA}
N 3840 -30 3840 -70 {lab=PCN8}
N 3800 0 3760 0 {lab=NB}
N 3840 30 3840 70 {lab=PCN9}
N 3840 0 3900 0 {lab=VSSA}
N 3840 150 3840 110 {lab=PCN9}
N 3800 180 3760 180 {lab=NB}
N 3840 210 3840 250 {lab=VSSA}
N 3840 180 3900 180 {lab=VSSA}
N 3840 390 3840 430 {lab=PC}
N 3800 360 3760 360 {lab=PC}
N 3840 330 3840 290 {lab=VDDA}
N 3840 360 3900 360 {lab=VDDA}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=NB}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=PB}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=NC}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=PC}
C {sky130_fd_pr/nfet_01v8.sym} 390 0 0 0 {name=MNB
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 -70 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 330 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 410 70 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 470 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 390 180 0 0 {name=MNR
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 110 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 330 180 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 410 250 0 1 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 470 180 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 390 360 0 0 {name=MNRC
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 410 290 0 1 {name=l9 lab=NC}
C {devices/lab_pin.sym} 330 360 0 0 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 410 430 0 1 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 470 360 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCNB
W=220
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l13 lab=VSSA}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MCNC
W=80
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 940 180 0 0 {name=l18 lab=NC}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 360 0 0 {name=MCPB
W=100
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 940 360 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 540 0 0 {name=MCPC
W=40
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 940 540 0 0 {name=l26 lab=PC}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 1080 540 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 0 0 0 {name=MNP0
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 -70 0 1 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1610 70 0 1 {name=l31 lab=PBN1}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 180 0 0 {name=MNP1
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 110 0 1 {name=l33 lab=PBN1}
C {devices/lab_pin.sym} 1530 180 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 1610 250 0 1 {name=l35 lab=PBN2}
C {devices/lab_pin.sym} 1670 180 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 360 0 0 {name=MNP2
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 290 0 1 {name=l37 lab=PBN2}
C {devices/lab_pin.sym} 1530 360 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 1610 430 0 1 {name=l39 lab=PBN3}
C {devices/lab_pin.sym} 1670 360 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 540 0 0 {name=MNP3
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 470 0 1 {name=l41 lab=PBN3}
C {devices/lab_pin.sym} 1530 540 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 1610 610 0 1 {name=l43 lab=PBN4}
C {devices/lab_pin.sym} 1670 540 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 720 0 0 {name=MNP4
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 650 0 1 {name=l45 lab=PBN4}
C {devices/lab_pin.sym} 1530 720 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 1610 790 0 1 {name=l47 lab=PBN5}
C {devices/lab_pin.sym} 1670 720 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 900 0 0 {name=MNP5
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 830 0 1 {name=l49 lab=PBN5}
C {devices/lab_pin.sym} 1530 900 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1610 970 0 1 {name=l51 lab=PBN6}
C {devices/lab_pin.sym} 1670 900 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 1080 0 0 {name=MNP6
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1010 0 1 {name=l53 lab=PBN6}
C {devices/lab_pin.sym} 1530 1080 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1610 1150 0 1 {name=l55 lab=PBN7}
C {devices/lab_pin.sym} 1670 1080 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 1260 0 0 {name=MNP7
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1190 0 1 {name=l57 lab=PBN7}
C {devices/lab_pin.sym} 1530 1260 0 0 {name=l58 lab=NB}
C {devices/lab_pin.sym} 1610 1330 0 1 {name=l59 lab=PBN8}
C {devices/lab_pin.sym} 1670 1260 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2180 0 0 0 {name=MNP8
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -70 0 1 {name=l61 lab=PBN8}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 2200 70 0 1 {name=l63 lab=PBN9}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2180 180 0 0 {name=MNP9
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 110 0 1 {name=l65 lab=PBN9}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 2200 250 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 2260 180 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2180 360 0 0 {name=MPP0
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 430 0 1 {name=l69 lab=PBP1}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l70 lab=PB}
C {devices/lab_pin.sym} 2200 290 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 2260 360 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2180 540 0 0 {name=MPP1
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 610 0 1 {name=l73 lab=PBP2}
C {devices/lab_pin.sym} 2120 540 0 0 {name=l74 lab=PB}
C {devices/lab_pin.sym} 2200 470 0 1 {name=l75 lab=PBP1}
C {devices/lab_pin.sym} 2260 540 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2180 720 0 0 {name=MPP2
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 790 0 1 {name=l77 lab=PBP3}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 2200 650 0 1 {name=l79 lab=PBP2}
C {devices/lab_pin.sym} 2260 720 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2180 900 0 0 {name=MPP3
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 970 0 1 {name=l81 lab=PBP4}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l82 lab=PB}
C {devices/lab_pin.sym} 2200 830 0 1 {name=l83 lab=PBP3}
C {devices/lab_pin.sym} 2260 900 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2180 1080 0 0 {name=MPP4
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 1150 0 1 {name=l85 lab=PBP5}
C {devices/lab_pin.sym} 2120 1080 0 0 {name=l86 lab=PB}
C {devices/lab_pin.sym} 2200 1010 0 1 {name=l87 lab=PBP4}
C {devices/lab_pin.sym} 2260 1080 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2180 1260 0 0 {name=MPP5
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 1330 0 1 {name=l89 lab=PBP6}
C {devices/lab_pin.sym} 2120 1260 0 0 {name=l90 lab=PB}
C {devices/lab_pin.sym} 2200 1190 0 1 {name=l91 lab=PBP5}
C {devices/lab_pin.sym} 2260 1260 0 1 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 0 0 0 {name=MPP6
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 70 0 1 {name=l93 lab=PBP7}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l94 lab=PB}
C {devices/lab_pin.sym} 2800 -70 0 1 {name=l95 lab=PBP6}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 180 0 0 {name=MPP7
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 250 0 1 {name=l97 lab=PBP8}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l98 lab=PB}
C {devices/lab_pin.sym} 2800 110 0 1 {name=l99 lab=PBP7}
C {devices/lab_pin.sym} 2860 180 0 1 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 360 0 0 {name=MPP8
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l101 lab=PBP9}
C {devices/lab_pin.sym} 2720 360 0 0 {name=l102 lab=PB}
C {devices/lab_pin.sym} 2800 290 0 1 {name=l103 lab=PBP8}
C {devices/lab_pin.sym} 2860 360 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 540 0 0 {name=MPP9
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 610 0 1 {name=l105 lab=PBP10}
C {devices/lab_pin.sym} 2720 540 0 0 {name=l106 lab=PB}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l107 lab=PBP9}
C {devices/lab_pin.sym} 2860 540 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 720 0 0 {name=MPP10
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 790 0 1 {name=l109 lab=PBP11}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l110 lab=PB}
C {devices/lab_pin.sym} 2800 650 0 1 {name=l111 lab=PBP10}
C {devices/lab_pin.sym} 2860 720 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 900 0 0 {name=MPP11
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 970 0 1 {name=l113 lab=PBP12}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l114 lab=PB}
C {devices/lab_pin.sym} 2800 830 0 1 {name=l115 lab=PBP11}
C {devices/lab_pin.sym} 2860 900 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 1080 0 0 {name=MPP12
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 1150 0 1 {name=l117 lab=PBP13}
C {devices/lab_pin.sym} 2720 1080 0 0 {name=l118 lab=PB}
C {devices/lab_pin.sym} 2800 1010 0 1 {name=l119 lab=PBP12}
C {devices/lab_pin.sym} 2860 1080 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 1260 0 0 {name=MPP13
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 1330 0 1 {name=l121 lab=PB}
C {devices/lab_pin.sym} 2720 1260 0 0 {name=l122 lab=PB}
C {devices/lab_pin.sym} 2800 1190 0 1 {name=l123 lab=PBP13}
C {devices/lab_pin.sym} 2860 1260 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 0 0 0 {name=MNQ0
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 -70 0 1 {name=l125 lab=PC}
C {devices/lab_pin.sym} 3170 0 0 0 {name=l126 lab=NB}
C {devices/lab_pin.sym} 3250 70 0 1 {name=l127 lab=PCN1}
C {devices/lab_pin.sym} 3310 0 0 1 {name=l128 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 180 0 0 {name=MNQ1
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 110 0 1 {name=l129 lab=PCN1}
C {devices/lab_pin.sym} 3170 180 0 0 {name=l130 lab=NB}
C {devices/lab_pin.sym} 3250 250 0 1 {name=l131 lab=PCN2}
C {devices/lab_pin.sym} 3310 180 0 1 {name=l132 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 360 0 0 {name=MNQ2
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 290 0 1 {name=l133 lab=PCN2}
C {devices/lab_pin.sym} 3170 360 0 0 {name=l134 lab=NB}
C {devices/lab_pin.sym} 3250 430 0 1 {name=l135 lab=PCN3}
C {devices/lab_pin.sym} 3310 360 0 1 {name=l136 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 540 0 0 {name=MNQ3
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 470 0 1 {name=l137 lab=PCN3}
C {devices/lab_pin.sym} 3170 540 0 0 {name=l138 lab=NB}
C {devices/lab_pin.sym} 3250 610 0 1 {name=l139 lab=PCN4}
C {devices/lab_pin.sym} 3310 540 0 1 {name=l140 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 720 0 0 {name=MNQ4
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 650 0 1 {name=l141 lab=PCN4}
C {devices/lab_pin.sym} 3170 720 0 0 {name=l142 lab=NB}
C {devices/lab_pin.sym} 3250 790 0 1 {name=l143 lab=PCN5}
C {devices/lab_pin.sym} 3310 720 0 1 {name=l144 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 900 0 0 {name=MNQ5
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 830 0 1 {name=l145 lab=PCN5}
C {devices/lab_pin.sym} 3170 900 0 0 {name=l146 lab=NB}
C {devices/lab_pin.sym} 3250 970 0 1 {name=l147 lab=PCN6}
C {devices/lab_pin.sym} 3310 900 0 1 {name=l148 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 1080 0 0 {name=MNQ6
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 1010 0 1 {name=l149 lab=PCN6}
C {devices/lab_pin.sym} 3170 1080 0 0 {name=l150 lab=NB}
C {devices/lab_pin.sym} 3250 1150 0 1 {name=l151 lab=PCN7}
C {devices/lab_pin.sym} 3310 1080 0 1 {name=l152 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3230 1260 0 0 {name=MNQ7
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 1190 0 1 {name=l153 lab=PCN7}
C {devices/lab_pin.sym} 3170 1260 0 0 {name=l154 lab=NB}
C {devices/lab_pin.sym} 3250 1330 0 1 {name=l155 lab=PCN8}
C {devices/lab_pin.sym} 3310 1260 0 1 {name=l156 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 0 0 0 {name=MNQ8
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 -70 0 1 {name=l157 lab=PCN8}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l158 lab=NB}
C {devices/lab_pin.sym} 3840 70 0 1 {name=l159 lab=PCN9}
C {devices/lab_pin.sym} 3900 0 0 1 {name=l160 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 180 0 0 {name=MNQ9
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 110 0 1 {name=l161 lab=PCN9}
C {devices/lab_pin.sym} 3760 180 0 0 {name=l162 lab=NB}
C {devices/lab_pin.sym} 3840 250 0 1 {name=l163 lab=VSSA}
C {devices/lab_pin.sym} 3900 180 0 1 {name=l164 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3820 360 0 0 {name=MPQ
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 430 0 1 {name=l165 lab=PC}
C {devices/lab_pin.sym} 3760 360 0 0 {name=l166 lab=PC}
C {devices/lab_pin.sym} 3840 290 0 1 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 3900 360 0 1 {name=l168 lab=VDDA}
