v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Headroom, Vds - Vdsat 4 ns into a 1 mV decision (delay bench, schematic):} 0 -445 0 0 0.5 0.5 {}
T {PMOS pair at cm = 0, vcm + Vsg(P) - V(S1) >= Vsdsat(P) + 50 mV: 638 mV over Vsdsat at ss_cold, 271 mV at ff_hot.} 0 -415 0 0 0.5 0.5 {}
T {NMOS pair at cm = 1, V(F1) - (vcm - Vgs(N)) >= Vdsat(N) + 50 mV: 425 mV over Vdsat at ss_cold, 108 mV at ff_hot.} 0 -385 0 0 0.5 0.5 {}
T {Sinks 32 mV and sources 56 mV over Vdsat at worst, over four corners and 11 cm.} 0 -355 0 0 0.5 0.5 {}
T {The pins take each pair's gate charge when its common source steps at the rising edge, and the step overshoots by the} 0 -325 0 0 0.5 0.5 {}
T {charge that the tail's drain node, parked at its rail while off, dumps into the common source. Small pair and tail} 0 -295 0 0 0.5 0.5 {}
T {units keep the kick at most 2.8 mV (kickback bench, four corners, schematic); smaller tails leave the common sources} 0 -265 0 0 0.5 0.5 {}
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
T {three short units on PB: a} 1170 -30 0 0 0.3 0.3 {}
T {longer tail dumps more channel} 1170 -10 0 0 0.3 0.3 {}
T {charge into SP at switch-on, a} 1170 10 0 0 0.3 0.3 {}
T {shorter one settles SP too} 1170 30 0 0 0.3 0.3 {}
T {slowly} 1170 50 0 0 0.3 0.3 {}
T {unit of the tail} 1170 150 0 0 0.3 0.3 {}
T {unit of the tail} 1170 330 0 0 0.3 0.3 {}
T {APC switch on the tail's drain} 1170 510 0 0 0.3 0.3 {}
T {side} 1170 530 0 0 0.3 0.3 {}
T {NMOS PAIR} 1530 -125 0 0 0.4 0.4 {layer=4}
T {lvt keeps the pair on up to cm =} 1770 -30 0 0 0.3 0.3 {}
T {1 at ss_cold; its gate charge} 1770 -10 0 0 0.3 0.3 {}
T {kicks the pins, so four 1 um2} 1770 10 0 0 0.3 0.3 {}
T {units} 1770 30 0 0 0.3 0.3 {}
T {unit of XMN1} 1770 150 0 0 0.3 0.3 {}
T {unit of XMN1} 1770 330 0 0 0.3 0.3 {}
T {unit of XMN1} 1770 510 0 0 0.3 0.3 {}
T {matched to XMN1} 1770 690 0 0 0.3 0.3 {}
T {unit of XMN2} 1770 870 0 0 0.3 0.3 {}
T {unit of XMN2} 1770 1050 0 0 0.3 0.3 {}
T {unit of XMN2} 1770 1230 0 0 0.3 0.3 {}
T {NMOS TAIL} 2140 -125 0 0 0.4 0.4 {layer=4}
T {APC switch on the tail's drain} 2380 -30 0 0 0.3 0.3 {}
T {side} 2380 -10 0 0 0.3 0.3 {}
T {five short units on NB, sized} 2380 150 0 0 0.3 0.3 {}
T {like the PMOS tail} 2380 170 0 0 0.3 0.3 {}
T {unit of the tail} 2380 330 0 0 0.3 0.3 {}
T {unit of the tail} 2380 510 0 0 0.3 0.3 {}
T {unit of the tail} 2380 690 0 0 0.3 0.3 {}
T {unit of the tail} 2380 870 0 0 0.3 0.3 {}
T {FOLDING SOURCES} 2730 -125 0 0 0.4 0.4 {layer=4}
T {five units on PB, 2.5 uA, above} 2970 -30 0 0 0.3 0.3 {}
T {the NMOS tail so the PMOS} 2970 -10 0 0 0.3 0.3 {}
T {cascode stays on; no switch of} 2970 10 0 0 0.3 0.3 {}
T {its own} 2970 30 0 0 0.3 0.3 {}
T {unit of XMS1} 2970 150 0 0 0.3 0.3 {}
T {unit of XMS1} 2970 330 0 0 0.3 0.3 {}
T {unit of XMS1} 2970 510 0 0 0.3 0.3 {}
T {unit of XMS1} 2970 690 0 0 0.3 0.3 {}
T {matched to XMS1} 2970 870 0 0 0.3 0.3 {}
T {unit of XMS2} 2970 1050 0 0 0.3 0.3 {}
T {unit of XMS2} 2970 1230 0 0 0.3 0.3 {}
T {unit of XMS2} 3570 -30 0 0 0.3 0.3 {}
T {unit of XMS2} 3570 150 0 0 0.3 0.3 {}
T {PMOS CASCODES} 3760 -125 0 0 0.4 0.4 {layer=4}
T {lvt so that PC sits above ground} 4000 -30 0 0 0.3 0.3 {}
T {at ss_cold} 4000 -10 0 0 0.3 0.3 {}
T {unit of XMC1} 4000 150 0 0 0.3 0.3 {}
T {APC switch below the cascode;} 4000 330 0 0 0.3 0.3 {}
T {while off, the source holds F1} 4000 350 0 0 0.3 0.3 {}
T {at VDDA} 4000 370 0 0 0.3 0.3 {}
T {matched to XMC1} 4000 510 0 0 0.3 0.3 {}
T {unit of XMC2} 4000 690 0 0 0.3 0.3 {}
T {matched to XMCS1} 4000 870 0 0 0.3 0.3 {}
T {SINKS} 4370 -125 0 0 0.4 0.4 {layer=4}
T {ten units on NB, about 5 uA,} 4610 -30 0 0 0.3 0.3 {}
T {just above source plus PMOS} 4610 -10 0 0 0.3 0.3 {}
T {tail; no switch, so it holds S1} 4610 10 0 0 0.3 0.3 {}
T {at VSSA while off} 4610 30 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 150 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 330 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 510 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 690 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 870 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 1050 0 0 0.3 0.3 {}
T {unit of XMK1} 4610 1230 0 0 0.3 0.3 {}
T {unit of XMK1} 5210 -30 0 0 0.3 0.3 {}
T {unit of XMK1} 5210 150 0 0 0.3 0.3 {}
T {matched to XMK1} 5210 330 0 0 0.3 0.3 {}
T {unit of XMK2} 5210 510 0 0 0.3 0.3 {}
T {unit of XMK2} 5210 690 0 0 0.3 0.3 {}
T {unit of XMK2} 5210 870 0 0 0.3 0.3 {}
T {unit of XMK2} 5210 1050 0 0 0.3 0.3 {}
T {unit of XMK2} 5210 1230 0 0 0.3 0.3 {}
T {unit of XMK2} 5670 -30 0 0 0.3 0.3 {}
T {unit of XMK2} 5670 150 0 0 0.3 0.3 {}
T {unit of XMK2} 5670 330 0 0 0.3 0.3 {}
T {unit of XMK2} 5670 510 0 0 0.3 0.3 {}
T {NMOS CASCODES} 5860 -125 0 0 0.4 0.4 {layer=4}
T {lvt and wide, so that NC = NB} 6100 -30 0 0 0.3 0.3 {}
T {leaves the sinks in saturation,} 6100 -10 0 0 0.3 0.3 {}
T {32 mV over Vdsat at worst (delay} 6100 10 0 0 0.3 0.3 {}
T {bench, ss_hot)} 6100 30 0 0 0.3 0.3 {}
T {unit of XMD1} 6100 150 0 0 0.3 0.3 {}
T {unit of XMD1} 6100 330 0 0 0.3 0.3 {}
T {unit of XMD1} 6100 510 0 0 0.3 0.3 {}
T {unit of XMD1} 6100 690 0 0 0.3 0.3 {}
T {unit of XMD1} 6100 870 0 0 0.3 0.3 {}
T {APC switch, keeps a decided OP} 6100 1050 0 0 0.3 0.3 {}
T {off the summing node} 6100 1070 0 0 0.3 0.3 {}
T {matched to XMD1} 6100 1230 0 0 0.3 0.3 {}
T {unit of XMD2} 6710 -30 0 0 0.3 0.3 {}
T {unit of XMD2} 6710 150 0 0 0.3 0.3 {}
T {unit of XMD2} 6710 330 0 0 0.3 0.3 {}
T {unit of XMD2} 6710 510 0 0 0.3 0.3 {}
T {unit of XMD2} 6710 690 0 0 0.3 0.3 {}
T {matched to XMDS1} 6710 870 0 0 0.3 0.3 {}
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
N 1010 570 1010 610 {lab=SP}
N 970 540 930 540 {lab=ENB}
N 1010 510 1010 470 {lab=TP}
N 1010 540 1070 540 {lab=VDDA}
N 1610 -30 1610 -70 {lab=F1}
N 1570 0 1530 0 {lab=INP}
N 1610 30 1610 70 {lab=SN}
N 1610 0 1670 0 {lab=VSSA}
N 1610 150 1610 110 {lab=F1}
N 1570 180 1530 180 {lab=INP}
N 1610 210 1610 250 {lab=SN}
N 1610 180 1670 180 {lab=VSSA}
N 1610 330 1610 290 {lab=F1}
N 1570 360 1530 360 {lab=INP}
N 1610 390 1610 430 {lab=SN}
N 1610 360 1670 360 {lab=VSSA}
N 1610 510 1610 470 {lab=F1}
N 1570 540 1530 540 {lab=INP}
N 1610 570 1610 610 {lab=SN}
N 1610 540 1670 540 {lab=VSSA}
N 1610 690 1610 650 {lab=F2}
N 1570 720 1530 720 {lab=INN}
N 1610 750 1610 790 {lab=SN}
N 1610 720 1670 720 {lab=VSSA}
N 1610 870 1610 830 {lab=F2}
N 1570 900 1530 900 {lab=INN}
N 1610 930 1610 970 {lab=SN}
N 1610 900 1670 900 {lab=VSSA}
N 1610 1050 1610 1010 {lab=F2}
N 1570 1080 1530 1080 {lab=INN}
N 1610 1110 1610 1150 {lab=SN}
N 1610 1080 1670 1080 {lab=VSSA}
N 1610 1230 1610 1190 {lab=F2}
N 1570 1260 1530 1260 {lab=INN}
N 1610 1290 1610 1330 {lab=SN}
N 1610 1260 1670 1260 {lab=VSSA}
N 2220 -30 2220 -70 {lab=SN}
N 2180 0 2140 0 {lab=EN}
N 2220 30 2220 70 {lab=TN}
N 2220 0 2280 0 {lab=VSSA}
N 2220 150 2220 110 {lab=TN}
N 2180 180 2140 180 {lab=NB}
N 2220 210 2220 250 {lab=VSSA}
N 2220 180 2280 180 {lab=VSSA}
N 2220 330 2220 290 {lab=TN}
N 2180 360 2140 360 {lab=NB}
N 2220 390 2220 430 {lab=VSSA}
N 2220 360 2280 360 {lab=VSSA}
N 2220 510 2220 470 {lab=TN}
N 2180 540 2140 540 {lab=NB}
N 2220 570 2220 610 {lab=VSSA}
N 2220 540 2280 540 {lab=VSSA}
N 2220 690 2220 650 {lab=TN}
N 2180 720 2140 720 {lab=NB}
N 2220 750 2220 790 {lab=VSSA}
N 2220 720 2280 720 {lab=VSSA}
N 2220 870 2220 830 {lab=TN}
N 2180 900 2140 900 {lab=NB}
N 2220 930 2220 970 {lab=VSSA}
N 2220 900 2280 900 {lab=VSSA}
N 2810 30 2810 70 {lab=F1}
N 2770 0 2730 0 {lab=PB}
N 2810 -30 2810 -70 {lab=VDDA}
N 2810 0 2870 0 {lab=VDDA}
N 2810 210 2810 250 {lab=F1}
N 2770 180 2730 180 {lab=PB}
N 2810 150 2810 110 {lab=VDDA}
N 2810 180 2870 180 {lab=VDDA}
N 2810 390 2810 430 {lab=F1}
N 2770 360 2730 360 {lab=PB}
N 2810 330 2810 290 {lab=VDDA}
N 2810 360 2870 360 {lab=VDDA}
N 2810 570 2810 610 {lab=F1}
N 2770 540 2730 540 {lab=PB}
N 2810 510 2810 470 {lab=VDDA}
N 2810 540 2870 540 {lab=VDDA}
N 2810 750 2810 790 {lab=F1}
N 2770 720 2730 720 {lab=PB}
N 2810 690 2810 650 {lab=VDDA}
N 2810 720 2870 720 {lab=VDDA}
N 2810 930 2810 970 {lab=F2}
N 2770 900 2730 900 {lab=PB}
N 2810 870 2810 830 {lab=VDDA}
N 2810 900 2870 900 {lab=VDDA}
N 2810 1110 2810 1150 {lab=F2}
N 2770 1080 2730 1080 {lab=PB}
N 2810 1050 2810 1010 {lab=VDDA}
N 2810 1080 2870 1080 {lab=VDDA}
N 2810 1290 2810 1330 {lab=F2}
N 2770 1260 2730 1260 {lab=PB}
N 2810 1230 2810 1190 {lab=VDDA}
N 2810 1260 2870 1260 {lab=VDDA}
N 3410 30 3410 70 {lab=F2}
N 3370 0 3330 0 {lab=PB}
N 3410 -30 3410 -70 {lab=VDDA}
N 3410 0 3470 0 {lab=VDDA}
N 3410 210 3410 250 {lab=F2}
N 3370 180 3330 180 {lab=PB}
N 3410 150 3410 110 {lab=VDDA}
N 3410 180 3470 180 {lab=VDDA}
N 3840 30 3840 70 {lab=G1}
N 3800 0 3760 0 {lab=PC}
N 3840 -30 3840 -70 {lab=F1}
N 3840 0 3900 0 {lab=VDDA}
N 3840 210 3840 250 {lab=G1}
N 3800 180 3760 180 {lab=PC}
N 3840 150 3840 110 {lab=F1}
N 3840 180 3900 180 {lab=VDDA}
N 3840 330 3840 290 {lab=G1}
N 3800 360 3760 360 {lab=EN}
N 3840 390 3840 430 {lab=S1}
N 3840 360 3900 360 {lab=VSSA}
N 3840 570 3840 610 {lab=G2}
N 3800 540 3760 540 {lab=PC}
N 3840 510 3840 470 {lab=F2}
N 3840 540 3900 540 {lab=VDDA}
N 3840 750 3840 790 {lab=G2}
N 3800 720 3760 720 {lab=PC}
N 3840 690 3840 650 {lab=F2}
N 3840 720 3900 720 {lab=VDDA}
N 3840 870 3840 830 {lab=G2}
N 3800 900 3760 900 {lab=EN}
N 3840 930 3840 970 {lab=S2}
N 3840 900 3900 900 {lab=VSSA}
N 4450 -30 4450 -70 {lab=S1}
N 4410 0 4370 0 {lab=NB}
N 4450 30 4450 70 {lab=VSSA}
N 4450 0 4510 0 {lab=VSSA}
N 4450 150 4450 110 {lab=S1}
N 4410 180 4370 180 {lab=NB}
N 4450 210 4450 250 {lab=VSSA}
N 4450 180 4510 180 {lab=VSSA}
N 4450 330 4450 290 {lab=S1}
N 4410 360 4370 360 {lab=NB}
N 4450 390 4450 430 {lab=VSSA}
N 4450 360 4510 360 {lab=VSSA}
N 4450 510 4450 470 {lab=S1}
N 4410 540 4370 540 {lab=NB}
N 4450 570 4450 610 {lab=VSSA}
N 4450 540 4510 540 {lab=VSSA}
N 4450 690 4450 650 {lab=S1}
N 4410 720 4370 720 {lab=NB}
N 4450 750 4450 790 {lab=VSSA}
N 4450 720 4510 720 {lab=VSSA}
N 4450 870 4450 830 {lab=S1}
N 4410 900 4370 900 {lab=NB}
N 4450 930 4450 970 {lab=VSSA}
N 4450 900 4510 900 {lab=VSSA}
N 4450 1050 4450 1010 {lab=S1}
N 4410 1080 4370 1080 {lab=NB}
N 4450 1110 4450 1150 {lab=VSSA}
N 4450 1080 4510 1080 {lab=VSSA}
N 4450 1230 4450 1190 {lab=S1}
N 4410 1260 4370 1260 {lab=NB}
N 4450 1290 4450 1330 {lab=VSSA}
N 4450 1260 4510 1260 {lab=VSSA}
N 5050 -30 5050 -70 {lab=S1}
N 5010 0 4970 0 {lab=NB}
N 5050 30 5050 70 {lab=VSSA}
N 5050 0 5110 0 {lab=VSSA}
N 5050 150 5050 110 {lab=S1}
N 5010 180 4970 180 {lab=NB}
N 5050 210 5050 250 {lab=VSSA}
N 5050 180 5110 180 {lab=VSSA}
N 5050 330 5050 290 {lab=S2}
N 5010 360 4970 360 {lab=NB}
N 5050 390 5050 430 {lab=VSSA}
N 5050 360 5110 360 {lab=VSSA}
N 5050 510 5050 470 {lab=S2}
N 5010 540 4970 540 {lab=NB}
N 5050 570 5050 610 {lab=VSSA}
N 5050 540 5110 540 {lab=VSSA}
N 5050 690 5050 650 {lab=S2}
N 5010 720 4970 720 {lab=NB}
N 5050 750 5050 790 {lab=VSSA}
N 5050 720 5110 720 {lab=VSSA}
N 5050 870 5050 830 {lab=S2}
N 5010 900 4970 900 {lab=NB}
N 5050 930 5050 970 {lab=VSSA}
N 5050 900 5110 900 {lab=VSSA}
N 5050 1050 5050 1010 {lab=S2}
N 5010 1080 4970 1080 {lab=NB}
N 5050 1110 5050 1150 {lab=VSSA}
N 5050 1080 5110 1080 {lab=VSSA}
N 5050 1230 5050 1190 {lab=S2}
N 5010 1260 4970 1260 {lab=NB}
N 5050 1290 5050 1330 {lab=VSSA}
N 5050 1260 5110 1260 {lab=VSSA}
N 5510 -30 5510 -70 {lab=S2}
N 5470 0 5430 0 {lab=NB}
N 5510 30 5510 70 {lab=VSSA}
N 5510 0 5570 0 {lab=VSSA}
N 5510 150 5510 110 {lab=S2}
N 5470 180 5430 180 {lab=NB}
N 5510 210 5510 250 {lab=VSSA}
N 5510 180 5570 180 {lab=VSSA}
N 5510 330 5510 290 {lab=S2}
N 5470 360 5430 360 {lab=NB}
N 5510 390 5510 430 {lab=VSSA}
N 5510 360 5570 360 {lab=VSSA}
N 5510 510 5510 470 {lab=S2}
N 5470 540 5430 540 {lab=NB}
N 5510 570 5510 610 {lab=VSSA}
N 5510 540 5570 540 {lab=VSSA}
N 5940 -30 5940 -70 {lab=D1}
N 5900 0 5860 0 {lab=NC}
N 5940 30 5940 70 {lab=S1}
N 5940 0 6000 0 {lab=VSSA}
N 5940 150 5940 110 {lab=D1}
N 5900 180 5860 180 {lab=NC}
N 5940 210 5940 250 {lab=S1}
N 5940 180 6000 180 {lab=VSSA}
N 5940 330 5940 290 {lab=D1}
N 5900 360 5860 360 {lab=NC}
N 5940 390 5940 430 {lab=S1}
N 5940 360 6000 360 {lab=VSSA}
N 5940 510 5940 470 {lab=D1}
N 5900 540 5860 540 {lab=NC}
N 5940 570 5940 610 {lab=S1}
N 5940 540 6000 540 {lab=VSSA}
N 5940 690 5940 650 {lab=D1}
N 5900 720 5860 720 {lab=NC}
N 5940 750 5940 790 {lab=S1}
N 5940 720 6000 720 {lab=VSSA}
N 5940 870 5940 830 {lab=D1}
N 5900 900 5860 900 {lab=NC}
N 5940 930 5940 970 {lab=S1}
N 5940 900 6000 900 {lab=VSSA}
N 5940 1050 5940 1010 {lab=OP}
N 5900 1080 5860 1080 {lab=EN}
N 5940 1110 5940 1150 {lab=D1}
N 5940 1080 6000 1080 {lab=VSSA}
N 5940 1230 5940 1190 {lab=D2}
N 5900 1260 5860 1260 {lab=NC}
N 5940 1290 5940 1330 {lab=S2}
N 5940 1260 6000 1260 {lab=VSSA}
N 6550 -30 6550 -70 {lab=D2}
N 6510 0 6470 0 {lab=NC}
N 6550 30 6550 70 {lab=S2}
N 6550 0 6610 0 {lab=VSSA}
N 6550 150 6550 110 {lab=D2}
N 6510 180 6470 180 {lab=NC}
N 6550 210 6550 250 {lab=S2}
N 6550 180 6610 180 {lab=VSSA}
N 6550 330 6550 290 {lab=D2}
N 6510 360 6470 360 {lab=NC}
N 6550 390 6550 430 {lab=S2}
N 6550 360 6610 360 {lab=VSSA}
N 6550 510 6550 470 {lab=D2}
N 6510 540 6470 540 {lab=NC}
N 6550 570 6550 610 {lab=S2}
N 6550 540 6610 540 {lab=VSSA}
N 6550 690 6550 650 {lab=D2}
N 6510 720 6470 720 {lab=NC}
N 6550 750 6550 790 {lab=S2}
N 6550 720 6610 720 {lab=VSSA}
N 6550 870 6550 830 {lab=ON}
N 6510 900 6470 900 {lab=EN}
N 6550 930 6550 970 {lab=D2}
N 6550 900 6610 900 {lab=VSSA}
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
W=0.75
L=3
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
W=0.75
L=3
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
W=0.75
L=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 430 0 1 {name=l41 lab=TP}
C {devices/lab_pin.sym} 930 360 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 1010 290 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1070 360 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 990 540 0 0 {name=MPS
W=2
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 610 0 1 {name=l45 lab=SP}
C {devices/lab_pin.sym} 930 540 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 1010 470 0 1 {name=l47 lab=TP}
C {devices/lab_pin.sym} 1070 540 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 0 0 0 {name=MN1A
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 -70 0 1 {name=l49 lab=F1}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} 1610 70 0 1 {name=l51 lab=SN}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 180 0 0 {name=MN1B
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 110 0 1 {name=l53 lab=F1}
C {devices/lab_pin.sym} 1530 180 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 1610 250 0 1 {name=l55 lab=SN}
C {devices/lab_pin.sym} 1670 180 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 360 0 0 {name=MN1C
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 290 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 1530 360 0 0 {name=l58 lab=INP}
C {devices/lab_pin.sym} 1610 430 0 1 {name=l59 lab=SN}
C {devices/lab_pin.sym} 1670 360 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 540 0 0 {name=MN1D
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 470 0 1 {name=l61 lab=F1}
C {devices/lab_pin.sym} 1530 540 0 0 {name=l62 lab=INP}
C {devices/lab_pin.sym} 1610 610 0 1 {name=l63 lab=SN}
C {devices/lab_pin.sym} 1670 540 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 720 0 0 {name=MN2A
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 650 0 1 {name=l65 lab=F2}
C {devices/lab_pin.sym} 1530 720 0 0 {name=l66 lab=INN}
C {devices/lab_pin.sym} 1610 790 0 1 {name=l67 lab=SN}
C {devices/lab_pin.sym} 1670 720 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 900 0 0 {name=MN2B
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 830 0 1 {name=l69 lab=F2}
C {devices/lab_pin.sym} 1530 900 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 1610 970 0 1 {name=l71 lab=SN}
C {devices/lab_pin.sym} 1670 900 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 1080 0 0 {name=MN2C
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1010 0 1 {name=l73 lab=F2}
C {devices/lab_pin.sym} 1530 1080 0 0 {name=l74 lab=INN}
C {devices/lab_pin.sym} 1610 1150 0 1 {name=l75 lab=SN}
C {devices/lab_pin.sym} 1670 1080 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 1260 0 0 {name=MN2D
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1190 0 1 {name=l77 lab=F2}
C {devices/lab_pin.sym} 1530 1260 0 0 {name=l78 lab=INN}
C {devices/lab_pin.sym} 1610 1330 0 1 {name=l79 lab=SN}
C {devices/lab_pin.sym} 1670 1260 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNS
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l81 lab=SN}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l83 lab=TN}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=MNTA
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l85 lab=TN}
C {devices/lab_pin.sym} 2140 180 0 0 {name=l86 lab=NB}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 2280 180 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=MNTB
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l89 lab=TN}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 2280 360 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 540 0 0 {name=MNTC
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l93 lab=TN}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l94 lab=NB}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 2280 540 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MNTD
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l97 lab=TN}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l98 lab=NB}
C {devices/lab_pin.sym} 2220 790 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 2280 720 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=MNTE
W=0.75
L=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l101 lab=TN}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l102 lab=NB}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 2280 900 0 1 {name=l104 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 0 0 0 {name=MS1A
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 70 0 1 {name=l105 lab=F1}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l106 lab=PB}
C {devices/lab_pin.sym} 2810 -70 0 1 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 2870 0 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 180 0 0 {name=MS1B
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 250 0 1 {name=l109 lab=F1}
C {devices/lab_pin.sym} 2730 180 0 0 {name=l110 lab=PB}
C {devices/lab_pin.sym} 2810 110 0 1 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 2870 180 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 360 0 0 {name=MS1C
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 430 0 1 {name=l113 lab=F1}
C {devices/lab_pin.sym} 2730 360 0 0 {name=l114 lab=PB}
C {devices/lab_pin.sym} 2810 290 0 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 2870 360 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 540 0 0 {name=MS1D
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 610 0 1 {name=l117 lab=F1}
C {devices/lab_pin.sym} 2730 540 0 0 {name=l118 lab=PB}
C {devices/lab_pin.sym} 2810 470 0 1 {name=l119 lab=VDDA}
C {devices/lab_pin.sym} 2870 540 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 720 0 0 {name=MS1E
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 790 0 1 {name=l121 lab=F1}
C {devices/lab_pin.sym} 2730 720 0 0 {name=l122 lab=PB}
C {devices/lab_pin.sym} 2810 650 0 1 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 2870 720 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 900 0 0 {name=MS2A
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 970 0 1 {name=l125 lab=F2}
C {devices/lab_pin.sym} 2730 900 0 0 {name=l126 lab=PB}
C {devices/lab_pin.sym} 2810 830 0 1 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 2870 900 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 1080 0 0 {name=MS2B
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 1150 0 1 {name=l129 lab=F2}
C {devices/lab_pin.sym} 2730 1080 0 0 {name=l130 lab=PB}
C {devices/lab_pin.sym} 2810 1010 0 1 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 2870 1080 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2790 1260 0 0 {name=MS2C
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2810 1330 0 1 {name=l133 lab=F2}
C {devices/lab_pin.sym} 2730 1260 0 0 {name=l134 lab=PB}
C {devices/lab_pin.sym} 2810 1190 0 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 2870 1260 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3390 0 0 0 {name=MS2D
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3410 70 0 1 {name=l137 lab=F2}
C {devices/lab_pin.sym} 3330 0 0 0 {name=l138 lab=PB}
C {devices/lab_pin.sym} 3410 -70 0 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 3470 0 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3390 180 0 0 {name=MS2E
W=2
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3410 250 0 1 {name=l141 lab=F2}
C {devices/lab_pin.sym} 3330 180 0 0 {name=l142 lab=PB}
C {devices/lab_pin.sym} 3410 110 0 1 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 3470 180 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 0 0 0 {name=MC1A
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 70 0 1 {name=l145 lab=G1}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l146 lab=PC}
C {devices/lab_pin.sym} 3840 -70 0 1 {name=l147 lab=F1}
C {devices/lab_pin.sym} 3900 0 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 180 0 0 {name=MC1B
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 250 0 1 {name=l149 lab=G1}
C {devices/lab_pin.sym} 3760 180 0 0 {name=l150 lab=PC}
C {devices/lab_pin.sym} 3840 110 0 1 {name=l151 lab=F1}
C {devices/lab_pin.sym} 3900 180 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 360 0 0 {name=MCS1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 290 0 1 {name=l153 lab=G1}
C {devices/lab_pin.sym} 3760 360 0 0 {name=l154 lab=EN}
C {devices/lab_pin.sym} 3840 430 0 1 {name=l155 lab=S1}
C {devices/lab_pin.sym} 3900 360 0 1 {name=l156 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 540 0 0 {name=MC2A
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 610 0 1 {name=l157 lab=G2}
C {devices/lab_pin.sym} 3760 540 0 0 {name=l158 lab=PC}
C {devices/lab_pin.sym} 3840 470 0 1 {name=l159 lab=F2}
C {devices/lab_pin.sym} 3900 540 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 720 0 0 {name=MC2B
W=2
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 790 0 1 {name=l161 lab=G2}
C {devices/lab_pin.sym} 3760 720 0 0 {name=l162 lab=PC}
C {devices/lab_pin.sym} 3840 650 0 1 {name=l163 lab=F2}
C {devices/lab_pin.sym} 3900 720 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 900 0 0 {name=MCS2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 830 0 1 {name=l165 lab=G2}
C {devices/lab_pin.sym} 3760 900 0 0 {name=l166 lab=EN}
C {devices/lab_pin.sym} 3840 970 0 1 {name=l167 lab=S2}
C {devices/lab_pin.sym} 3900 900 0 1 {name=l168 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 0 0 0 {name=MK1A
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 -70 0 1 {name=l169 lab=S1}
C {devices/lab_pin.sym} 4370 0 0 0 {name=l170 lab=NB}
C {devices/lab_pin.sym} 4450 70 0 1 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 4510 0 0 1 {name=l172 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 180 0 0 {name=MK1B
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 110 0 1 {name=l173 lab=S1}
C {devices/lab_pin.sym} 4370 180 0 0 {name=l174 lab=NB}
C {devices/lab_pin.sym} 4450 250 0 1 {name=l175 lab=VSSA}
C {devices/lab_pin.sym} 4510 180 0 1 {name=l176 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 360 0 0 {name=MK1C
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 290 0 1 {name=l177 lab=S1}
C {devices/lab_pin.sym} 4370 360 0 0 {name=l178 lab=NB}
C {devices/lab_pin.sym} 4450 430 0 1 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 4510 360 0 1 {name=l180 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 540 0 0 {name=MK1D
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 470 0 1 {name=l181 lab=S1}
C {devices/lab_pin.sym} 4370 540 0 0 {name=l182 lab=NB}
C {devices/lab_pin.sym} 4450 610 0 1 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 4510 540 0 1 {name=l184 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 720 0 0 {name=MK1E
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 650 0 1 {name=l185 lab=S1}
C {devices/lab_pin.sym} 4370 720 0 0 {name=l186 lab=NB}
C {devices/lab_pin.sym} 4450 790 0 1 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 4510 720 0 1 {name=l188 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 900 0 0 {name=MK1F
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 830 0 1 {name=l189 lab=S1}
C {devices/lab_pin.sym} 4370 900 0 0 {name=l190 lab=NB}
C {devices/lab_pin.sym} 4450 970 0 1 {name=l191 lab=VSSA}
C {devices/lab_pin.sym} 4510 900 0 1 {name=l192 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 1080 0 0 {name=MK1G
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 1010 0 1 {name=l193 lab=S1}
C {devices/lab_pin.sym} 4370 1080 0 0 {name=l194 lab=NB}
C {devices/lab_pin.sym} 4450 1150 0 1 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 4510 1080 0 1 {name=l196 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4430 1260 0 0 {name=MK1H
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4450 1190 0 1 {name=l197 lab=S1}
C {devices/lab_pin.sym} 4370 1260 0 0 {name=l198 lab=NB}
C {devices/lab_pin.sym} 4450 1330 0 1 {name=l199 lab=VSSA}
C {devices/lab_pin.sym} 4510 1260 0 1 {name=l200 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 0 0 0 {name=MK1I
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 -70 0 1 {name=l201 lab=S1}
C {devices/lab_pin.sym} 4970 0 0 0 {name=l202 lab=NB}
C {devices/lab_pin.sym} 5050 70 0 1 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 5110 0 0 1 {name=l204 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 180 0 0 {name=MK1J
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 110 0 1 {name=l205 lab=S1}
C {devices/lab_pin.sym} 4970 180 0 0 {name=l206 lab=NB}
C {devices/lab_pin.sym} 5050 250 0 1 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 5110 180 0 1 {name=l208 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 360 0 0 {name=MK2A
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 290 0 1 {name=l209 lab=S2}
C {devices/lab_pin.sym} 4970 360 0 0 {name=l210 lab=NB}
C {devices/lab_pin.sym} 5050 430 0 1 {name=l211 lab=VSSA}
C {devices/lab_pin.sym} 5110 360 0 1 {name=l212 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 540 0 0 {name=MK2B
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 470 0 1 {name=l213 lab=S2}
C {devices/lab_pin.sym} 4970 540 0 0 {name=l214 lab=NB}
C {devices/lab_pin.sym} 5050 610 0 1 {name=l215 lab=VSSA}
C {devices/lab_pin.sym} 5110 540 0 1 {name=l216 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 720 0 0 {name=MK2C
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 650 0 1 {name=l217 lab=S2}
C {devices/lab_pin.sym} 4970 720 0 0 {name=l218 lab=NB}
C {devices/lab_pin.sym} 5050 790 0 1 {name=l219 lab=VSSA}
C {devices/lab_pin.sym} 5110 720 0 1 {name=l220 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 900 0 0 {name=MK2D
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 830 0 1 {name=l221 lab=S2}
C {devices/lab_pin.sym} 4970 900 0 0 {name=l222 lab=NB}
C {devices/lab_pin.sym} 5050 970 0 1 {name=l223 lab=VSSA}
C {devices/lab_pin.sym} 5110 900 0 1 {name=l224 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 1080 0 0 {name=MK2E
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 1010 0 1 {name=l225 lab=S2}
C {devices/lab_pin.sym} 4970 1080 0 0 {name=l226 lab=NB}
C {devices/lab_pin.sym} 5050 1150 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 5110 1080 0 1 {name=l228 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5030 1260 0 0 {name=MK2F
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5050 1190 0 1 {name=l229 lab=S2}
C {devices/lab_pin.sym} 4970 1260 0 0 {name=l230 lab=NB}
C {devices/lab_pin.sym} 5050 1330 0 1 {name=l231 lab=VSSA}
C {devices/lab_pin.sym} 5110 1260 0 1 {name=l232 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5490 0 0 0 {name=MK2G
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5510 -70 0 1 {name=l233 lab=S2}
C {devices/lab_pin.sym} 5430 0 0 0 {name=l234 lab=NB}
C {devices/lab_pin.sym} 5510 70 0 1 {name=l235 lab=VSSA}
C {devices/lab_pin.sym} 5570 0 0 1 {name=l236 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5490 180 0 0 {name=MK2H
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5510 110 0 1 {name=l237 lab=S2}
C {devices/lab_pin.sym} 5430 180 0 0 {name=l238 lab=NB}
C {devices/lab_pin.sym} 5510 250 0 1 {name=l239 lab=VSSA}
C {devices/lab_pin.sym} 5570 180 0 1 {name=l240 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5490 360 0 0 {name=MK2I
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5510 290 0 1 {name=l241 lab=S2}
C {devices/lab_pin.sym} 5430 360 0 0 {name=l242 lab=NB}
C {devices/lab_pin.sym} 5510 430 0 1 {name=l243 lab=VSSA}
C {devices/lab_pin.sym} 5570 360 0 1 {name=l244 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5490 540 0 0 {name=MK2J
W=2
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5510 470 0 1 {name=l245 lab=S2}
C {devices/lab_pin.sym} 5430 540 0 0 {name=l246 lab=NB}
C {devices/lab_pin.sym} 5510 610 0 1 {name=l247 lab=VSSA}
C {devices/lab_pin.sym} 5570 540 0 1 {name=l248 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 0 0 0 {name=MD1A
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 -70 0 1 {name=l249 lab=D1}
C {devices/lab_pin.sym} 5860 0 0 0 {name=l250 lab=NC}
C {devices/lab_pin.sym} 5940 70 0 1 {name=l251 lab=S1}
C {devices/lab_pin.sym} 6000 0 0 1 {name=l252 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 180 0 0 {name=MD1B
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 110 0 1 {name=l253 lab=D1}
C {devices/lab_pin.sym} 5860 180 0 0 {name=l254 lab=NC}
C {devices/lab_pin.sym} 5940 250 0 1 {name=l255 lab=S1}
C {devices/lab_pin.sym} 6000 180 0 1 {name=l256 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 360 0 0 {name=MD1C
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 290 0 1 {name=l257 lab=D1}
C {devices/lab_pin.sym} 5860 360 0 0 {name=l258 lab=NC}
C {devices/lab_pin.sym} 5940 430 0 1 {name=l259 lab=S1}
C {devices/lab_pin.sym} 6000 360 0 1 {name=l260 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 540 0 0 {name=MD1D
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 470 0 1 {name=l261 lab=D1}
C {devices/lab_pin.sym} 5860 540 0 0 {name=l262 lab=NC}
C {devices/lab_pin.sym} 5940 610 0 1 {name=l263 lab=S1}
C {devices/lab_pin.sym} 6000 540 0 1 {name=l264 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 720 0 0 {name=MD1E
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 650 0 1 {name=l265 lab=D1}
C {devices/lab_pin.sym} 5860 720 0 0 {name=l266 lab=NC}
C {devices/lab_pin.sym} 5940 790 0 1 {name=l267 lab=S1}
C {devices/lab_pin.sym} 6000 720 0 1 {name=l268 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 900 0 0 {name=MD1F
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 830 0 1 {name=l269 lab=D1}
C {devices/lab_pin.sym} 5860 900 0 0 {name=l270 lab=NC}
C {devices/lab_pin.sym} 5940 970 0 1 {name=l271 lab=S1}
C {devices/lab_pin.sym} 6000 900 0 1 {name=l272 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5920 1080 0 0 {name=MDS1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 1010 0 1 {name=l273 lab=OP}
C {devices/lab_pin.sym} 5860 1080 0 0 {name=l274 lab=EN}
C {devices/lab_pin.sym} 5940 1150 0 1 {name=l275 lab=D1}
C {devices/lab_pin.sym} 6000 1080 0 1 {name=l276 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 1260 0 0 {name=MD2A
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5940 1190 0 1 {name=l277 lab=D2}
C {devices/lab_pin.sym} 5860 1260 0 0 {name=l278 lab=NC}
C {devices/lab_pin.sym} 5940 1330 0 1 {name=l279 lab=S2}
C {devices/lab_pin.sym} 6000 1260 0 1 {name=l280 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6530 0 0 0 {name=MD2B
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6550 -70 0 1 {name=l281 lab=D2}
C {devices/lab_pin.sym} 6470 0 0 0 {name=l282 lab=NC}
C {devices/lab_pin.sym} 6550 70 0 1 {name=l283 lab=S2}
C {devices/lab_pin.sym} 6610 0 0 1 {name=l284 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6530 180 0 0 {name=MD2C
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6550 110 0 1 {name=l285 lab=D2}
C {devices/lab_pin.sym} 6470 180 0 0 {name=l286 lab=NC}
C {devices/lab_pin.sym} 6550 250 0 1 {name=l287 lab=S2}
C {devices/lab_pin.sym} 6610 180 0 1 {name=l288 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6530 360 0 0 {name=MD2D
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6550 290 0 1 {name=l289 lab=D2}
C {devices/lab_pin.sym} 6470 360 0 0 {name=l290 lab=NC}
C {devices/lab_pin.sym} 6550 430 0 1 {name=l291 lab=S2}
C {devices/lab_pin.sym} 6610 360 0 1 {name=l292 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6530 540 0 0 {name=MD2E
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6550 470 0 1 {name=l293 lab=D2}
C {devices/lab_pin.sym} 6470 540 0 0 {name=l294 lab=NC}
C {devices/lab_pin.sym} 6550 610 0 1 {name=l295 lab=S2}
C {devices/lab_pin.sym} 6610 540 0 1 {name=l296 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6530 720 0 0 {name=MD2F
W=4
L=0.6
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6550 650 0 1 {name=l297 lab=D2}
C {devices/lab_pin.sym} 6470 720 0 0 {name=l298 lab=NC}
C {devices/lab_pin.sym} 6550 790 0 1 {name=l299 lab=S2}
C {devices/lab_pin.sym} 6610 720 0 1 {name=l300 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6530 900 0 0 {name=MDS2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6550 830 0 1 {name=l301 lab=ON}
C {devices/lab_pin.sym} 6470 900 0 0 {name=l302 lab=EN}
C {devices/lab_pin.sym} 6550 970 0 1 {name=l303 lab=D2}
C {devices/lab_pin.sym} 6610 900 0 1 {name=l304 lab=VSSA}
