* Bisection of vd over centre +- span in halvings steps, each run $tstop long with the decision read at
* $tread; sets trip, counts in unresolved the steps whose decision had not split, and clears inrange
* when the trip point lies in the outermost step.
* A decision not split when Q is read has its input in the latch's metastable band, microvolts from the
* trip point: either half holds the trip point at its edge, so Q (still the last decision) picks one and
* the search closes on it all the same.
* The search state is kept in vectors of the const plot, set only after each run's plot is destroyed:
* ngspice fixes a variable in a loop's head when the enclosing loop is first read.
let lo = centre - span
let hi = centre + span
let k = 0
while k < halvings
  let mid = (lo + hi) / 2
  set try = "$&mid"
  alterparam vd = $try
  reset
  save v(q) v(qb) v(vddd) v(xdut.lp) v(xdut.ln)
  tran 0.2n $tstop 0 2n
  meas tran supply find v(vddd) at=$tread
  meas tran qend find v(q) at=$tread
  meas tran qbend find v(qb) at=$tread
  meas tran lpend find v(xdut.lp) at=$tread
  meas tran lnend find v(xdut.ln) at=$tread
  set above = 0
  if qend > qbend
    set above = 1
  end
  set split = 1
  if abs(lpend - lnend) < supply / 2
    set split = 0
  end
  destroy all
  if $split < 1
    let unresolved = unresolved + 1
  end
  if $above > 0
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end

* OUTERMOST STEP
let trip = (lo + hi) / 2
let bin = span
let j = 0
while j < halvings
  let bin = bin / 2
  let j = j + 1
end
if abs(trip - centre) > span - 1.5 * bin
  echo "Error: the trip point lies outside the search range"
  set inrange = 0
end
