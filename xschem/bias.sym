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
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDDA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSSA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=IBIAS dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=NB dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=PB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=NC dir=out}
B 5 77.5 37.5 82.5 42.5 {name=PC dir=out}
T {VDDA} -55 -45 0 0 0.2 0.2 {}
T {VSSA} -55 -25 0 0 0.2 0.2 {}
T {IBIAS} 55 -45 0 1 0.2 0.2 {}
T {NB} 55 -25 0 1 0.2 0.2 {}
T {PB} 55 -5 0 1 0.2 0.2 {}
T {NC} 55 15 0 1 0.2 0.2 {}
T {PC} 55 35 0 1 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
