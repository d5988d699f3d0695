v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 80 -90 60 -90 {}
L 4 80 -70 60 -70 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VDDA dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSSA dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INP dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INN dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=NB dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=PB dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=NC dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=PC dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=EN dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=ENB dir=in}
B 5 77.5 -92.5 82.5 -87.5 {name=OP dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=ON dir=out}
T {VDDA} -55 -95 0 0 0.2 0.2 {}
T {VSSA} -55 -75 0 0 0.2 0.2 {}
T {INP} -55 -55 0 0 0.2 0.2 {}
T {INN} -55 -35 0 0 0.2 0.2 {}
T {NB} -55 -15 0 0 0.2 0.2 {}
T {PB} -55 5 0 0 0.2 0.2 {}
T {NC} -55 25 0 0 0.2 0.2 {}
T {PC} -55 45 0 0 0.2 0.2 {}
T {EN} -55 65 0 0 0.2 0.2 {}
T {ENB} -55 85 0 0 0.2 0.2 {}
T {OP} 55 -95 0 1 0.2 0.2 {}
T {ON} 55 -75 0 1 0.2 0.2 {}
T {@symname} -60 -135 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.2 0.2 {}
