v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Gate on-resistance at ss_cold, 1.62 V -40 C (gate study on these sizes): 2.5 kOhm at 0.81 V, 34 kOhm at worst, 0.97 V.} 0 -265 0 0 0.5 0.5 {}
T {Test-pin off-state leakage at ff_hot, 1.98 V 85 C (testleak bench, schematic): 0.30 nA at worst, either TEST state.} 0 -235 0 0 0.5 0.5 {}
T {Typed out by scripts/typeout_xschem.py from blocks/testmux.spice.} 0 -205 0 0 0.3 0.3 {layer=8}
T {Generated file: edit blocks/testmux.spice and type out again.} 0 -185 0 0 0.3 0.3 {layer=8}
T {TEST INVERTER} 320 -125 0 0 0.4 0.4 {layer=4}
T {drives 18 um2 of gate on TESTB;} 560 -30 0 0 0.3 0.3 {}
T {TEST moves only in reset} 560 -10 0 0 0.3 0.3 {}
T {twice the NMOS width for equal} 560 150 0 0 0.3 0.3 {}
T {edges; L=0.25 for ff_hot leakage} 560 170 0 0 0.3 0.3 {}
T {NORMAL PATH} 960 -125 0 0 0.4 0.4 {layer=4}
T {lvt: a tenth of the resistance} 1200 -30 0 0 0.3 0.3 {}
T {of nfet_01v8 at mid-rail at} 1200 -10 0 0 0.3 0.3 {}
T {ss_cold; 6 um sets 2.5 kOhm} 1200 10 0 0 0.3 0.3 {}
T {there and leaks 0.23 nA at} 1200 30 0 0 0.3 0.3 {}
T {ff_hot; drain on INP for the} 1200 50 0 0 0.3 0.3 {}
T {smaller diffusion} 1200 70 0 0 0.3 0.3 {}
T {carries from 1 V up, where the} 1200 150 0 0 0.3 0.3 {}
T {NMOS stops; lvt leaks 0.4 uA/um} 1200 170 0 0 0.3 0.3 {}
T {at ff_hot; 1 um fingers give} 1200 190 0 0 0.3 0.3 {}
T {most conduction per leakage} 1200 210 0 0 0.3 0.3 {}
T {matched to the COL gate} 1200 330 0 0 0.3 0.3 {}
T {matched to the COL gate} 1200 510 0 0 0.3 0.3 {}
T {TEST PATH} 1590 -125 0 0 0.4 0.4 {layer=4}
T {same as the normal path so test} 1830 -30 0 0 0.3 0.3 {}
T {mode sees its offset} 1830 -10 0 0 0.3 0.3 {}
T {same as the normal path} 1830 150 0 0 0.3 0.3 {}
T {same as the normal path} 1830 330 0 0 0.3 0.3 {}
T {same as the normal path} 1830 510 0 0 0.3 0.3 {}
N 400 -30 400 -70 {lab=TESTB}
N 360 0 320 0 {lab=TEST}
N 400 30 400 70 {lab=VSSD}
N 400 0 460 0 {lab=VSSD}
N 400 210 400 250 {lab=TESTB}
N 360 180 320 180 {lab=TEST}
N 400 150 400 110 {lab=VDDD}
N 400 180 460 180 {lab=VDDD}
N 1040 -30 1040 -70 {lab=INP}
N 1000 0 960 0 {lab=TESTB}
N 1040 30 1040 70 {lab=COL}
N 1040 0 1100 0 {lab=VSSD}
N 1040 210 1040 250 {lab=INP}
N 1000 180 960 180 {lab=TEST}
N 1040 150 1040 110 {lab=COL}
N 1040 180 1100 180 {lab=VDDD}
N 1040 330 1040 290 {lab=INN}
N 1000 360 960 360 {lab=TESTB}
N 1040 390 1040 430 {lab=RAMP}
N 1040 360 1100 360 {lab=VSSD}
N 1040 570 1040 610 {lab=INN}
N 1000 540 960 540 {lab=TEST}
N 1040 510 1040 470 {lab=RAMP}
N 1040 540 1100 540 {lab=VDDD}
N 1670 -30 1670 -70 {lab=INP}
N 1630 0 1590 0 {lab=TEST}
N 1670 30 1670 70 {lab=TPA}
N 1670 0 1730 0 {lab=VSSD}
N 1670 210 1670 250 {lab=INP}
N 1630 180 1590 180 {lab=TESTB}
N 1670 150 1670 110 {lab=TPA}
N 1670 180 1730 180 {lab=VDDD}
N 1670 330 1670 290 {lab=INN}
N 1630 360 1590 360 {lab=TEST}
N 1670 390 1670 430 {lab=TPB}
N 1670 360 1730 360 {lab=VSSD}
N 1670 570 1670 610 {lab=INN}
N 1630 540 1590 540 {lab=TESTB}
N 1670 510 1670 470 {lab=TPB}
N 1670 540 1730 540 {lab=VDDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=TEST}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=COL}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=RAMP}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=TPA}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=TPB}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=INP}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MIN
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l1 lab=TESTB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l2 lab=TEST}
C {devices/lab_pin.sym} 400 70 0 1 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 380 180 0 0 {name=MIP
W=1.68
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 250 0 1 {name=l5 lab=TESTB}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=TEST}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 460 180 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=MGN1
W=6
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 960 0 0 0 {name=l10 lab=TESTB}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l11 lab=COL}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 180 0 0 {name=MGP1
W=24
L=0.25
nf=24
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l13 lab=INP}
C {devices/lab_pin.sym} 960 180 0 0 {name=l14 lab=TEST}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l15 lab=COL}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 360 0 0 {name=MGN2
W=6
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l17 lab=INN}
C {devices/lab_pin.sym} 960 360 0 0 {name=l18 lab=TESTB}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l19 lab=RAMP}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 540 0 0 {name=MGP2
W=24
L=0.25
nf=24
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l21 lab=INN}
C {devices/lab_pin.sym} 960 540 0 0 {name=l22 lab=TEST}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l23 lab=RAMP}
C {devices/lab_pin.sym} 1100 540 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 0 0 0 {name=MGN3
W=6
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -70 0 1 {name=l25 lab=INP}
C {devices/lab_pin.sym} 1590 0 0 0 {name=l26 lab=TEST}
C {devices/lab_pin.sym} 1670 70 0 1 {name=l27 lab=TPA}
C {devices/lab_pin.sym} 1730 0 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 180 0 0 {name=MGP3
W=24
L=0.25
nf=24
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 250 0 1 {name=l29 lab=INP}
C {devices/lab_pin.sym} 1590 180 0 0 {name=l30 lab=TESTB}
C {devices/lab_pin.sym} 1670 110 0 1 {name=l31 lab=TPA}
C {devices/lab_pin.sym} 1730 180 0 1 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 360 0 0 {name=MGN4
W=6
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 290 0 1 {name=l33 lab=INN}
C {devices/lab_pin.sym} 1590 360 0 0 {name=l34 lab=TEST}
C {devices/lab_pin.sym} 1670 430 0 1 {name=l35 lab=TPB}
C {devices/lab_pin.sym} 1730 360 0 1 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 540 0 0 {name=MGP4
W=24
L=0.25
nf=24
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 610 0 1 {name=l37 lab=INN}
C {devices/lab_pin.sym} 1590 540 0 0 {name=l38 lab=TESTB}
C {devices/lab_pin.sym} 1670 470 0 1 {name=l39 lab=TPB}
C {devices/lab_pin.sym} 1730 540 0 1 {name=l40 lab=VDDD}
