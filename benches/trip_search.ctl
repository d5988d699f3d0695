* Trip point by bisection after a high history over +-$range V in $steps halvings, then after a low
* history over +-$window V about the first in $wsteps halvings; sets vos and vosv, prints vos_mv,
* hyst_mv and the two trip points.
* A trip point in the outermost step of its search range is no figure: nothing is printed, so the rows that read it fail.
* The search state is kept in vectors of the const plot, set only after each run's plot is destroyed:
* ngspice fixes a variable in a loop's head when the enclosing loop is first read.
set inrange = 1
let centre = 0
let span = $range
let halvings = $steps

* BISECTION AFTER EACH HISTORY
foreach h 1 -1
  let lo = centre - span
  let hi = centre + span
  alterparam hist = $h
  let k = 0
  while k < halvings
    let mid = (lo + hi) / 2
    set try = "$&mid"
    alterparam vd = $try
    reset
    save v(q) v(qb)
    tran 0.2n 450n 0 2n
    meas tran qend find v(q) at=449n
    meas tran qbend find v(qb) at=449n
    set above = 0
    if qend > qbend
      set above = 1
    end
    destroy all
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
  if $h > 0
    set triphigh = "$&trip"
    let centre = trip
    let span = $window
    let halvings = $wsteps
  else
    set triplow = "$&trip"
  end
end
let vos = ($triphigh + $triplow) / 2
let vos_mv = 1000 * vos
let hyst_mv = 1000 * ($triphigh - $triplow)
let trip_after_high_mv = 1000 * $triphigh
let trip_after_low_mv = 1000 * $triplow
set vosv = "$&vos"
if $inrange > 0
  print vos_mv hyst_mv trip_after_high_mv trip_after_low_mv
end
