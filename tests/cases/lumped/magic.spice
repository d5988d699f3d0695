* core in the form of Magic's extraction: the stage's pull-down in two fingers, the second with drain and
* source swapped; the two pull-ups in two equal fingers; a shorted dummy on the ground rail and
* one on the stage's inner net; a capacitor to a layout-only net
.subckt core VDDD VSSD A Y
X0 xs_x A VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=2.6 w=1 l=0.15
X1 VSSD A xs_x VSSD sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.1 ps=1.2 w=1 l=0.15
X2 xs_x A VDDD VDDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=2 as=0.6 ps=3 w=2 l=0.15
X3 VDDD A xs_x VDDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.8 ps=4 w=2 l=0.15
X4 mid xs_x VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X5 VSSD xs_x mid VSSD sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.3 ps=3 w=1 l=0.15
X6 mid xs_x VDDD VDDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.25 ps=1.5 w=1 l=0.15
X7 Y mid VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.07 pd=1.1 as=0.09 ps=1.2 w=0.42 l=0.15
X8 VSSD VSSD VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=2 ps=9 w=1 l=0.15
X9 xs_x VDDD xs_x VDDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.7 ps=4 w=1 l=0.15
Cw0 xs_x VSSD 1.5e-15
Cw1 mid Y 2e-16
Cw2 A xs_x 3e-16
Cw3 a_10_20# VSSD 5e-16
.ends core
