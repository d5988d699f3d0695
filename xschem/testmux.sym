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
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 80 -50 60 -50 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
L 4 80 50 60 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSSD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TEST dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=COL dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=RAMP dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=TPA dir=out}
B 5 77.5 7.5 82.5 12.5 {name=TPB dir=out}
B 5 77.5 27.5 82.5 32.5 {name=INP dir=out}
B 5 77.5 47.5 82.5 52.5 {name=INN dir=out}
T {VDDD} -55 -55 0 0 0.2 0.2 {}
T {VSSD} -55 -35 0 0 0.2 0.2 {}
T {TEST} -55 -15 0 0 0.2 0.2 {}
T {COL} 55 -55 0 1 0.2 0.2 {}
T {RAMP} 55 -35 0 1 0.2 0.2 {}
T {TPA} 55 -15 0 1 0.2 0.2 {}
T {TPB} 55 5 0 1 0.2 0.2 {}
T {INP} 55 25 0 1 0.2 0.2 {}
T {INN} 55 45 0 1 0.2 0.2 {}
T {@symname} -60 -95 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
