* handover: the preamplifier's differential current at 1 mV across the common-mode range
.param vdd=1.8
.include preamp_held.inc

* COMMON MODE AND DIFFERENCE
vc cm 0 0.9
vd d 0 1m

.control
save v(vdda) v(cm) i(vop) i(von)
op
let vtop = v(vdda) - 0.05
dc vc 0.05 $&vtop 0.02
* POSITIVE WHEN OP, WHICH SETS Q HIGH, TAKES MORE
let idiff_na = 1e9 * (i(von) - i(vop))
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
