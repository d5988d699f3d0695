* offset: trip point at the 10 MHz clock with the input held, one mismatch sample a run
.include conditions.inc
.param vdd=1.8 cm=0.5
.param vd=0

* CLOCK: TWO DECISIONS AT 10 MHZ, THE SECOND JUDGED
* The first decision from the operating point trips up to 12 mV away from the later ones (mismatch
* sample at tt, cm = 0.5), which agree from the second on: the common sources and bias lines start it from
* rest, not from the previous cycle.
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n 2)
vtest tests 0 0

* INPUTS: VCM + VD AGAINST VCM, VCM = 0.05 + CM (VDD - 0.1), HELD FROM THE OPERATING POINT ON
vcol cols 0 {0.05 + cm * (vdd - 0.1) + vd}
vramp ramps 0 {0.05 + cm * (vdd - 0.1)}
vtpa tpas 0 {0.05 + cm * (vdd - 0.1)}
vtpb tpbs 0 {0.05 + cm * (vdd - 0.1)}

.control
* BISECTION OVER +-120 MV IN 10 HALVINGS, 0.23 MV RESOLUTION; THE DRAWN CORE'S SAMPLES REACH PAST 60 MV
set range = 0.12
set steps = 10
let unresolved = 0
let lo0 = -$range
set lo = "$&lo0"
set hi = $range
repeat $steps
  let mid = ($lo + $hi) / 2
  set try = "$&mid"
  alterparam vd = $try
  reset
  save v(q) v(qb) v(vddd) v(xdut.lp) v(xdut.ln)
  tran 0.2n 160n 0 2n
  meas tran supply find v(vddd) at=159n
  meas tran qend find v(q) at=159n
  meas tran qbend find v(qb) at=159n
  meas tran lpend find v(xdut.lp) at=159n
  meas tran lnend find v(xdut.ln) at=159n
  * A DECISION NOT SPLIT 49 NS AFTER THE EDGE HAS ITS INPUT IN THE LATCH'S METASTABLE BAND, MICROVOLTS
  * FROM THE TRIP POINT: EITHER HALF HOLDS THE TRIP POINT AT ITS EDGE, SO Q (STILL THE LAST DECISION)
  * PICKS ONE AND THE SEARCH CLOSES ON IT ALL THE SAME; SUCH STEPS ARE COUNTED
  if abs(lpend - lnend) < supply / 2
    let unresolved = unresolved + 1
  end
  if qend > qbend
    set hi = "$try"
  else
    set lo = "$try"
  end
  destroy all
end

* A TRIP POINT IN THE OUTERMOST STEP OF THE RANGE IS NO FIGURE
let vos = ($lo + $hi) / 2
let vos_mv = 1000 * vos
let bin = $range
repeat $steps
  let bin = bin / 2
end
let edge = $range - 1.5 * bin
if abs(vos) > edge
  echo "Error: the trip point lies outside the search range"
else
  let unresolved_steps = unresolved
  print vos_mv unresolved_steps
end
.endc
.end
