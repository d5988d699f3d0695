* The noise estimate's circuit and analysis, shared by the noise bench and the model's block runs.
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
