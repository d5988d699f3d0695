v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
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
T {eighteen units of about 0.8 pF} 1180 -30 0 0 0.3 0.3 {}
T {hold NB's step at switch-on} 1180 -10 0 0 0.3 0.3 {}
T {under 10 mV} 1180 10 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 150 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 330 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 510 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 690 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 870 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 1050 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1180 1230 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 -30 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 150 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 330 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 510 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 690 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 870 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 1050 0 0 0.3 0.3 {}
T {unit of XMCNBA} 1770 1230 0 0 0.3 0.3 {}
T {unit of XMCNBA} 2220 -30 0 0 0.3 0.3 {}
T {unit of XMCNBA} 2220 150 0 0 0.3 0.3 {}
T {eight units of about 0.8 pF for} 2220 330 0 0 0.3 0.3 {}
T {NC's step} 2220 350 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2220 510 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2220 690 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2220 870 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2220 1050 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2220 1230 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2820 -30 0 0 0.3 0.3 {}
T {unit of XMCNCA} 2820 150 0 0 0.3 0.3 {}
T {ten lvt units of about 0.9 pF} 2820 330 0 0 0.3 0.3 {}
T {for PB's step; lvt stays} 2820 350 0 0 0.3 0.3 {}
T {inverted at ss_cold} 2820 370 0 0 0.3 0.3 {}
T {unit of XMCPBA} 2820 510 0 0 0.3 0.3 {}
T {unit of XMCPBA} 2820 690 0 0 0.3 0.3 {}
T {unit of XMCPBA} 2820 870 0 0 0.3 0.3 {}
T {unit of XMCPBA} 2820 1050 0 0 0.3 0.3 {}
T {unit of XMCPBA} 2820 1230 0 0 0.3 0.3 {}
T {unit of XMCPBA} 3410 -30 0 0 0.3 0.3 {}
T {unit of XMCPBA} 3410 150 0 0 0.3 0.3 {}
T {unit of XMCPBA} 3410 330 0 0 0.3 0.3 {}
T {unit of XMCPBA} 3410 510 0 0 0.3 0.3 {}
T {four lvt units of about 0.9 pF} 3410 690 0 0 0.3 0.3 {}
T {for PC's step} 3410 710 0 0 0.3 0.3 {}
T {unit of XMCPCA} 3410 870 0 0 0.3 0.3 {}
T {unit of XMCPCA} 3410 1050 0 0 0.3 0.3 {}
T {unit of XMCPCA} 3410 1230 0 0 0.3 0.3 {}
T {PB BRANCH} 3760 -125 0 0 0.4 0.4 {layer=4}
T {ten in series take about 7 nA} 4000 -30 0 0 0.3 0.3 {}
T {from NB} 4000 -10 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 150 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 330 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 510 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 690 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 870 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 1050 0 0 0.3 0.3 {}
T {stack of XMNP0} 4000 1230 0 0 0.3 0.3 {}
T {stack of XMNP0} 4590 -30 0 0 0.3 0.3 {}
T {stack of XMNP0} 4590 150 0 0 0.3 0.3 {}
T {fourteen in series set a source} 4590 330 0 0 0.3 0.3 {}
T {unit to 0.5 uA} 4590 350 0 0 0.3 0.3 {}
T {stack of XMPP0} 4590 510 0 0 0.3 0.3 {}
T {stack of XMPP0} 4590 690 0 0 0.3 0.3 {}
T {stack of XMPP0} 4590 870 0 0 0.3 0.3 {}
T {stack of XMPP0} 4590 1050 0 0 0.3 0.3 {}
T {stack of XMPP0} 4590 1230 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 -30 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 150 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 330 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 510 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 690 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 870 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 1050 0 0 0.3 0.3 {}
T {stack of XMPP0} 5190 1230 0 0 0.3 0.3 {}
T {PC BRANCH} 5400 -125 0 0 0.4 0.4 {layer=4}
T {ten in series take about 7 nA} 5640 -30 0 0 0.3 0.3 {}
T {from NB} 5640 -10 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 150 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 330 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 510 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 690 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 870 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 1050 0 0 0.3 0.3 {}
T {stack of XMNQ0} 5640 1230 0 0 0.3 0.3 {}
T {stack of XMNQ0} 6230 -30 0 0 0.3 0.3 {}
T {stack of XMNQ0} 6230 150 0 0 0.3 0.3 {}
T {sets VDDA - PC to the source's} 6230 330 0 0 0.3 0.3 {}
T {Vsd plus the cascode's Vsg} 6230 350 0 0 0.3 0.3 {}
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
N 980 180 940 180 {lab=NB}
N 1020 210 1020 250 {lab=VSSA}
N 1020 180 1080 180 {lab=VSSA}
N 1020 330 1020 290 {lab=VSSA}
N 980 360 940 360 {lab=NB}
N 1020 390 1020 430 {lab=VSSA}
N 1020 360 1080 360 {lab=VSSA}
N 1020 510 1020 470 {lab=VSSA}
N 980 540 940 540 {lab=NB}
N 1020 570 1020 610 {lab=VSSA}
N 1020 540 1080 540 {lab=VSSA}
N 1020 690 1020 650 {lab=VSSA}
N 980 720 940 720 {lab=NB}
N 1020 750 1020 790 {lab=VSSA}
N 1020 720 1080 720 {lab=VSSA}
N 1020 870 1020 830 {lab=VSSA}
N 980 900 940 900 {lab=NB}
N 1020 930 1020 970 {lab=VSSA}
N 1020 900 1080 900 {lab=VSSA}
N 1020 1050 1020 1010 {lab=VSSA}
N 980 1080 940 1080 {lab=NB}
N 1020 1110 1020 1150 {lab=VSSA}
N 1020 1080 1080 1080 {lab=VSSA}
N 1020 1230 1020 1190 {lab=VSSA}
N 980 1260 940 1260 {lab=NB}
N 1020 1290 1020 1330 {lab=VSSA}
N 1020 1260 1080 1260 {lab=VSSA}
N 1610 -30 1610 -70 {lab=VSSA}
N 1570 0 1530 0 {lab=NB}
N 1610 30 1610 70 {lab=VSSA}
N 1610 0 1670 0 {lab=VSSA}
N 1610 150 1610 110 {lab=VSSA}
N 1570 180 1530 180 {lab=NB}
N 1610 210 1610 250 {lab=VSSA}
N 1610 180 1670 180 {lab=VSSA}
N 1610 330 1610 290 {lab=VSSA}
N 1570 360 1530 360 {lab=NB}
N 1610 390 1610 430 {lab=VSSA}
N 1610 360 1670 360 {lab=VSSA}
N 1610 510 1610 470 {lab=VSSA}
N 1570 540 1530 540 {lab=NB}
N 1610 570 1610 610 {lab=VSSA}
N 1610 540 1670 540 {lab=VSSA}
N 1610 690 1610 650 {lab=VSSA}
N 1570 720 1530 720 {lab=NB}
N 1610 750 1610 790 {lab=VSSA}
N 1610 720 1670 720 {lab=VSSA}
N 1610 870 1610 830 {lab=VSSA}
N 1570 900 1530 900 {lab=NB}
N 1610 930 1610 970 {lab=VSSA}
N 1610 900 1670 900 {lab=VSSA}
N 1610 1050 1610 1010 {lab=VSSA}
N 1570 1080 1530 1080 {lab=NB}
N 1610 1110 1610 1150 {lab=VSSA}
N 1610 1080 1670 1080 {lab=VSSA}
N 1610 1230 1610 1190 {lab=VSSA}
N 1570 1260 1530 1260 {lab=NB}
N 1610 1290 1610 1330 {lab=VSSA}
N 1610 1260 1670 1260 {lab=VSSA}
N 2060 -30 2060 -70 {lab=VSSA}
N 2020 0 1980 0 {lab=NB}
N 2060 30 2060 70 {lab=VSSA}
N 2060 0 2120 0 {lab=VSSA}
N 2060 150 2060 110 {lab=VSSA}
N 2020 180 1980 180 {lab=NB}
N 2060 210 2060 250 {lab=VSSA}
N 2060 180 2120 180 {lab=VSSA}
N 2060 330 2060 290 {lab=VSSA}
N 2020 360 1980 360 {lab=NC}
N 2060 390 2060 430 {lab=VSSA}
N 2060 360 2120 360 {lab=VSSA}
N 2060 510 2060 470 {lab=VSSA}
N 2020 540 1980 540 {lab=NC}
N 2060 570 2060 610 {lab=VSSA}
N 2060 540 2120 540 {lab=VSSA}
N 2060 690 2060 650 {lab=VSSA}
N 2020 720 1980 720 {lab=NC}
N 2060 750 2060 790 {lab=VSSA}
N 2060 720 2120 720 {lab=VSSA}
N 2060 870 2060 830 {lab=VSSA}
N 2020 900 1980 900 {lab=NC}
N 2060 930 2060 970 {lab=VSSA}
N 2060 900 2120 900 {lab=VSSA}
N 2060 1050 2060 1010 {lab=VSSA}
N 2020 1080 1980 1080 {lab=NC}
N 2060 1110 2060 1150 {lab=VSSA}
N 2060 1080 2120 1080 {lab=VSSA}
N 2060 1230 2060 1190 {lab=VSSA}
N 2020 1260 1980 1260 {lab=NC}
N 2060 1290 2060 1330 {lab=VSSA}
N 2060 1260 2120 1260 {lab=VSSA}
N 2660 -30 2660 -70 {lab=VSSA}
N 2620 0 2580 0 {lab=NC}
N 2660 30 2660 70 {lab=VSSA}
N 2660 0 2720 0 {lab=VSSA}
N 2660 150 2660 110 {lab=VSSA}
N 2620 180 2580 180 {lab=NC}
N 2660 210 2660 250 {lab=VSSA}
N 2660 180 2720 180 {lab=VSSA}
N 2660 390 2660 430 {lab=VDDA}
N 2620 360 2580 360 {lab=PB}
N 2660 330 2660 290 {lab=VDDA}
N 2660 360 2720 360 {lab=VDDA}
N 2660 570 2660 610 {lab=VDDA}
N 2620 540 2580 540 {lab=PB}
N 2660 510 2660 470 {lab=VDDA}
N 2660 540 2720 540 {lab=VDDA}
N 2660 750 2660 790 {lab=VDDA}
N 2620 720 2580 720 {lab=PB}
N 2660 690 2660 650 {lab=VDDA}
N 2660 720 2720 720 {lab=VDDA}
N 2660 930 2660 970 {lab=VDDA}
N 2620 900 2580 900 {lab=PB}
N 2660 870 2660 830 {lab=VDDA}
N 2660 900 2720 900 {lab=VDDA}
N 2660 1110 2660 1150 {lab=VDDA}
N 2620 1080 2580 1080 {lab=PB}
N 2660 1050 2660 1010 {lab=VDDA}
N 2660 1080 2720 1080 {lab=VDDA}
N 2660 1290 2660 1330 {lab=VDDA}
N 2620 1260 2580 1260 {lab=PB}
N 2660 1230 2660 1190 {lab=VDDA}
N 2660 1260 2720 1260 {lab=VDDA}
N 3250 30 3250 70 {lab=VDDA}
N 3210 0 3170 0 {lab=PB}
N 3250 -30 3250 -70 {lab=VDDA}
N 3250 0 3310 0 {lab=VDDA}
N 3250 210 3250 250 {lab=VDDA}
N 3210 180 3170 180 {lab=PB}
N 3250 150 3250 110 {lab=VDDA}
N 3250 180 3310 180 {lab=VDDA}
N 3250 390 3250 430 {lab=VDDA}
N 3210 360 3170 360 {lab=PB}
N 3250 330 3250 290 {lab=VDDA}
N 3250 360 3310 360 {lab=VDDA}
N 3250 570 3250 610 {lab=VDDA}
N 3210 540 3170 540 {lab=PB}
N 3250 510 3250 470 {lab=VDDA}
N 3250 540 3310 540 {lab=VDDA}
N 3250 750 3250 790 {lab=VDDA}
N 3210 720 3170 720 {lab=PC}
N 3250 690 3250 650 {lab=VDDA}
N 3250 720 3310 720 {lab=VDDA}
N 3250 930 3250 970 {lab=VDDA}
N 3210 900 3170 900 {lab=PC}
N 3250 870 3250 830 {lab=VDDA}
N 3250 900 3310 900 {lab=VDDA}
N 3250 1110 3250 1150 {lab=VDDA}
N 3210 1080 3170 1080 {lab=PC}
N 3250 1050 3250 1010 {lab=VDDA}
N 3250 1080 3310 1080 {lab=VDDA}
N 3250 1290 3250 1330 {lab=VDDA}
N 3210 1260 3170 1260 {lab=PC}
N 3250 1230 3250 1190 {lab=VDDA}
N 3250 1260 3310 1260 {lab=VDDA}
N 3840 -30 3840 -70 {lab=PB}
N 3800 0 3760 0 {lab=NB}
N 3840 30 3840 70 {lab=PBN1}
N 3840 0 3900 0 {lab=VSSA}
N 3840 150 3840 110 {lab=PBN1}
N 3800 180 3760 180 {lab=NB}
N 3840 210 3840 250 {lab=PBN2}
N 3840 180 3900 180 {lab=VSSA}
N 3840 330 3840 290 {lab=PBN2}
N 3800 360 3760 360 {lab=NB}
N 3840 390 3840 430 {lab=PBN3}
N 3840 360 3900 360 {lab=VSSA}
N 3840 510 3840 470 {lab=PBN3}
N 3800 540 3760 540 {lab=NB}
N 3840 570 3840 610 {lab=PBN4}
N 3840 540 3900 540 {lab=VSSA}
N 3840 690 3840 650 {lab=PBN4}
N 3800 720 3760 720 {lab=NB}
N 3840 750 3840 790 {lab=PBN5}
N 3840 720 3900 720 {lab=VSSA}
N 3840 870 3840 830 {lab=PBN5}
N 3800 900 3760 900 {lab=NB}
N 3840 930 3840 970 {lab=PBN6}
N 3840 900 3900 900 {lab=VSSA}
N 3840 1050 3840 1010 {lab=PBN6}
N 3800 1080 3760 1080 {lab=NB}
N 3840 1110 3840 1150 {lab=PBN7}
N 3840 1080 3900 1080 {lab=VSSA}
N 3840 1230 3840 1190 {lab=PBN7}
N 3800 1260 3760 1260 {lab=NB}
N 3840 1290 3840 1330 {lab=PBN8}
N 3840 1260 3900 1260 {lab=VSSA}
N 4430 -30 4430 -70 {lab=PBN8}
N 4390 0 4350 0 {lab=NB}
N 4430 30 4430 70 {lab=PBN9}
N 4430 0 4490 0 {lab=VSSA}
N 4430 150 4430 110 {lab=PBN9}
N 4390 180 4350 180 {lab=NB}
N 4430 210 4430 250 {lab=VSSA}
N 4430 180 4490 180 {lab=VSSA}
N 4430 390 4430 430 {lab=PBP1}
N 4390 360 4350 360 {lab=PB}
N 4430 330 4430 290 {lab=VDDA}
N 4430 360 4490 360 {lab=VDDA}
N 4430 570 4430 610 {lab=PBP2}
N 4390 540 4350 540 {lab=PB}
N 4430 510 4430 470 {lab=PBP1}
N 4430 540 4490 540 {lab=VDDA}
N 4430 750 4430 790 {lab=PBP3}
N 4390 720 4350 720 {lab=PB}
N 4430 690 4430 650 {lab=PBP2}
N 4430 720 4490 720 {lab=VDDA}
N 4430 930 4430 970 {lab=PBP4}
N 4390 900 4350 900 {lab=PB}
N 4430 870 4430 830 {lab=PBP3}
N 4430 900 4490 900 {lab=VDDA}
N 4430 1110 4430 1150 {lab=PBP5}
N 4390 1080 4350 1080 {lab=PB}
N 4430 1050 4430 1010 {lab=PBP4}
N 4430 1080 4490 1080 {lab=VDDA}
N 4430 1290 4430 1330 {lab=PBP6}
N 4390 1260 4350 1260 {lab=PB}
N 4430 1230 4430 1190 {lab=PBP5}
N 4430 1260 4490 1260 {lab=VDDA}
N 5030 30 5030 70 {lab=PBP7}
N 4990 0 4950 0 {lab=PB}
N 5030 -30 5030 -70 {lab=PBP6}
N 5030 0 5090 0 {lab=VDDA}
N 5030 210 5030 250 {lab=PBP8}
N 4990 180 4950 180 {lab=PB}
N 5030 150 5030 110 {lab=PBP7}
N 5030 180 5090 180 {lab=VDDA}
N 5030 390 5030 430 {lab=PBP9}
N 4990 360 4950 360 {lab=PB}
N 5030 330 5030 290 {lab=PBP8}
N 5030 360 5090 360 {lab=VDDA}
N 5030 570 5030 610 {lab=PBP10}
N 4990 540 4950 540 {lab=PB}
N 5030 510 5030 470 {lab=PBP9}
N 5030 540 5090 540 {lab=VDDA}
N 5030 750 5030 790 {lab=PBP11}
N 4990 720 4950 720 {lab=PB}
N 5030 690 5030 650 {lab=PBP10}
N 5030 720 5090 720 {lab=VDDA}
N 5030 930 5030 970 {lab=PBP12}
N 4990 900 4950 900 {lab=PB}
N 5030 870 5030 830 {lab=PBP11}
N 5030 900 5090 900 {lab=VDDA}
N 5030 1110 5030 1150 {lab=PBP13}
N 4990 1080 4950 1080 {lab=PB}
N 5030 1050 5030 1010 {lab=PBP12}
N 5030 1080 5090 1080 {lab=VDDA}
N 5030 1290 5030 1330 {lab=PB}
N 4990 1260 4950 1260 {lab=PB}
N 5030 1230 5030 1190 {lab=PBP13}
N 5030 1260 5090 1260 {lab=VDDA}
N 5480 -30 5480 -70 {lab=PC}
N 5440 0 5400 0 {lab=NB}
N 5480 30 5480 70 {lab=PCN1}
N 5480 0 5540 0 {lab=VSSA}
N 5480 150 5480 110 {lab=PCN1}
N 5440 180 5400 180 {lab=NB}
N 5480 210 5480 250 {lab=PCN2}
N 5480 180 5540 180 {lab=VSSA}
N 5480 330 5480 290 {lab=PCN2}
N 5440 360 5400 360 {lab=NB}
N 5480 390 5480 430 {lab=PCN3}
N 5480 360 5540 360 {lab=VSSA}
N 5480 510 5480 470 {lab=PCN3}
N 5440 540 5400 540 {lab=NB}
N 5480 570 5480 610 {lab=PCN4}
N 5480 540 5540 540 {lab=VSSA}
N 5480 690 5480 650 {lab=PCN4}
N 5440 720 5400 720 {lab=NB}
N 5480 750 5480 790 {lab=PCN5}
N 5480 720 5540 720 {lab=VSSA}
N 5480 870 5480 830 {lab=PCN5}
N 5440 900 5400 900 {lab=NB}
N 5480 930 5480 970 {lab=PCN6}
N 5480 900 5540 900 {lab=VSSA}
N 5480 1050 5480 1010 {lab=PCN6}
N 5440 1080 5400 1080 {lab=NB}
N 5480 1110 5480 1150 {lab=PCN7}
N 5480 1080 5540 1080 {lab=VSSA}
N 5480 1230 5480 1190 {lab=PCN7}
N 5440 1260 5400 1260 {lab=NB}
N 5480 1290 5480 1330 {lab=PCN8}
N 5480 1260 5540 1260 {lab=VSSA}
N 6070 -30 6070 -70 {lab=PCN8}
N 6030 0 5990 0 {lab=NB}
N 6070 30 6070 70 {lab=PCN9}
N 6070 0 6130 0 {lab=VSSA}
N 6070 150 6070 110 {lab=PCN9}
N 6030 180 5990 180 {lab=NB}
N 6070 210 6070 250 {lab=VSSA}
N 6070 180 6130 180 {lab=VSSA}
N 6070 390 6070 430 {lab=PC}
N 6030 360 5990 360 {lab=PC}
N 6070 330 6070 290 {lab=VDDA}
N 6070 360 6130 360 {lab=VDDA}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCNBA
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MCNBB
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 940 180 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MCNBC
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} 940 360 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MCNBD
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l25 lab=VSSA}
C {devices/lab_pin.sym} 940 540 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1080 540 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MCNBE
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 940 720 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MCNBF
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 940 900 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1080 0 0 {name=MCNBG
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 940 1080 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1080 1080 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1260 0 0 {name=MCNBH
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1190 0 1 {name=l41 lab=VSSA}
C {devices/lab_pin.sym} 940 1260 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 1080 1260 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 0 0 0 {name=MCNBI
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 -70 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 1610 70 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 180 0 0 {name=MCNBJ
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 110 0 1 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 1530 180 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1610 250 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1670 180 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 360 0 0 {name=MCNBK
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 290 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 1530 360 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1610 430 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1670 360 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 540 0 0 {name=MCNBL
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 470 0 1 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 1530 540 0 0 {name=l58 lab=NB}
C {devices/lab_pin.sym} 1610 610 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 1670 540 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 720 0 0 {name=MCNBM
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 650 0 1 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 1530 720 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 1610 790 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1670 720 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 900 0 0 {name=MCNBN
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 830 0 1 {name=l65 lab=VSSA}
C {devices/lab_pin.sym} 1530 900 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 1610 970 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1670 900 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 1080 0 0 {name=MCNBO
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1010 0 1 {name=l69 lab=VSSA}
C {devices/lab_pin.sym} 1530 1080 0 0 {name=l70 lab=NB}
C {devices/lab_pin.sym} 1610 1150 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 1670 1080 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1590 1260 0 0 {name=MCNBP
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1190 0 1 {name=l73 lab=VSSA}
C {devices/lab_pin.sym} 1530 1260 0 0 {name=l74 lab=NB}
C {devices/lab_pin.sym} 1610 1330 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 1670 1260 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MCNBQ
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -70 0 1 {name=l77 lab=VSSA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l78 lab=NB}
C {devices/lab_pin.sym} 2060 70 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 180 0 0 {name=MCNBR
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 110 0 1 {name=l81 lab=VSSA}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l82 lab=NB}
C {devices/lab_pin.sym} 2060 250 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 360 0 0 {name=MCNCA
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 290 0 1 {name=l85 lab=VSSA}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l86 lab=NC}
C {devices/lab_pin.sym} 2060 430 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 540 0 0 {name=MCNCB
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 470 0 1 {name=l89 lab=VSSA}
C {devices/lab_pin.sym} 1980 540 0 0 {name=l90 lab=NC}
C {devices/lab_pin.sym} 2060 610 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 720 0 0 {name=MCNCC
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 650 0 1 {name=l93 lab=VSSA}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l94 lab=NC}
C {devices/lab_pin.sym} 2060 790 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 900 0 0 {name=MCNCD
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 830 0 1 {name=l97 lab=VSSA}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l98 lab=NC}
C {devices/lab_pin.sym} 2060 970 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1080 0 0 {name=MCNCE
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 1010 0 1 {name=l101 lab=VSSA}
C {devices/lab_pin.sym} 1980 1080 0 0 {name=l102 lab=NC}
C {devices/lab_pin.sym} 2060 1150 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1260 0 0 {name=MCNCF
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 1190 0 1 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 1980 1260 0 0 {name=l106 lab=NC}
C {devices/lab_pin.sym} 2060 1330 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 2120 1260 0 1 {name=l108 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 0 {name=MCNCG
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -70 0 1 {name=l109 lab=VSSA}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l110 lab=NC}
C {devices/lab_pin.sym} 2660 70 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l112 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2640 180 0 0 {name=MCNCH
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 110 0 1 {name=l113 lab=VSSA}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l114 lab=NC}
C {devices/lab_pin.sym} 2660 250 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l116 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 360 0 0 {name=MCPBA
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 430 0 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 2580 360 0 0 {name=l118 lab=PB}
C {devices/lab_pin.sym} 2660 290 0 1 {name=l119 lab=VDDA}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 540 0 0 {name=MCPBB
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 610 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 2580 540 0 0 {name=l122 lab=PB}
C {devices/lab_pin.sym} 2660 470 0 1 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 2720 540 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 720 0 0 {name=MCPBC
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 790 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 2580 720 0 0 {name=l126 lab=PB}
C {devices/lab_pin.sym} 2660 650 0 1 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l128 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 900 0 0 {name=MCPBD
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 970 0 1 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l130 lab=PB}
C {devices/lab_pin.sym} 2660 830 0 1 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 2720 900 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1080 0 0 {name=MCPBE
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 1150 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 2580 1080 0 0 {name=l134 lab=PB}
C {devices/lab_pin.sym} 2660 1010 0 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 2720 1080 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1260 0 0 {name=MCPBF
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 1330 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 2580 1260 0 0 {name=l138 lab=PB}
C {devices/lab_pin.sym} 2660 1190 0 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 2720 1260 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 0 0 0 {name=MCPBG
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 70 0 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 3170 0 0 0 {name=l142 lab=PB}
C {devices/lab_pin.sym} 3250 -70 0 1 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 3310 0 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 180 0 0 {name=MCPBH
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 250 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 3170 180 0 0 {name=l146 lab=PB}
C {devices/lab_pin.sym} 3250 110 0 1 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 3310 180 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 360 0 0 {name=MCPBI
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 430 0 1 {name=l149 lab=VDDA}
C {devices/lab_pin.sym} 3170 360 0 0 {name=l150 lab=PB}
C {devices/lab_pin.sym} 3250 290 0 1 {name=l151 lab=VDDA}
C {devices/lab_pin.sym} 3310 360 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 540 0 0 {name=MCPBJ
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 610 0 1 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 3170 540 0 0 {name=l154 lab=PB}
C {devices/lab_pin.sym} 3250 470 0 1 {name=l155 lab=VDDA}
C {devices/lab_pin.sym} 3310 540 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 720 0 0 {name=MCPCA
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 790 0 1 {name=l157 lab=VDDA}
C {devices/lab_pin.sym} 3170 720 0 0 {name=l158 lab=PC}
C {devices/lab_pin.sym} 3250 650 0 1 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 3310 720 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 900 0 0 {name=MCPCB
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 970 0 1 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 3170 900 0 0 {name=l162 lab=PC}
C {devices/lab_pin.sym} 3250 830 0 1 {name=l163 lab=VDDA}
C {devices/lab_pin.sym} 3310 900 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 1080 0 0 {name=MCPCC
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 1150 0 1 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 3170 1080 0 0 {name=l166 lab=PC}
C {devices/lab_pin.sym} 3250 1010 0 1 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 3310 1080 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 1260 0 0 {name=MCPCD
W=10
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3250 1330 0 1 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 3170 1260 0 0 {name=l170 lab=PC}
C {devices/lab_pin.sym} 3250 1190 0 1 {name=l171 lab=VDDA}
C {devices/lab_pin.sym} 3310 1260 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 0 0 0 {name=MNP0
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 -70 0 1 {name=l173 lab=PB}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l174 lab=NB}
C {devices/lab_pin.sym} 3840 70 0 1 {name=l175 lab=PBN1}
C {devices/lab_pin.sym} 3900 0 0 1 {name=l176 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 180 0 0 {name=MNP1
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 110 0 1 {name=l177 lab=PBN1}
C {devices/lab_pin.sym} 3760 180 0 0 {name=l178 lab=NB}
C {devices/lab_pin.sym} 3840 250 0 1 {name=l179 lab=PBN2}
C {devices/lab_pin.sym} 3900 180 0 1 {name=l180 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 360 0 0 {name=MNP2
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 290 0 1 {name=l181 lab=PBN2}
C {devices/lab_pin.sym} 3760 360 0 0 {name=l182 lab=NB}
C {devices/lab_pin.sym} 3840 430 0 1 {name=l183 lab=PBN3}
C {devices/lab_pin.sym} 3900 360 0 1 {name=l184 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 540 0 0 {name=MNP3
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 470 0 1 {name=l185 lab=PBN3}
C {devices/lab_pin.sym} 3760 540 0 0 {name=l186 lab=NB}
C {devices/lab_pin.sym} 3840 610 0 1 {name=l187 lab=PBN4}
C {devices/lab_pin.sym} 3900 540 0 1 {name=l188 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 720 0 0 {name=MNP4
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 650 0 1 {name=l189 lab=PBN4}
C {devices/lab_pin.sym} 3760 720 0 0 {name=l190 lab=NB}
C {devices/lab_pin.sym} 3840 790 0 1 {name=l191 lab=PBN5}
C {devices/lab_pin.sym} 3900 720 0 1 {name=l192 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 900 0 0 {name=MNP5
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 830 0 1 {name=l193 lab=PBN5}
C {devices/lab_pin.sym} 3760 900 0 0 {name=l194 lab=NB}
C {devices/lab_pin.sym} 3840 970 0 1 {name=l195 lab=PBN6}
C {devices/lab_pin.sym} 3900 900 0 1 {name=l196 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1080 0 0 {name=MNP6
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 1010 0 1 {name=l197 lab=PBN6}
C {devices/lab_pin.sym} 3760 1080 0 0 {name=l198 lab=NB}
C {devices/lab_pin.sym} 3840 1150 0 1 {name=l199 lab=PBN7}
C {devices/lab_pin.sym} 3900 1080 0 1 {name=l200 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1260 0 0 {name=MNP7
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 1190 0 1 {name=l201 lab=PBN7}
C {devices/lab_pin.sym} 3760 1260 0 0 {name=l202 lab=NB}
C {devices/lab_pin.sym} 3840 1330 0 1 {name=l203 lab=PBN8}
C {devices/lab_pin.sym} 3900 1260 0 1 {name=l204 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4410 0 0 0 {name=MNP8
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 -70 0 1 {name=l205 lab=PBN8}
C {devices/lab_pin.sym} 4350 0 0 0 {name=l206 lab=NB}
C {devices/lab_pin.sym} 4430 70 0 1 {name=l207 lab=PBN9}
C {devices/lab_pin.sym} 4490 0 0 1 {name=l208 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4410 180 0 0 {name=MNP9
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 110 0 1 {name=l209 lab=PBN9}
C {devices/lab_pin.sym} 4350 180 0 0 {name=l210 lab=NB}
C {devices/lab_pin.sym} 4430 250 0 1 {name=l211 lab=VSSA}
C {devices/lab_pin.sym} 4490 180 0 1 {name=l212 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4410 360 0 0 {name=MPP0
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 430 0 1 {name=l213 lab=PBP1}
C {devices/lab_pin.sym} 4350 360 0 0 {name=l214 lab=PB}
C {devices/lab_pin.sym} 4430 290 0 1 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 4490 360 0 1 {name=l216 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4410 540 0 0 {name=MPP1
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 610 0 1 {name=l217 lab=PBP2}
C {devices/lab_pin.sym} 4350 540 0 0 {name=l218 lab=PB}
C {devices/lab_pin.sym} 4430 470 0 1 {name=l219 lab=PBP1}
C {devices/lab_pin.sym} 4490 540 0 1 {name=l220 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4410 720 0 0 {name=MPP2
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 790 0 1 {name=l221 lab=PBP3}
C {devices/lab_pin.sym} 4350 720 0 0 {name=l222 lab=PB}
C {devices/lab_pin.sym} 4430 650 0 1 {name=l223 lab=PBP2}
C {devices/lab_pin.sym} 4490 720 0 1 {name=l224 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4410 900 0 0 {name=MPP3
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 970 0 1 {name=l225 lab=PBP4}
C {devices/lab_pin.sym} 4350 900 0 0 {name=l226 lab=PB}
C {devices/lab_pin.sym} 4430 830 0 1 {name=l227 lab=PBP3}
C {devices/lab_pin.sym} 4490 900 0 1 {name=l228 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4410 1080 0 0 {name=MPP4
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 1150 0 1 {name=l229 lab=PBP5}
C {devices/lab_pin.sym} 4350 1080 0 0 {name=l230 lab=PB}
C {devices/lab_pin.sym} 4430 1010 0 1 {name=l231 lab=PBP4}
C {devices/lab_pin.sym} 4490 1080 0 1 {name=l232 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4410 1260 0 0 {name=MPP5
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4430 1330 0 1 {name=l233 lab=PBP6}
C {devices/lab_pin.sym} 4350 1260 0 0 {name=l234 lab=PB}
C {devices/lab_pin.sym} 4430 1190 0 1 {name=l235 lab=PBP5}
C {devices/lab_pin.sym} 4490 1260 0 1 {name=l236 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 0 0 0 {name=MPP6
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 70 0 1 {name=l237 lab=PBP7}
C {devices/lab_pin.sym} 4950 0 0 0 {name=l238 lab=PB}
C {devices/lab_pin.sym} 5030 -70 0 1 {name=l239 lab=PBP6}
C {devices/lab_pin.sym} 5090 0 0 1 {name=l240 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 180 0 0 {name=MPP7
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 250 0 1 {name=l241 lab=PBP8}
C {devices/lab_pin.sym} 4950 180 0 0 {name=l242 lab=PB}
C {devices/lab_pin.sym} 5030 110 0 1 {name=l243 lab=PBP7}
C {devices/lab_pin.sym} 5090 180 0 1 {name=l244 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 360 0 0 {name=MPP8
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 430 0 1 {name=l245 lab=PBP9}
C {devices/lab_pin.sym} 4950 360 0 0 {name=l246 lab=PB}
C {devices/lab_pin.sym} 5030 290 0 1 {name=l247 lab=PBP8}
C {devices/lab_pin.sym} 5090 360 0 1 {name=l248 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 540 0 0 {name=MPP9
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 610 0 1 {name=l249 lab=PBP10}
C {devices/lab_pin.sym} 4950 540 0 0 {name=l250 lab=PB}
C {devices/lab_pin.sym} 5030 470 0 1 {name=l251 lab=PBP9}
C {devices/lab_pin.sym} 5090 540 0 1 {name=l252 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 720 0 0 {name=MPP10
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 790 0 1 {name=l253 lab=PBP11}
C {devices/lab_pin.sym} 4950 720 0 0 {name=l254 lab=PB}
C {devices/lab_pin.sym} 5030 650 0 1 {name=l255 lab=PBP10}
C {devices/lab_pin.sym} 5090 720 0 1 {name=l256 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 900 0 0 {name=MPP11
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 970 0 1 {name=l257 lab=PBP12}
C {devices/lab_pin.sym} 4950 900 0 0 {name=l258 lab=PB}
C {devices/lab_pin.sym} 5030 830 0 1 {name=l259 lab=PBP11}
C {devices/lab_pin.sym} 5090 900 0 1 {name=l260 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 1080 0 0 {name=MPP12
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 1150 0 1 {name=l261 lab=PBP13}
C {devices/lab_pin.sym} 4950 1080 0 0 {name=l262 lab=PB}
C {devices/lab_pin.sym} 5030 1010 0 1 {name=l263 lab=PBP12}
C {devices/lab_pin.sym} 5090 1080 0 1 {name=l264 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5010 1260 0 0 {name=MPP13
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5030 1330 0 1 {name=l265 lab=PB}
C {devices/lab_pin.sym} 4950 1260 0 0 {name=l266 lab=PB}
C {devices/lab_pin.sym} 5030 1190 0 1 {name=l267 lab=PBP13}
C {devices/lab_pin.sym} 5090 1260 0 1 {name=l268 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 0 0 0 {name=MNQ0
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 -70 0 1 {name=l269 lab=PC}
C {devices/lab_pin.sym} 5400 0 0 0 {name=l270 lab=NB}
C {devices/lab_pin.sym} 5480 70 0 1 {name=l271 lab=PCN1}
C {devices/lab_pin.sym} 5540 0 0 1 {name=l272 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 180 0 0 {name=MNQ1
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 110 0 1 {name=l273 lab=PCN1}
C {devices/lab_pin.sym} 5400 180 0 0 {name=l274 lab=NB}
C {devices/lab_pin.sym} 5480 250 0 1 {name=l275 lab=PCN2}
C {devices/lab_pin.sym} 5540 180 0 1 {name=l276 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 360 0 0 {name=MNQ2
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 290 0 1 {name=l277 lab=PCN2}
C {devices/lab_pin.sym} 5400 360 0 0 {name=l278 lab=NB}
C {devices/lab_pin.sym} 5480 430 0 1 {name=l279 lab=PCN3}
C {devices/lab_pin.sym} 5540 360 0 1 {name=l280 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 540 0 0 {name=MNQ3
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 470 0 1 {name=l281 lab=PCN3}
C {devices/lab_pin.sym} 5400 540 0 0 {name=l282 lab=NB}
C {devices/lab_pin.sym} 5480 610 0 1 {name=l283 lab=PCN4}
C {devices/lab_pin.sym} 5540 540 0 1 {name=l284 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 720 0 0 {name=MNQ4
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 650 0 1 {name=l285 lab=PCN4}
C {devices/lab_pin.sym} 5400 720 0 0 {name=l286 lab=NB}
C {devices/lab_pin.sym} 5480 790 0 1 {name=l287 lab=PCN5}
C {devices/lab_pin.sym} 5540 720 0 1 {name=l288 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 900 0 0 {name=MNQ5
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 830 0 1 {name=l289 lab=PCN5}
C {devices/lab_pin.sym} 5400 900 0 0 {name=l290 lab=NB}
C {devices/lab_pin.sym} 5480 970 0 1 {name=l291 lab=PCN6}
C {devices/lab_pin.sym} 5540 900 0 1 {name=l292 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 1080 0 0 {name=MNQ6
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 1010 0 1 {name=l293 lab=PCN6}
C {devices/lab_pin.sym} 5400 1080 0 0 {name=l294 lab=NB}
C {devices/lab_pin.sym} 5480 1150 0 1 {name=l295 lab=PCN7}
C {devices/lab_pin.sym} 5540 1080 0 1 {name=l296 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5460 1260 0 0 {name=MNQ7
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5480 1190 0 1 {name=l297 lab=PCN7}
C {devices/lab_pin.sym} 5400 1260 0 0 {name=l298 lab=NB}
C {devices/lab_pin.sym} 5480 1330 0 1 {name=l299 lab=PCN8}
C {devices/lab_pin.sym} 5540 1260 0 1 {name=l300 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6050 0 0 0 {name=MNQ8
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6070 -70 0 1 {name=l301 lab=PCN8}
C {devices/lab_pin.sym} 5990 0 0 0 {name=l302 lab=NB}
C {devices/lab_pin.sym} 6070 70 0 1 {name=l303 lab=PCN9}
C {devices/lab_pin.sym} 6130 0 0 1 {name=l304 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6050 180 0 0 {name=MNQ9
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6070 110 0 1 {name=l305 lab=PCN9}
C {devices/lab_pin.sym} 5990 180 0 0 {name=l306 lab=NB}
C {devices/lab_pin.sym} 6070 250 0 1 {name=l307 lab=VSSA}
C {devices/lab_pin.sym} 6130 180 0 1 {name=l308 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 6050 360 0 0 {name=MPQ
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6070 430 0 1 {name=l309 lab=PC}
C {devices/lab_pin.sym} 5990 360 0 0 {name=l310 lab=PC}
C {devices/lab_pin.sym} 6070 290 0 1 {name=l311 lab=VDDA}
C {devices/lab_pin.sym} 6130 360 0 1 {name=l312 lab=VDDA}
