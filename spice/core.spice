* core: test mux, preamplifier, latch and power control; drawn as one layout
.subckt core VDDA VSSA VDDD VSSD NB PB NC PC CLK TEST COL RAMP TPA TPB LP LN
Xmux VDDD VSSD TEST COL RAMP TPA TPB INP INN testmux
Xpre VDDA VSSA INP INN NB PB NC PC EN ENB OP ON preamp
Xlat VDDD VSSD CLKI OP ON LP LN latch
Xapc VDDD VSSD CLK LP LN CLKI EN ENB apc
* ESTIMATED WIRE LOADS
Cinp INP VSSA 5f
Cinn INN VSSA 5f
Cen EN VSSD 5f
Cenb ENB VSSD 5f
Cop OP VSSD 2f
Con ON VSSD 2f
Cclki CLKI VSSD 3f
.ends core
