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
* ONE PAIR ALONE AT EACH END OF THE RANGE; THE SMALLEST CURRENT AGAINST THE SMALLER OF THE TWO
let gm_min_na = vecmin(idiff_na)
let cm_at_min_v = vecmax(cm_v * (idiff_na eq gm_min_na))
let last = length(idiff_na) - 1
let one_pair_na = idiff_na[0]
if idiff_na[last] < one_pair_na
  let one_pair_na = idiff_na[last]
end
let gm_ratio = gm_min_na / one_pair_na
let both_ratio = gm_min_na / vecmax(idiff_na)
print gm_ratio gm_min_na one_pair_na cm_at_min_v both_ratio
.endc
.end
