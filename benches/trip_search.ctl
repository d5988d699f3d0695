* Trip point by bisection after a high history over +-$range V in $steps halvings, then after a low
* history over +-$window V about the first in $wsteps halvings; sets vos and vosv, prints vos_mv,
* hyst_mv and the two trip points.
* A trip point at the edge of its search range is no figure: nothing is printed, so the rows that read it fail.
set inrange = 1
set centre = 0
set span = $range
set halvings = $steps

* BISECTION AFTER EACH HISTORY
foreach h 1 -1
  let lo0 = $centre - $span
  let hi0 = $centre + $span
  set lo = "$&lo0"
  set hi = "$&hi0"
  alterparam hist = $h
  repeat $halvings
    let mid = ($lo + $hi) / 2
    set try = "$&mid"
    alterparam vd = $try
    reset
    save v(q) v(qb)
    tran 0.2n 450n 0 2n
    meas tran qend find v(q) at=449n
    meas tran qbend find v(qb) at=449n
    if qend > qbend
      set hi = "$try"
    else
      set lo = "$try"
    end
    destroy all
  end
  let trip = ($lo + $hi) / 2
  if abs(trip - $centre) > 0.996 * $span
    echo "Error: the trip point lies outside the search range"
    set inrange = 0
  end
  if $h > 0
    set triphigh = "$&trip"
    set centre = "$&trip"
    set span = $window
    set halvings = $wsteps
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
