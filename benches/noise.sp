* noise: input-referred noise of the preamplifier in evaluation, an estimate from .noise
* AN ESTIMATE: ngspice has no periodic noise, so the preamplifier sits at its evaluation operating
* point with the latch nodes held, and the noise of its differential output current is integrated
* up to 1/(2 x 3 ns), the noise bandwidth of a 3 ns integration, then referred to the input by the
* low-frequency transconductance. Left out: the latch's own noise, the test mux and source
* resistors, the switching transient, and noise folded by the clock. From 40 kHz up: slower noise
* reads as offset within one 256-clock tally.
.param vdd=1.8 cm=0.5
.include noise.inc
.end
