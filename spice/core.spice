* core: test mux, preamplifier, latch and power control; drawn as one layout
.subckt core VDDA VSSA VDDD VSSD NB PB NC PC CLK TEST COL RAMP TPA TPB LP LN
Xmux VDDD VSSD TEST COL RAMP TPA TPB INP INN testmux
Xpre VDDA VSSA INP INN NB PB NC PC EN ENB OP ON preamp
Xlat VDDD VSSD CLKI OP ON LP LN latch
Xapc VDDD VSSD CLK LP LN CLKI EN ENB apc
* NO ESTIMATED WIRE LOADS: THE CORE IS DRAWN, AND ITS RUNS TAKE MAGIC'S WIRING
.ends core
