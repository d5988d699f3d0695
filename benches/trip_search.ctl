* Trip point by bisection after a high and after a low history; sets vos and vosv, prints vos_mv and hyst_mv.
* A trip point at the edge of the search range is no figure: nothing is printed, so the rows that read it fail.
set inrange = 1
* BISECTION AFTER EACH HISTORY
foreach h 1 -1
  set lo = -0.1
  set hi = 0.1
  alterparam hist = $h
  repeat 14
    let mid = ($lo + $hi) / 2
    set try = "$&mid"
    alterparam vd = $try
    reset
    save v(q) v(qb)
    tran 0.2n 560n 0 2n
    meas tran qend find v(q) at=549n
    meas tran qbend find v(qb) at=549n
    if qend > qbend
      set hi = "$try"
    else
      set lo = "$try"
    end
    destroy all
  end
  let trip = ($lo + $hi) / 2
  if abs(trip) > 0.0999
    echo "Error: the trip point lies outside the search range of +-100 mV"
    set inrange = 0
  end
  if $h > 0
    set triphigh = "$&trip"
  else
    set triplow = "$&trip"
  end
end
let vos = ($triphigh + $triplow) / 2
let vos_mv = 1000 * vos
let hyst_mv = 1000 * ($triphigh - $triplow)
set vosv = "$&vos"
if $inrange > 0
  print vos_mv hyst_mv
end
