* Trip point by bisection after a high history over +-$range V in $steps halvings, then after a low
* history over +-$window V about the first in $wsteps halvings; sets vos and vosv, prints vos_mv,
* hyst_mv, the two trip points and the count of steps whose decision had not split.
* A trip point that bisect.ctl refuses is no figure: nothing is printed, so the rows that read it fail.
set inrange = 1
set tstop = 450n
set tread = 449n
let unresolved = 0
let centre = 0
let span = $range
let halvings = $steps

* BISECTION AFTER EACH HISTORY
foreach h 1 -1
  alterparam hist = $h
.include bisect.ctl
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
let unresolved_steps = unresolved
set vosv = "$&vos"
if $inrange > 0
  print vos_mv hyst_mv trip_after_high_mv trip_after_low_mv unresolved_steps
end
