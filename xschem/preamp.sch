v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Headroom, Vds - Vdsat 4 ns into a 1 mV decision (delay bench, schematic):} 0 -445 0 0 0.5 0.5 {}
T {PMOS pair at cm = 0, vcm + Vsg(P) - V(S1) >= Vsdsat(P) + 50 mV: 637 mV over Vsdsat at ss_cold, 267 mV at ff_hot.} 0 -415 0 0 0.5 0.5 {}
T {NMOS pair at cm = 1, V(F1) - (vcm - Vgs(N)) >= Vdsat(N) + 50 mV: 426 mV over Vdsat at ss_cold, 108 mV at ff_hot.} 0 -385 0 0 0.5 0.5 {}
T {Sinks 32 mV and sources 56 mV over Vdsat at worst, over four corners and 11 cm.} 0 -355 0 0 0.5 0.5 {}
T {The pins take each pair's gate charge when its common source steps at the rising edge, and the step overshoots by the} 0 -325 0 0 0.5 0.5 {}
T {charge that the tail's drain node, parked at its rail while off, dumps into the common source. Small pair and tail} 0 -295 0 0 0.5 0.5 {}
T {units keep the kick at most 4.0 mV (kickback bench, four corners, schematic); smaller tails leave the common sources} 0 -265 0 0 0.5 0.5 {}
T {too slow at mid-rail, and the trip point then follows the last decision (delay bench, tt).} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/preamp.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/preamp.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {PMOS PAIR} 310 -125 0 0 0.4 0.4 {layer=4}
T {lvt keeps the pair on down to cm} 550 -30 0 0 0.3 0.3 {}
T {= 0 at ss_cold; its gate charge} 550 -10 0 0 0.3 0.3 {}
T {kicks the pins, so four 3.9 um2} 550 10 0 0 0.3 0.3 {}
T {units} 550 30 0 0 0.3 0.3 {}
T {unit of XMP1} 550 150 0 0 0.3 0.3 {}
T {unit of XMP1} 550 330 0 0 0.3 0.3 {}
T {unit of XMP1} 550 510 0 0 0.3 0.3 {}
T {matched to XMP1} 550 690 0 0 0.3 0.3 {}
T {unit of XMP2} 550 870 0 0 0.3 0.3 {}
T {unit of XMP2} 550 1050 0 0 0.3 0.3 {}
T {unit of XMP2} 550 1230 0 0 0.3 0.3 {}
T {PMOS TAIL} 930 -125 0 0 0.4 0.4 {layer=4}
T {four short units on PB: longer} 1170 -30 0 0 0.3 0.3 {}
T {ones dump more channel charge} 1170 -10 0 0 0.3 0.3 {}
T {into SP at switch-on, shorter} 1170 10 0 0 0.3 0.3 {}
T {ones settle SP slowly and leave} 1170 30 0 0 0.3 0.3 {}
T {more of the latch's offset at cm} 1170 50 0 0 0.3 0.3 {}
T {= 0} 1170 70 0 0 0.3 0.3 {}
T {unit of the tail} 1170 150 0 0 0.3 0.3 {}
T {unit of the tail} 1170 330 0 0 0.3 0.3 {}
T {unit of the tail} 1170 510 0 0 0.3 0.3 {}
T {APC switch on the tail's drain} 1170 690 0 0 0.3 0.3 {}
T {side} 1170 710 0 0 0.3 0.3 {}
T {NMOS PAIR} 1550 -125 0 0 0.4 0.4 {layer=4}
T {lvt keeps the pair on up to cm =} 1790 -30 0 0 0.3 0.3 {}
T {1 at ss_cold; its gate charge} 1790 -10 0 0 0.3 0.3 {}
T {kicks the pins, so four 1 um2} 1790 10 0 0 0.3 0.3 {}
T {units} 1790 30 0 0 0.3 0.3 {}
T {unit of XMN1} 1790 150 0 0 0.3 0.3 {}
T {unit of XMN1} 1790 330 0 0 0.3 0.3 {}
T {unit of XMN1} 1790 510 0 0 0.3 0.3 {}
T {matched to XMN1} 1790 690 0 0 0.3 0.3 {}
T {unit of XMN2} 1790 870 0 0 0.3 0.3 {}
T {unit of XMN2} 1790 1050 0 0 0.3 0.3 {}
T {unit of XMN2} 1790 1230 0 0 0.3 0.3 {}
T {NMOS TAIL} 2160 -125 0 0 0.4 0.4 {layer=4}
T {APC switch on the tail's drain} 2400 -30 0 0 0.3 0.3 {}
T {side} 2400 -10 0 0 0.3 0.3 {}
T {five short units on NB, for the} 2400 150 0 0 0.3 0.3 {}
T {same reasons as the PMOS tail} 2400 170 0 0 0.3 0.3 {}
T {unit of the tail} 2400 330 0 0 0.3 0.3 {}
T {unit of the tail} 2400 510 0 0 0.3 0.3 {}
T {unit of the tail} 2400 690 0 0 0.3 0.3 {}
T {unit of the tail} 2400 870 0 0 0.3 0.3 {}
T {FOLDING SOURCES} 2760 -125 0 0 0.4 0.4 {layer=4}
T {five units on PB, 2.5 uA, above} 3000 -30 0 0 0.3 0.3 {}
T {the NMOS tail so the PMOS} 3000 -10 0 0 0.3 0.3 {}
T {cascode stays on; no switch of} 3000 10 0 0 0.3 0.3 {}
T {its own} 3000 30 0 0 0.3 0.3 {}
T {unit of XMS1} 3000 150 0 0 0.3 0.3 {}
T {unit of XMS1} 3000 330 0 0 0.3 0.3 {}
T {unit of XMS1} 3000 510 0 0 0.3 0.3 {}
T {unit of XMS1} 3000 690 0 0 0.3 0.3 {}
T {matched to XMS1} 3000 870 0 0 0.3 0.3 {}
T {unit of XMS2} 3000 1050 0 0 0.3 0.3 {}
T {unit of XMS2} 3000 1230 0 0 0.3 0.3 {}
T {unit of XMS2} 3600 -30 0 0 0.3 0.3 {}
T {unit of XMS2} 3600 150 0 0 0.3 0.3 {}
T {PMOS CASCODES} 3790 -125 0 0 0.4 0.4 {layer=4}
T {lvt so that PC sits above ground} 4030 -30 0 0 0.3 0.3 {}
T {at ss_cold} 4030 -10 0 0 0.3 0.3 {}
T {unit of XMC1} 4030 150 0 0 0.3 0.3 {}
T {APC switch below the cascode;} 4030 330 0 0 0.3 0.3 {}
T {while off, the source holds F1} 4030 350 0 0 0.3 0.3 {}
T {at VDDA} 4030 370 0 0 0.3 0.3 {}
T {matched to XMC1} 4030 510 0 0 0.3 0.3 {}
T {unit of XMC2} 4030 690 0 0 0.3 0.3 {}
T {matched to XMCS1} 4030 870 0 0 0.3 0.3 {}
T {SINKS} 4400 -125 0 0 0.4 0.4 {layer=4}
T {ten units on NB, about 5 uA,} 4640 -30 0 0 0.3 0.3 {}
T {just above source plus PMOS} 4640 -10 0 0 0.3 0.3 {}
T {tail; no switch, so it holds S1} 4640 10 0 0 0.3 0.3 {}
T {at VSSA while off} 4640 30 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 150 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 330 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 510 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 690 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 870 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 1050 0 0 0.3 0.3 {}
T {unit of XMK1} 4640 1230 0 0 0.3 0.3 {}
T {unit of XMK1} 5240 -30 0 0 0.3 0.3 {}
T {unit of XMK1} 5240 150 0 0 0.3 0.3 {}
T {matched to XMK1} 5240 330 0 0 0.3 0.3 {}
T {unit of XMK2} 5240 510 0 0 0.3 0.3 {}
T {unit of XMK2} 5240 690 0 0 0.3 0.3 {}
T {unit of XMK2} 5240 870 0 0 0.3 0.3 {}
T {unit of XMK2} 5240 1050 0 0 0.3 0.3 {}
T {unit of XMK2} 5240 1230 0 0 0.3 0.3 {}
T {unit of XMK2} 5700 -30 0 0 0.3 0.3 {}
T {unit of XMK2} 5700 150 0 0 0.3 0.3 {}
T {unit of XMK2} 5700 330 0 0 0.3 0.3 {}
T {unit of XMK2} 5700 510 0 0 0.3 0.3 {}
T {NMOS CASCODES} 5890 -125 0 0 0.4 0.4 {layer=4}
T {lvt and wide, so that NC = NB} 6130 -30 0 0 0.3 0.3 {}
T {leaves the sinks in saturation,} 6130 -10 0 0 0.3 0.3 {}
T {32 mV over Vdsat at worst (delay} 6130 10 0 0 0.3 0.3 {}
T {bench, ss_hot)} 6130 30 0 0 0.3 0.3 {}
T {unit of XMD1} 6130 150 0 0 0.3 0.3 {}
T {unit of XMD1} 6130 330 0 0 0.3 0.3 {}
T {unit of XMD1} 6130 510 0 0 0.3 0.3 {}
T {unit of XMD1} 6130 690 0 0 0.3 0.3 {}
T {unit of XMD1} 6130 870 0 0 0.3 0.3 {}
T {APC switch, keeps a decided OP} 6130 1050 0 0 0.3 0.3 {}
T {off the summing node} 6130 1070 0 0 0.3 0.3 {}
T {matched to XMD1} 6130 1230 0 0 0.3 0.3 {}
T {unit of XMD2} 6740 -30 0 0 0.3 0.3 {}
T {unit of XMD2} 6740 150 0 0 0.3 0.3 {}
T {unit of XMD2} 6740 330 0 0 0.3 0.3 {}
T {unit of XMD2} 6740 510 0 0 0.3 0.3 {}
T {unit of XMD2} 6740 690 0 0 0.3 0.3 {}
T {matched to XMDS1} 6740 870 0 0 0.3 0.3 {}
N 390 30 390 70 {lab=S1}
N 350 0 310 0 {lab=INP}
N 390 -30 390 -70 {lab=SP}
N 390 0 450 0 {lab=VDDA}
N 390 210 390 250 {lab=S1}
N 350 180 310 180 {lab=INP}
N 390 150 390 110 {lab=SP}
N 390 180 450 180 {lab=VDDA}
N 390 390 390 430 {lab=S1}
N 350 360 310 360 {lab=INP}
N 390 330 390 290 {lab=SP}
N 390 360 450 360 {lab=VDDA}
N 390 570 390 610 {lab=S1}
N 350 540 310 540 {lab=INP}
N 390 510 390 470 {lab=SP}
N 390 540 450 540 {lab=VDDA}
N 390 750 390 790 {lab=S2}
N 350 720 310 720 {lab=INN}
N 390 690 390 650 {lab=SP}
N 390 720 450 720 {lab=VDDA}
N 390 930 390 970 {lab=S2}
N 350 900 310 900 {lab=INN}
N 390 870 390 830 {lab=SP}
N 390 900 450 900 {lab=VDDA}
N 390 1110 390 1150 {lab=S2}
N 350 1080 310 1080 {lab=INN}
N 390 1050 390 1010 {lab=SP}
N 390 1080 450 1080 {lab=VDDA}
N 390 1290 390 1330 {lab=S2}
N 350 1260 310 1260 {lab=INN}
N 390 1230 390 1190 {lab=SP}
N 390 1260 450 1260 {lab=VDDA}
N 1010 30 1010 70 {lab=TP}
N 970 0 930 0 {lab=PB}
N 1010 -30 1010 -70 {lab=VDDA}
N 1010 0 1070 0 {lab=VDDA}
N 1010 210 1010 250 {lab=TP}
N 970 180 930 180 {lab=PB}
N 1010 150 1010 110 {lab=VDDA}
N 1010 180 1070 180 {lab=VDDA}
N 1010 390 1010 430 {lab=TP}
N 970 360 930 360 {lab=PB}
N 1010 330 1010 290 {lab=VDDA}
N 1010 360 1070 360 {lab=VDDA}
N 1010 570 1010 610 {lab=TP}
N 970 540 930 540 {lab=PB}
N 1010 510 1010 470 {lab=VDDA}
N 1010 540 1070 540 {lab=VDDA}
N 1010 750 1010 790 {lab=SP}
N 970 720 930 720 {lab=ENB}
N 1010 690 1010 650 {lab=TP}
N 1010 720 1070 720 {lab=VDDA}
N 1630 -30 1630 -70 {lab=F1}
N 1590 0 1550 0 {lab=INP}
N 1630 30 1630 70 {lab=SN}
N 1630 0 1690 0 {lab=VSSA}
N 1630 150 1630 110 {lab=F1}
N 1590 180 1550 180 {lab=INP}
N 1630 210 1630 250 {lab=SN}
N 1630 180 1690 180 {lab=VSSA}
N 1630 330 1630 290 {lab=F1}
N 1590 360 1550 360 {lab=INP}
N 1630 390 1630 430 {lab=SN}
N 1630 360 1690 360 {lab=VSSA}
N 1630 510 1630 470 {lab=F1}
N 1590 540 1550 540 {lab=INP}
N 1630 570 1630 610 {lab=SN}
N 1630 540 1690 540 {lab=VSSA}
N 1630 690 1630 650 {lab=F2}
N 1590 720 1550 720 {lab=INN}
N 1630 750 1630 790 {lab=SN}
N 1630 720 1690 720 {lab=VSSA}
N 1630 870 1630 830 {lab=F2}
N 1590 900 1550 900 {lab=INN}
N 1630 930 1630 970 {lab=SN}
N 1630 900 1690 900 {lab=VSSA}
N 1630 1050 1630 1010 {lab=F2}
N 1590 1080 1550 1080 {lab=INN}
N 1630 1110 1630 1150 {lab=SN}
N 1630 1080 1690 1080 {lab=VSSA}
N 1630 1230 1630 1190 {lab=F2}
N 1590 1260 1550 1260 {lab=INN}
N 1630 1290 1630 1330 {lab=SN}
N 1630 1260 1690 1260 {lab=VSSA}
N 2240 -30 2240 -70 {lab=SN}
N 2200 0 2160 0 {lab=EN}
N 2240 30 2240 70 {lab=TN}
N 2240 0 2300 0 {lab=VSSA}
N 2240 150 2240 110 {lab=TN}
N 2200 180 2160 180 {lab=NB}
N 2240 210 2240 250 {lab=VSSA}
N 2240 180 2300 180 {lab=VSSA}
N 2240 330 2240 290 {lab=TN}
N 2200 360 2160 360 {lab=NB}
N 2240 390 2240 430 {lab=VSSA}
N 2240 360 2300 360 {lab=VSSA}
N 2240 510 2240 470 {lab=TN}
N 2200 540 2160 540 {lab=NB}
N 2240 570 2240 610 {lab=VSSA}
N 2240 540 2300 540 {lab=VSSA}
N 2240 690 2240 650 {lab=TN}
N 2200 720 2160 720 {lab=NB}
N 2240 750 2240 790 {lab=VSSA}
N 2240 720 2300 720 {lab=VSSA}
N 2240 870 2240 830 {lab=TN}
N 2200 900 2160 900 {lab=NB}
N 2240 930 2240 970 {lab=VSSA}
N 2240 900 2300 900 {lab=VSSA}
N 2840 30 2840 70 {lab=F1}
N 2800 0 2760 0 {lab=PB}
N 2840 -30 2840 -70 {lab=VDDA}
N 2840 0 2900 0 {lab=VDDA}
N 2840 210 2840 250 {lab=F1}
N 2800 180 2760 180 {lab=PB}
N 2840 150 2840 110 {lab=VDDA}
N 2840 180 2900 180 {lab=VDDA}
N 2840 390 2840 430 {lab=F1}
N 2800 360 2760 360 {lab=PB}
N 2840 330 2840 290 {lab=VDDA}
N 2840 360 2900 360 {lab=VDDA}
N 2840 570 2840 610 {lab=F1}
N 2800 540 2760 540 {lab=PB}
N 2840 510 2840 470 {lab=VDDA}
N 2840 540 2900 540 {lab=VDDA}
N 2840 750 2840 790 {lab=F1}
N 2800 720 2760 720 {lab=PB}
N 2840 690 2840 650 {lab=VDDA}
N 2840 720 2900 720 {lab=VDDA}
N 2840 930 2840 970 {lab=F2}
N 2800 900 2760 900 {lab=PB}
N 2840 870 2840 830 {lab=VDDA}
N 2840 900 2900 900 {lab=VDDA}
N 2840 1110 2840 1150 {lab=F2}
N 2800 1080 2760 1080 {lab=PB}
N 2840 1050 2840 1010 {lab=VDDA}
N 2840 1080 2900 1080 {lab=VDDA}
N 2840 1290 2840 1330 {lab=F2}
N 2800 1260 2760 1260 {lab=PB}
N 2840 1230 2840 1190 {lab=VDDA}
N 2840 1260 2900 1260 {lab=VDDA}
N 3440 30 3440 70 {lab=F2}
N 3400 0 3360 0 {lab=PB}
N 3440 -30 3440 -70 {lab=VDDA}
N 3440 0 3500 0 {lab=VDDA}
N 3440 210 3440 250 {lab=F2}
N 3400 180 3360 180 {lab=PB}
N 3440 150 3440 110 {lab=VDDA}
N 3440 180 3500 180 {lab=VDDA}
N 3870 30 3870 70 {lab=G1}
N 3830 0 3790 0 {lab=PC}
N 3870 -30 3870 -70 {lab=F1}
N 3870 0 3930 0 {lab=VDDA}
N 3870 210 3870 250 {lab=G1}
N 3830 180 3790 180 {lab=PC}
N 3870 150 3870 110 {lab=F1}
N 3870 180 3930 180 {lab=VDDA}
N 3870 330 3870 290 {lab=G1}
N 3830 360 3790 360 {lab=EN}
N 3870 390 3870 430 {lab=S1}
N 3870 360 3930 360 {lab=VSSA}
N 3870 570 3870 610 {lab=G2}
N 3830 540 3790 540 {lab=PC}
N 3870 510 3870 470 {lab=F2}
N 3870 540 3930 540 {lab=VDDA}
N 3870 750 3870 790 {lab=G2}
N 3830 720 3790 720 {lab=PC}
N 3870 690 3870 650 {lab=F2}
N 3870 720 3930 720 {lab=VDDA}
N 3870 870 3870 830 {lab=G2}
N 3830 900 3790 900 {lab=EN}
N 3870 930 3870 970 {lab=S2}
N 3870 900 3930 900 {lab=VSSA}
N 4480 -30 4480 -70 {lab=S1}
N 4440 0 4400 0 {lab=NB}
N 4480 30 4480 70 {lab=VSSA}
N 4480 0 4540 0 {lab=VSSA}
N 4480 150 4480 110 {lab=S1}
N 4440 180 4400 180 {lab=NB}
N 4480 210 4480 250 {lab=VSSA}
N 4480 180 4540 180 {lab=VSSA}
N 4480 330 4480 290 {lab=S1}
N 4440 360 4400 360 {lab=NB}
N 4480 390 4480 430 {lab=VSSA}
N 4480 360 4540 360 {lab=VSSA}
N 4480 510 4480 470 {lab=S1}
N 4440 540 4400 540 {lab=NB}
N 4480 570 4480 610 {lab=VSSA}
N 4480 540 4540 540 {lab=VSSA}
N 4480 690 4480 650 {lab=S1}
N 4440 720 4400 720 {lab=NB}
N 4480 750 4480 790 {lab=VSSA}
N 4480 720 4540 720 {lab=VSSA}
N 4480 870 4480 830 {lab=S1}
N 4440 900 4400 900 {lab=NB}
N 4480 930 4480 970 {lab=VSSA}
N 4480 900 4540 900 {lab=VSSA}
N 4480 1050 4480 1010 {lab=S1}
N 4440 1080 4400 1080 {lab=NB}
N 4480 1110 4480 1150 {lab=VSSA}
N 4480 1080 4540 1080 {lab=VSSA}
N 4480 1230 4480 1190 {lab=S1}
N 4440 1260 4400 1260 {lab=NB}
N 4480 1290 4480 1330 {lab=VSSA}
N 4480 1260 4540 1260 {lab=VSSA}
N 5080 -30 5080 -70 {lab=S1}
N 5040 0 5000 0 {lab=NB}
N 5080 30 5080 70 {lab=VSSA}
N 5080 0 5140 0 {lab=VSSA}
N 5080 150 5080 110 {lab=S1}
N 5040 180 5000 180 {lab=NB}
N 5080 210 5080 250 {lab=VSSA}
N 5080 180 5140 180 {lab=VSSA}
N 5080 330 5080 290 {lab=S2}
N 5040 360 5000 360 {lab=NB}
N 5080 390 5080 430 {lab=VSSA}
N 5080 360 5140 360 {lab=VSSA}
N 5080 510 5080 470 {lab=S2}
N 5040 540 5000 540 {lab=NB}
N 5080 570 5080 610 {lab=VSSA}
N 5080 540 5140 540 {lab=VSSA}
N 5080 690 5080 650 {lab=S2}
N 5040 720 5000 720 {lab=NB}
N 5080 750 5080 790 {lab=VSSA}
N 5080 720 5140 720 {lab=VSSA}
N 5080 870 5080 830 {lab=S2}
N 5040 900 5000 900 {lab=NB}
N 5080 930 5080 970 {lab=VSSA}
N 5080 900 5140 900 {lab=VSSA}
N 5080 1050 5080 1010 {lab=S2}
N 5040 1080 5000 1080 {lab=NB}
N 5080 1110 5080 1150 {lab=VSSA}
N 5080 1080 5140 1080 {lab=VSSA}
N 5080 1230 5080 1190 {lab=S2}
N 5040 1260 5000 1260 {lab=NB}
N 5080 1290 5080 1330 {lab=VSSA}
N 5080 1260 5140 1260 {lab=VSSA}
N 5540 -30 5540 -70 {lab=S2}
N 5500 0 5460 0 {lab=NB}
N 5540 30 5540 70 {lab=VSSA}
N 5540 0 5600 0 {lab=VSSA}
N 5540 150 5540 110 {lab=S2}
N 5500 180 5460 180 {lab=NB}
N 5540 210 5540 250 {lab=VSSA}
N 5540 180 5600 180 {lab=VSSA}
N 5540 330 5540 290 {lab=S2}
N 5500 360 5460 360 {lab=NB}
N 5540 390 5540 430 {lab=VSSA}
N 5540 360 5600 360 {lab=VSSA}
N 5540 510 5540 470 {lab=S2}
N 5500 540 5460 540 {lab=NB}
N 5540 570 5540 610 {lab=VSSA}
N 5540 540 5600 540 {lab=VSSA}
N 5970 -30 5970 -70 {lab=D1}
N 5930 0 5890 0 {lab=NC}
N 5970 30 5970 70 {lab=S1}
N 5970 0 6030 0 {lab=VSSA}
N 5970 150 5970 110 {lab=D1}
N 5930 180 5890 180 {lab=NC}
N 5970 210 5970 250 {lab=S1}
N 5970 180 6030 180 {lab=VSSA}
N 5970 330 5970 290 {lab=D1}
N 5930 360 5890 360 {lab=NC}
N 5970 390 5970 430 {lab=S1}
N 5970 360 6030 360 {lab=VSSA}
N 5970 510 5970 470 {lab=D1}
N 5930 540 5890 540 {lab=NC}
N 5970 570 5970 610 {lab=S1}
N 5970 540 6030 540 {lab=VSSA}
N 5970 690 5970 650 {lab=D1}
N 5930 720 5890 720 {lab=NC}
N 5970 750 5970 790 {lab=S1}
N 5970 720 6030 720 {lab=VSSA}
N 5970 870 5970 830 {lab=D1}
N 5930 900 5890 900 {lab=NC}
N 5970 930 5970 970 {lab=S1}
N 5970 900 6030 900 {lab=VSSA}
N 5970 1050 5970 1010 {lab=OP}
N 5930 1080 5890 1080 {lab=EN}
N 5970 1110 5970 1150 {lab=D1}
N 5970 1080 6030 1080 {lab=VSSA}
N 5970 1230 5970 1190 {lab=D2}
N 5930 1260 5890 1260 {lab=NC}
N 5970 1290 5970 1330 {lab=S2}
N 5970 1260 6030 1260 {lab=VSSA}
N 6580 -30 6580 -70 {lab=D2}
N 6540 0 6500 0 {lab=NC}
N 6580 30 6580 70 {lab=S2}
N 6580 0 6640 0 {lab=VSSA}
N 6580 150 6580 110 {lab=D2}
N 6540 180 6500 180 {lab=NC}
N 6580 210 6580 250 {lab=S2}
N 6580 180 6640 180 {lab=VSSA}
N 6580 330 6580 290 {lab=D2}
N 6540 360 6500 360 {lab=NC}
N 6580 390 6580 430 {lab=S2}
N 6580 360 6640 360 {lab=VSSA}
N 6580 510 6580 470 {lab=D2}
N 6540 540 6500 540 {lab=NC}
N 6580 570 6580 610 {lab=S2}
N 6580 540 6640 540 {lab=VSSA}
N 6580 690 6580 650 {lab=D2}
N 6540 720 6500 720 {lab=NC}
N 6580 750 6580 790 {lab=S2}
N 6580 720 6640 720 {lab=VSSA}
N 6580 870 6580 830 {lab=ON}
N 6540 900 6500 900 {lab=EN}
N 6580 930 6580 970 {lab=D2}
N 6580 900 6640 900 {lab=VSSA}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=NC}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=PC}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=EN}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=ENB}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=OP}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=ON}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 0 0 0 {name=MP1A
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 70 0 1 {name=l1 lab=S1}
C {devices/lab_pin.sym} 310 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 390 -70 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 450 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 180 0 0 {name=MP1B
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 250 0 1 {name=l5 lab=S1}
C {devices/lab_pin.sym} 310 180 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 390 110 0 1 {name=l7 lab=SP}
C {devices/lab_pin.sym} 450 180 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 360 0 0 {name=MP1C
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 430 0 1 {name=l9 lab=S1}
C {devices/lab_pin.sym} 310 360 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 390 290 0 1 {name=l11 lab=SP}
C {devices/lab_pin.sym} 450 360 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 540 0 0 {name=MP1D
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 610 0 1 {name=l13 lab=S1}
C {devices/lab_pin.sym} 310 540 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 390 470 0 1 {name=l15 lab=SP}
C {devices/lab_pin.sym} 450 540 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 720 0 0 {name=MP2A
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 790 0 1 {name=l17 lab=S2}
C {devices/lab_pin.sym} 310 720 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 390 650 0 1 {name=l19 lab=SP}
C {devices/lab_pin.sym} 450 720 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 900 0 0 {name=MP2B
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 970 0 1 {name=l21 lab=S2}
C {devices/lab_pin.sym} 310 900 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 390 830 0 1 {name=l23 lab=SP}
C {devices/lab_pin.sym} 450 900 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 1080 0 0 {name=MP2C
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 1150 0 1 {name=l25 lab=S2}
C {devices/lab_pin.sym} 310 1080 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 390 1010 0 1 {name=l27 lab=SP}
C {devices/lab_pin.sym} 450 1080 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 1260 0 0 {name=MP2D
W=2.8
L=1.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 390 1330 0 1 {name=l29 lab=S2}
C {devices/lab_pin.sym} 310 1260 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 390 1190 0 1 {name=l31 lab=SP}
C {devices/lab_pin.sym} 450 1260 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 990 0 0 0 {name=MPTA
W=0.8
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 70 0 1 {name=l33 lab=TP}
C {devices/lab_pin.sym} 930 0 0 0 {name=l34 lab=PB}
C {devices/lab_pin.sym} 1010 -70 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 990 180 0 0 {name=MPTB
W=0.8
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 250 0 1 {name=l37 lab=TP}
C {devices/lab_pin.sym} 930 180 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 1010 110 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 1070 180 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 990 360 0 0 {name=MPTC
W=0.8
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 430 0 1 {name=l41 lab=TP}
C {devices/lab_pin.sym} 930 360 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 1010 290 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1070 360 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 990 540 0 0 {name=MPTD
W=0.8
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 610 0 1 {name=l45 lab=TP}
C {devices/lab_pin.sym} 930 540 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 1010 470 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1070 540 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 990 720 0 0 {name=MPS
W=2
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 790 0 1 {name=l49 lab=SP}
C {devices/lab_pin.sym} 930 720 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 1010 650 0 1 {name=l51 lab=TP}
C {devices/lab_pin.sym} 1070 720 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 0 0 0 {name=MN1A
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 -70 0 1 {name=l53 lab=F1}
C {devices/lab_pin.sym} 1550 0 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 1630 70 0 1 {name=l55 lab=SN}
C {devices/lab_pin.sym} 1690 0 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 180 0 0 {name=MN1B
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 110 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 1550 180 0 0 {name=l58 lab=INP}
C {devices/lab_pin.sym} 1630 250 0 1 {name=l59 lab=SN}
C {devices/lab_pin.sym} 1690 180 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 360 0 0 {name=MN1C
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 290 0 1 {name=l61 lab=F1}
C {devices/lab_pin.sym} 1550 360 0 0 {name=l62 lab=INP}
C {devices/lab_pin.sym} 1630 430 0 1 {name=l63 lab=SN}
C {devices/lab_pin.sym} 1690 360 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 540 0 0 {name=MN1D
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 470 0 1 {name=l65 lab=F1}
C {devices/lab_pin.sym} 1550 540 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 1630 610 0 1 {name=l67 lab=SN}
C {devices/lab_pin.sym} 1690 540 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 720 0 0 {name=MN2A
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 650 0 1 {name=l69 lab=F2}
C {devices/lab_pin.sym} 1550 720 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 1630 790 0 1 {name=l71 lab=SN}
C {devices/lab_pin.sym} 1690 720 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 900 0 0 {name=MN2B
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 830 0 1 {name=l73 lab=F2}
C {devices/lab_pin.sym} 1550 900 0 0 {name=l74 lab=INN}
C {devices/lab_pin.sym} 1630 970 0 1 {name=l75 lab=SN}
C {devices/lab_pin.sym} 1690 900 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 1080 0 0 {name=MN2C
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 1010 0 1 {name=l77 lab=F2}
C {devices/lab_pin.sym} 1550 1080 0 0 {name=l78 lab=INN}
C {devices/lab_pin.sym} 1630 1150 0 1 {name=l79 lab=SN}
C {devices/lab_pin.sym} 1690 1080 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 1260 0 0 {name=MN2D
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1630 1190 0 1 {name=l81 lab=F2}
C {devices/lab_pin.sym} 1550 1260 0 0 {name=l82 lab=INN}
C {devices/lab_pin.sym} 1630 1330 0 1 {name=l83 lab=SN}
C {devices/lab_pin.sym} 1690 1260 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2220 0 0 0 {name=MNS
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -70 0 1 {name=l85 lab=SN}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 2240 70 0 1 {name=l87 lab=TN}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2220 180 0 0 {name=MNTA
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 110 0 1 {name=l89 lab=TN}
C {devices/lab_pin.sym} 2160 180 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 2240 250 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 2300 180 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2220 360 0 0 {name=MNTB
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 290 0 1 {name=l93 lab=TN}
C {devices/lab_pin.sym} 2160 360 0 0 {name=l94 lab=NB}
C {devices/lab_pin.sym} 2240 430 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2220 540 0 0 {name=MNTC
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l97 lab=TN}
C {devices/lab_pin.sym} 2160 540 0 0 {name=l98 lab=NB}
C {devices/lab_pin.sym} 2240 610 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 2300 540 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2220 720 0 0 {name=MNTD
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 650 0 1 {name=l101 lab=TN}
C {devices/lab_pin.sym} 2160 720 0 0 {name=l102 lab=NB}
C {devices/lab_pin.sym} 2240 790 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 2300 720 0 1 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2220 900 0 0 {name=MNTE
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 830 0 1 {name=l105 lab=TN}
C {devices/lab_pin.sym} 2160 900 0 0 {name=l106 lab=NB}
C {devices/lab_pin.sym} 2240 970 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 2300 900 0 1 {name=l108 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 0 0 0 {name=MS1A
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 70 0 1 {name=l109 lab=F1}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l110 lab=PB}
C {devices/lab_pin.sym} 2840 -70 0 1 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 180 0 0 {name=MS1B
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 250 0 1 {name=l113 lab=F1}
C {devices/lab_pin.sym} 2760 180 0 0 {name=l114 lab=PB}
C {devices/lab_pin.sym} 2840 110 0 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 360 0 0 {name=MS1C
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 430 0 1 {name=l117 lab=F1}
C {devices/lab_pin.sym} 2760 360 0 0 {name=l118 lab=PB}
C {devices/lab_pin.sym} 2840 290 0 1 {name=l119 lab=VDDA}
C {devices/lab_pin.sym} 2900 360 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 540 0 0 {name=MS1D
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 610 0 1 {name=l121 lab=F1}
C {devices/lab_pin.sym} 2760 540 0 0 {name=l122 lab=PB}
C {devices/lab_pin.sym} 2840 470 0 1 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 2900 540 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 720 0 0 {name=MS1E
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 790 0 1 {name=l125 lab=F1}
C {devices/lab_pin.sym} 2760 720 0 0 {name=l126 lab=PB}
C {devices/lab_pin.sym} 2840 650 0 1 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 2900 720 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 900 0 0 {name=MS2A
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 970 0 1 {name=l129 lab=F2}
C {devices/lab_pin.sym} 2760 900 0 0 {name=l130 lab=PB}
C {devices/lab_pin.sym} 2840 830 0 1 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 2900 900 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1080 0 0 {name=MS2B
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 1150 0 1 {name=l133 lab=F2}
C {devices/lab_pin.sym} 2760 1080 0 0 {name=l134 lab=PB}
C {devices/lab_pin.sym} 2840 1010 0 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 2900 1080 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1260 0 0 {name=MS2C
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 1330 0 1 {name=l137 lab=F2}
C {devices/lab_pin.sym} 2760 1260 0 0 {name=l138 lab=PB}
C {devices/lab_pin.sym} 2840 1190 0 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 2900 1260 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3420 0 0 0 {name=MS2D
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 70 0 1 {name=l141 lab=F2}
C {devices/lab_pin.sym} 3360 0 0 0 {name=l142 lab=PB}
C {devices/lab_pin.sym} 3440 -70 0 1 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 3500 0 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3420 180 0 0 {name=MS2E
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 250 0 1 {name=l145 lab=F2}
C {devices/lab_pin.sym} 3360 180 0 0 {name=l146 lab=PB}
C {devices/lab_pin.sym} 3440 110 0 1 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 3500 180 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 0 0 0 {name=MC1A
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 70 0 1 {name=l149 lab=G1}
C {devices/lab_pin.sym} 3790 0 0 0 {name=l150 lab=PC}
C {devices/lab_pin.sym} 3870 -70 0 1 {name=l151 lab=F1}
C {devices/lab_pin.sym} 3930 0 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 180 0 0 {name=MC1B
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 250 0 1 {name=l153 lab=G1}
C {devices/lab_pin.sym} 3790 180 0 0 {name=l154 lab=PC}
C {devices/lab_pin.sym} 3870 110 0 1 {name=l155 lab=F1}
C {devices/lab_pin.sym} 3930 180 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3850 360 0 0 {name=MCS1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 290 0 1 {name=l157 lab=G1}
C {devices/lab_pin.sym} 3790 360 0 0 {name=l158 lab=EN}
C {devices/lab_pin.sym} 3870 430 0 1 {name=l159 lab=S1}
C {devices/lab_pin.sym} 3930 360 0 1 {name=l160 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 540 0 0 {name=MC2A
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 610 0 1 {name=l161 lab=G2}
C {devices/lab_pin.sym} 3790 540 0 0 {name=l162 lab=PC}
C {devices/lab_pin.sym} 3870 470 0 1 {name=l163 lab=F2}
C {devices/lab_pin.sym} 3930 540 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 720 0 0 {name=MC2B
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 790 0 1 {name=l165 lab=G2}
C {devices/lab_pin.sym} 3790 720 0 0 {name=l166 lab=PC}
C {devices/lab_pin.sym} 3870 650 0 1 {name=l167 lab=F2}
C {devices/lab_pin.sym} 3930 720 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3850 900 0 0 {name=MCS2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 830 0 1 {name=l169 lab=G2}
C {devices/lab_pin.sym} 3790 900 0 0 {name=l170 lab=EN}
C {devices/lab_pin.sym} 3870 970 0 1 {name=l171 lab=S2}
C {devices/lab_pin.sym} 3930 900 0 1 {name=l172 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 0 0 0 {name=MK1A
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 -70 0 1 {name=l173 lab=S1}
C {devices/lab_pin.sym} 4400 0 0 0 {name=l174 lab=NB}
C {devices/lab_pin.sym} 4480 70 0 1 {name=l175 lab=VSSA}
C {devices/lab_pin.sym} 4540 0 0 1 {name=l176 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 180 0 0 {name=MK1B
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 110 0 1 {name=l177 lab=S1}
C {devices/lab_pin.sym} 4400 180 0 0 {name=l178 lab=NB}
C {devices/lab_pin.sym} 4480 250 0 1 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 4540 180 0 1 {name=l180 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 360 0 0 {name=MK1C
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 290 0 1 {name=l181 lab=S1}
C {devices/lab_pin.sym} 4400 360 0 0 {name=l182 lab=NB}
C {devices/lab_pin.sym} 4480 430 0 1 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 4540 360 0 1 {name=l184 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 540 0 0 {name=MK1D
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 470 0 1 {name=l185 lab=S1}
C {devices/lab_pin.sym} 4400 540 0 0 {name=l186 lab=NB}
C {devices/lab_pin.sym} 4480 610 0 1 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 4540 540 0 1 {name=l188 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 720 0 0 {name=MK1E
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 650 0 1 {name=l189 lab=S1}
C {devices/lab_pin.sym} 4400 720 0 0 {name=l190 lab=NB}
C {devices/lab_pin.sym} 4480 790 0 1 {name=l191 lab=VSSA}
C {devices/lab_pin.sym} 4540 720 0 1 {name=l192 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 900 0 0 {name=MK1F
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 830 0 1 {name=l193 lab=S1}
C {devices/lab_pin.sym} 4400 900 0 0 {name=l194 lab=NB}
C {devices/lab_pin.sym} 4480 970 0 1 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 4540 900 0 1 {name=l196 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 1080 0 0 {name=MK1G
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 1010 0 1 {name=l197 lab=S1}
C {devices/lab_pin.sym} 4400 1080 0 0 {name=l198 lab=NB}
C {devices/lab_pin.sym} 4480 1150 0 1 {name=l199 lab=VSSA}
C {devices/lab_pin.sym} 4540 1080 0 1 {name=l200 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4460 1260 0 0 {name=MK1H
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 1190 0 1 {name=l201 lab=S1}
C {devices/lab_pin.sym} 4400 1260 0 0 {name=l202 lab=NB}
C {devices/lab_pin.sym} 4480 1330 0 1 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 4540 1260 0 1 {name=l204 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 0 0 0 {name=MK1I
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 -70 0 1 {name=l205 lab=S1}
C {devices/lab_pin.sym} 5000 0 0 0 {name=l206 lab=NB}
C {devices/lab_pin.sym} 5080 70 0 1 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 5140 0 0 1 {name=l208 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 180 0 0 {name=MK1J
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 110 0 1 {name=l209 lab=S1}
C {devices/lab_pin.sym} 5000 180 0 0 {name=l210 lab=NB}
C {devices/lab_pin.sym} 5080 250 0 1 {name=l211 lab=VSSA}
C {devices/lab_pin.sym} 5140 180 0 1 {name=l212 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 360 0 0 {name=MK2A
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 290 0 1 {name=l213 lab=S2}
C {devices/lab_pin.sym} 5000 360 0 0 {name=l214 lab=NB}
C {devices/lab_pin.sym} 5080 430 0 1 {name=l215 lab=VSSA}
C {devices/lab_pin.sym} 5140 360 0 1 {name=l216 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 540 0 0 {name=MK2B
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 470 0 1 {name=l217 lab=S2}
C {devices/lab_pin.sym} 5000 540 0 0 {name=l218 lab=NB}
C {devices/lab_pin.sym} 5080 610 0 1 {name=l219 lab=VSSA}
C {devices/lab_pin.sym} 5140 540 0 1 {name=l220 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 720 0 0 {name=MK2C
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 650 0 1 {name=l221 lab=S2}
C {devices/lab_pin.sym} 5000 720 0 0 {name=l222 lab=NB}
C {devices/lab_pin.sym} 5080 790 0 1 {name=l223 lab=VSSA}
C {devices/lab_pin.sym} 5140 720 0 1 {name=l224 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 900 0 0 {name=MK2D
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 830 0 1 {name=l225 lab=S2}
C {devices/lab_pin.sym} 5000 900 0 0 {name=l226 lab=NB}
C {devices/lab_pin.sym} 5080 970 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 5140 900 0 1 {name=l228 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 1080 0 0 {name=MK2E
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 1010 0 1 {name=l229 lab=S2}
C {devices/lab_pin.sym} 5000 1080 0 0 {name=l230 lab=NB}
C {devices/lab_pin.sym} 5080 1150 0 1 {name=l231 lab=VSSA}
C {devices/lab_pin.sym} 5140 1080 0 1 {name=l232 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5060 1260 0 0 {name=MK2F
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 1190 0 1 {name=l233 lab=S2}
C {devices/lab_pin.sym} 5000 1260 0 0 {name=l234 lab=NB}
C {devices/lab_pin.sym} 5080 1330 0 1 {name=l235 lab=VSSA}
C {devices/lab_pin.sym} 5140 1260 0 1 {name=l236 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5520 0 0 0 {name=MK2G
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5540 -70 0 1 {name=l237 lab=S2}
C {devices/lab_pin.sym} 5460 0 0 0 {name=l238 lab=NB}
C {devices/lab_pin.sym} 5540 70 0 1 {name=l239 lab=VSSA}
C {devices/lab_pin.sym} 5600 0 0 1 {name=l240 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5520 180 0 0 {name=MK2H
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5540 110 0 1 {name=l241 lab=S2}
C {devices/lab_pin.sym} 5460 180 0 0 {name=l242 lab=NB}
C {devices/lab_pin.sym} 5540 250 0 1 {name=l243 lab=VSSA}
C {devices/lab_pin.sym} 5600 180 0 1 {name=l244 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5520 360 0 0 {name=MK2I
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5540 290 0 1 {name=l245 lab=S2}
C {devices/lab_pin.sym} 5460 360 0 0 {name=l246 lab=NB}
C {devices/lab_pin.sym} 5540 430 0 1 {name=l247 lab=VSSA}
C {devices/lab_pin.sym} 5600 360 0 1 {name=l248 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5520 540 0 0 {name=MK2J
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5540 470 0 1 {name=l249 lab=S2}
C {devices/lab_pin.sym} 5460 540 0 0 {name=l250 lab=NB}
C {devices/lab_pin.sym} 5540 610 0 1 {name=l251 lab=VSSA}
C {devices/lab_pin.sym} 5600 540 0 1 {name=l252 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 0 0 0 {name=MD1A
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 -70 0 1 {name=l253 lab=D1}
C {devices/lab_pin.sym} 5890 0 0 0 {name=l254 lab=NC}
C {devices/lab_pin.sym} 5970 70 0 1 {name=l255 lab=S1}
C {devices/lab_pin.sym} 6030 0 0 1 {name=l256 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 180 0 0 {name=MD1B
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 110 0 1 {name=l257 lab=D1}
C {devices/lab_pin.sym} 5890 180 0 0 {name=l258 lab=NC}
C {devices/lab_pin.sym} 5970 250 0 1 {name=l259 lab=S1}
C {devices/lab_pin.sym} 6030 180 0 1 {name=l260 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 360 0 0 {name=MD1C
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 290 0 1 {name=l261 lab=D1}
C {devices/lab_pin.sym} 5890 360 0 0 {name=l262 lab=NC}
C {devices/lab_pin.sym} 5970 430 0 1 {name=l263 lab=S1}
C {devices/lab_pin.sym} 6030 360 0 1 {name=l264 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 540 0 0 {name=MD1D
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 470 0 1 {name=l265 lab=D1}
C {devices/lab_pin.sym} 5890 540 0 0 {name=l266 lab=NC}
C {devices/lab_pin.sym} 5970 610 0 1 {name=l267 lab=S1}
C {devices/lab_pin.sym} 6030 540 0 1 {name=l268 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 720 0 0 {name=MD1E
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 650 0 1 {name=l269 lab=D1}
C {devices/lab_pin.sym} 5890 720 0 0 {name=l270 lab=NC}
C {devices/lab_pin.sym} 5970 790 0 1 {name=l271 lab=S1}
C {devices/lab_pin.sym} 6030 720 0 1 {name=l272 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 900 0 0 {name=MD1F
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 830 0 1 {name=l273 lab=D1}
C {devices/lab_pin.sym} 5890 900 0 0 {name=l274 lab=NC}
C {devices/lab_pin.sym} 5970 970 0 1 {name=l275 lab=S1}
C {devices/lab_pin.sym} 6030 900 0 1 {name=l276 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5950 1080 0 0 {name=MDS1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 1010 0 1 {name=l277 lab=OP}
C {devices/lab_pin.sym} 5890 1080 0 0 {name=l278 lab=EN}
C {devices/lab_pin.sym} 5970 1150 0 1 {name=l279 lab=D1}
C {devices/lab_pin.sym} 6030 1080 0 1 {name=l280 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 1260 0 0 {name=MD2A
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5970 1190 0 1 {name=l281 lab=D2}
C {devices/lab_pin.sym} 5890 1260 0 0 {name=l282 lab=NC}
C {devices/lab_pin.sym} 5970 1330 0 1 {name=l283 lab=S2}
C {devices/lab_pin.sym} 6030 1260 0 1 {name=l284 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 0 0 0 {name=MD2B
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6580 -70 0 1 {name=l285 lab=D2}
C {devices/lab_pin.sym} 6500 0 0 0 {name=l286 lab=NC}
C {devices/lab_pin.sym} 6580 70 0 1 {name=l287 lab=S2}
C {devices/lab_pin.sym} 6640 0 0 1 {name=l288 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 180 0 0 {name=MD2C
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6580 110 0 1 {name=l289 lab=D2}
C {devices/lab_pin.sym} 6500 180 0 0 {name=l290 lab=NC}
C {devices/lab_pin.sym} 6580 250 0 1 {name=l291 lab=S2}
C {devices/lab_pin.sym} 6640 180 0 1 {name=l292 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 360 0 0 {name=MD2D
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6580 290 0 1 {name=l293 lab=D2}
C {devices/lab_pin.sym} 6500 360 0 0 {name=l294 lab=NC}
C {devices/lab_pin.sym} 6580 430 0 1 {name=l295 lab=S2}
C {devices/lab_pin.sym} 6640 360 0 1 {name=l296 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 540 0 0 {name=MD2E
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6580 470 0 1 {name=l297 lab=D2}
C {devices/lab_pin.sym} 6500 540 0 0 {name=l298 lab=NC}
C {devices/lab_pin.sym} 6580 610 0 1 {name=l299 lab=S2}
C {devices/lab_pin.sym} 6640 540 0 1 {name=l300 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 720 0 0 {name=MD2F
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6580 650 0 1 {name=l301 lab=D2}
C {devices/lab_pin.sym} 6500 720 0 0 {name=l302 lab=NC}
C {devices/lab_pin.sym} 6580 790 0 1 {name=l303 lab=S2}
C {devices/lab_pin.sym} 6640 720 0 1 {name=l304 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6560 900 0 0 {name=MDS2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6580 830 0 1 {name=l305 lab=ON}
C {devices/lab_pin.sym} 6500 900 0 0 {name=l306 lab=EN}
C {devices/lab_pin.sym} 6580 970 0 1 {name=l307 lab=D2}
C {devices/lab_pin.sym} 6640 900 0 1 {name=l308 lab=VSSA}
