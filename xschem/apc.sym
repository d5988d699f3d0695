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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSSD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=LP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=LN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=CLKI dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=EN dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ENB dir=out}
T {VDDD} -55 -45 0 0 0.2 0.2 {}
T {VSSD} -55 -25 0 0 0.2 0.2 {}
T {CLK} -55 -5 0 0 0.2 0.2 {}
T {LP} -55 15 0 0 0.2 0.2 {}
T {LN} -55 35 0 0 0.2 0.2 {}
T {CLKI} 55 -45 0 1 0.2 0.2 {}
T {EN} 55 -25 0 1 0.2 0.2 {}
T {ENB} 55 -5 0 1 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
