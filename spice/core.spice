* core: test mux, preamplifier, latch and power control; one block in the floorplan of
* doc/floorplan.md. Until revision 3 is drawn, the whole circuit runs these leaves from their
* schematics with the floorplan's estimated wire loads below (nets between leaves); each leaf file
* carries the estimates of its own internal nets
.subckt core VDDA VSSA VDDD VSSD NB PB NC PC CLK TEST COL RAMP TPA TPB LP LN
Xmux VDDD VSSD TEST COL RAMP TPA TPB INP INN testmux
Xpre VDDA VSSA INP INN NB PB NC PC EN ENB OP ON preamp
Xlat VDDD VSSD CLKI OP ON LP LN latch
Xapc VDDD VSSD CLK LP LN CLKI EN ENB apc
* ESTIMATED WIRE LOADS (0.12 fF/um of li1 or met1 with fringe, lengths of doc/floorplan.md)
* test mux outputs up the axis to the pair gates, 40 um each
Cinp INP VSSA 5f
Cinn INN VSSA 5f
* EN: drop from the power control on the axis, 15 um, then across the switch row, 35 um
Cen EN VSSD 6f
* ENB: drop on the axis to the PMOS tail switch and the row of PMOS switches, 30 um
Cenb ENB VSSD 4f
* OP and ON: mirrored drops from the cascode outputs up to the latch, 15 um each
Cop OP VSSD 2f
Con ON VSSD 2f
* CLKI: clock buffer to the latch's reset devices and the power control's gate, 20 um
Cclki CLKI VSSD 2.5f
.ends core
