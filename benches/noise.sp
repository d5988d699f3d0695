* noise: input-referred noise of the preamplifier in evaluation, an estimate from .noise
* AN ESTIMATE: ngspice has no periodic noise, so the preamplifier sits at its evaluation operating
* point with the latch nodes held, and the noise of its differential output current is integrated
* up to 1/(2 x 3 ns), the noise bandwidth of a 3 ns integration, then referred to the input by the
* low-frequency transconductance. Left out: the latch's own noise, the test mux and source
* resistors, the switching transient, and noise folded by the clock. From 40 kHz up: slower noise
* reads as offset within one 256-clock tally.
.param vdd=1.8 cm=0.5
.param vcm={0.05 + cm * (vdd - 0.1)}
.include preamp_held.inc

* COMMON MODE AND DIFFERENCE
vc cm 0 {vcm}
vd d 0 dc 0 ac 1

* DIFFERENTIAL OUTPUT CURRENT AS A VOLTAGE, 1 V PER A
hout iout 0 vop 1
hsub isub 0 von 1

* SPARSE SOLVER: KLU BREAKS .NOISE
.options sparse

.control
* TRANSCONDUCTANCE AT 1 KHZ
ac lin 1 1k 1k
let gm = mag(v(iout) - v(isub))
set gmv = "$&gm"
* OUTPUT NOISE CURRENT, 40 KHZ TO 1/(2 x 3 NS)
let fmax = 1 / (2 * 3n)
noise v(iout, isub) vd dec 20 40k $&fmax
setplot noise2
let vn_uv = 1e6 * onoise_total / $gmv
print vn_uv
.endc
.end
