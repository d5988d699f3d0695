* settling: the preamplifier's differential current after EN rises, latch nodes held, at cm 0, 0.5 and 1 (design aid)
* EN is high from the operating point, falls at 5 ns and rises again at 100 ns, as in a cycle whose outputs split
* 5 ns after the edge. t50 and t90 run from the EN edge to 50 and 90 % of the differential current 25 to 30 ns later;
* qcm is the common-mode charge taken from OP and ON from the edge to t50, the charge that reaches the latch nodes
* before the pairs deliver half their signal.
.param vdd=1.8 cm=0 d=2m
.param vcm={0.05 + cm * (vdd - 0.1)}
.include preamp_held.inc
vc cm 0 {vcm}
vd d 0 {d}

.control
set num_threads=1
alterparam toff = 5n
alterparam ton = 100n
set t50_worst = 0
set t90_worst = 0
set qcm_worst = 0
foreach position 0 0.5 1
  alterparam cm = $position
  reset
  save i(vop) i(von)
  tran 10p 130n 0 20p
* POSITIVE WHEN OP, WHICH SETS Q HIGH, TAKES MORE; COMMON MODE AS TAKEN FROM BOTH LATCH NODES
  let idiff = i(von) - i(vop)
  let icm = -(i(vop) + i(von))
  meas tran ifinal avg idiff from=125n to=130n
  let h50 = 0.5 * ifinal
  let h90 = 0.9 * ifinal
  meas tran t50 when idiff=h50 rise=1 from=100.05n
  meas tran t90 when idiff=h90 rise=1 from=100.05n
  meas tran qcm integ icm from=100.05n to=$&t50
  let t50_ns = 1e9 * (t50 - 100.05n)
  let t90_ns = 1e9 * (t90 - 100.05n)
  let qcm_fc = 1e15 * qcm
  let idiff_na = 1e9 * ifinal
  echo settling at cm position $position
  print t50_ns t90_ns qcm_fc idiff_na
  if t50_ns > $t50_worst
    set t50_worst = "$&t50_ns"
  end
  if t90_ns > $t90_worst
    set t90_worst = "$&t90_ns"
  end
  if qcm_fc > $qcm_worst
    set qcm_worst = "$&qcm_fc"
  end
  destroy all
end
let t50_ns = $t50_worst
let t90_ns = $t90_worst
let qcm_fc = $qcm_worst
print t50_ns t90_ns qcm_fc
.endc
.end
