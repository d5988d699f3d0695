# Floorplan of the core, revision 3 (planned, not drawn yet)

The schematic's estimated wire loads (spice/core.spice for the nets between leaves, each leaf file
for its internal nets) are taken from this plan. Lengths are planned, not measured; each load is
0.12 fF per um of li1 or met1 with its fringe, rounded up.

One block of about 50 um x 50 um (target 2,500 um2), mirror-symmetric about one vertical axis.

    +-------------------------------------------------+  VDDD
    |  SR latch inputs      detectors  LP | LN        |
    |  power control (APC) on the axis: CLK -> CLKI,  |
    |  NAND3 -> ENB, inverter -> EN                   |
    |  latch: cross-coupled pairs and trigger,        |
    |  mirrored about the axis, right above D1 | D2   |
    |-------------------- guard ring -----------------|  VSSD / VDDA
    |  PMOS sources (F1 | F2), interdigitated, dummies|
    |  PMOS cascodes G1 | G2, PMOS pair on SP (axis)  |
    |  NMOS pair on SN (axis), common-centroid        |
    |  NMOS cascodes S1 -> D1 | S2 -> D2, switches    |
    |  NMOS sinks (S1 | S2), interdigitated, dummies  |
    |  test mux at the bottom edge: INP, INN up axis  |
    +-------------------------------------------------+  VSSA

| net | route | length | estimate |
|---|---|---|---|
| INP, INN | test mux up the axis to the pair gates | 40 um | 5 fF each |
| EN | drop on the axis, then across the switch row | 50 um | 6 fF |
| ENB | drop on the axis to the PMOS switches | 30 um | 4 fF |
| OP, ON | mirrored drops, cascode outputs to the latch | 15 um | 2 fF each |
| CLKI | clock buffer to the latch and the NAND3 | 20 um | 2.5 fF |
| LP, LN | detectors to the SR latch and the NAND3 | 25 um | 3 fF each |
| NB, PB, NC, PC | bias lines from the bias cell | 80 um | 10 fF each |
| SP, SN | common sources inside the pair, switch abutted | 5 um | 1 fF each |
| S1, S2, F1, F2 | summing and fold nodes inside their rows | 15 um | 2 fF each |
| G1, G2, D1, D2 | cascode nodes, abutted | 5 um | 0.5 fF each |
| latch and trigger internal nodes | inside the latch | 5 um | 0.5 to 1 fF each |
