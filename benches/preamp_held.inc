* The preamplifier in evaluation with its latch nodes held: the deck drives the common mode cm and the difference d.
* The preamplifier alone is a study of its schematic: its subcircuit and the bias cell's come from the configuration's
* leaves, and the core's netlist only lets the deck stand alone.
.include ../build/netlist/core.spice
.param vhold={vdd - 0.3}

* SUPPLIES AND BIAS, EACH ON ITS OWN SOURCE
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias 0 {vdd}
ibias vbias ibias 0.5u
xbias vdda vssa ibias nb pb nc pc bias

* EVALUATION: EN HIGH, ENB LOW; a deck may step them with the parameters toff and ton (EN low from toff to ton),
* which by default lie beyond any run
.param toff=1 ton=2
ven en 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.1n} 0 {ton} 0 {ton + 0.1n} {vdd})
venb enb 0 pwl(0 0 {toff} 0 {toff + 0.1n} {vdd} {ton} {vdd} {ton + 0.1n} 0)

* INPUTS: THE DIFFERENCE SPLIT ABOUT THE COMMON MODE BY NOISELESS GAINS
einp inp cm d 0 0.5
einn inn cm d 0 -0.5

* PREAMPLIFIER, LATCH NODES HELD
xpre vdda vssa inp inn nb pb nc pc en enb op on preamp
vop op 0 {vhold}
von on 0 {vhold}
