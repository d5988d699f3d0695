* The model's delay and energy runs: the delay bench's trip searches, clock-to-output at 1, 5 and 50 mV from
* the trip point after the same history, and the supply energy of one cycle with a 50 mV decision.
.include trip.inc

.control
* 78 UV RESOLUTION, 0.03 NS AT 1 MV FOR A 0.36 NS TAU: FEWER HALVINGS THAN THE MEMORY ROW'S SEARCH
set range = 0.04
set steps = 10
set window = 0.00125
set wsteps = 5
.include trip_search.ctl
set risefrom = $triplow
set fallfrom = $triphigh

* DELAY LAW: TWO FIT POINTS AND THE CHECK POINT
set od = 1m
.include tcq.ctl
let tcq_1mv_ns = tcq_ns
set od = 5m
.include tcq.ctl
let tcq_5mv_ns = tcq_ns
set od = 50m
.include tcq.ctl
let tcq_50mv_ns = tcq_ns
print tcq_1mv_ns tcq_5mv_ns tcq_50mv_ns

* ENERGY OF ONE CYCLE: SUPPLIES AND BIAS SOURCE FROM THE RISING EDGE AT 400 NS TO THE NEXT AT 500 NS
alterparam hist = -1
let try = $triplow + 50m
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(vdda) i(vdda) i(vddd) i(vbias)
tran 0.1n 500n 0 1n
let supply = -v(vdda) * (i(vdda) + i(vddd) + i(vbias))
meas tran cycle_energy integ supply from=400n to=500n
let e_pj = 1e12 * cycle_energy
print e_pj
.endc
