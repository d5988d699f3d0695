* handover: the preamplifier's differential current at 1 mV across the common-mode range
.param vdd=1.8
.param vhold={vdd - 0.3}

* SUPPLIES AND BIAS, EACH ON ITS OWN SOURCE
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias 0 {vdd}
ibias vbias ibias 0.5u
xbias vdda vssa ibias nb pb bias

* EVALUATION: EN HIGH, ENB LOW
ven en 0 {vdd}
venb enb 0 0

* INPUTS: +1 MV ABOUT THE SWEPT COMMON MODE
vc cm 0 0.9
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
vd d 0 1m

* PREAMPLIFIER, LATCH NODES HELD
xpre vdda vssa inp inn nb pb en enb op on preamp
vop op 0 {vhold}
von on 0 {vhold}

.control
save v(vdda) v(cm) i(vop) i(von)
op
let vtop = v(vdda) - 0.05
dc vc 0.05 $&vtop 0.02
* POSITIVE WHEN ON, WHICH SETS Q HIGH, TAKES MORE
let idiff_na = 1e9 * (i(vop) - i(von))
let cm_v = v(cm)
setscale cm_v
set wr_singlescale
set wr_vecnames
wrdata handover.dat idiff_na
let gm_min_na = vecmin(idiff_na)
let gm_ratio = gm_min_na / vecmax(idiff_na)
let cm_at_min_v = vecmax(cm_v * (idiff_na eq gm_min_na))
print gm_ratio gm_min_na cm_at_min_v
.endc
.end
