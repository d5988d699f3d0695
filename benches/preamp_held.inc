* The preamplifier in evaluation with its latch nodes held: the deck drives the common mode cm and the difference d.
* The preamplifier alone is a study of its schematic: the configuration lists the drawn core whole, so
* its subcircuit comes from the core's netlist for LVS, which holds the leaves.
.include ../build/netlist/core.spice
.param vhold={vdd - 0.3}

* SUPPLIES AND BIAS, EACH ON ITS OWN SOURCE
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias 0 {vdd}
ibias vbias ibias 0.5u
xbias vdda vssa ibias nb pb nc pc bias

* EVALUATION: EN HIGH, ENB LOW
ven en 0 {vdd}
venb enb 0 0

* INPUTS: THE DIFFERENCE SPLIT ABOUT THE COMMON MODE BY NOISELESS GAINS
einp inp cm d 0 0.5
einn inn cm d 0 -0.5

* PREAMPLIFIER, LATCH NODES HELD
xpre vdda vssa inp inn nb pb nc pc en enb op on preamp
vop op 0 {vhold}
von on 0 {vhold}
