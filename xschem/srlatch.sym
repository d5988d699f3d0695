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
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSSD dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=LP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=LN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=QB dir=out}
T {VDDD} -55 -35 0 0 0.2 0.2 {}
T {VSSD} -55 -15 0 0 0.2 0.2 {}
T {LP} -55 5 0 0 0.2 0.2 {}
T {LN} -55 25 0 0 0.2 0.2 {}
T {Q} 55 -35 0 1 0.2 0.2 {}
T {QB} 55 -15 0 1 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}
