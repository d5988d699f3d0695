* Clock-to-output at $od: rising from $risefrom + $od after a low history, falling from $fallfrom - $od after a
* high history; leaves rise_ns, fall_ns and tcq_ns, the worse of the two, in the const plot.
alterparam hist = -1
let try = $risefrom + $od
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(clk) v(q) v(vddd)
tran 0.1n 460n 0 1n
let half = v(vddd)[0] / 2
meas tran tcq_rise trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=400n
let rise = 1e9 * tcq_rise
set risev = "$&rise"
destroy all

alterparam hist = 1
let try = $fallfrom - $od
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(clk) v(q) v(vddd)
tran 0.1n 460n 0 1n
let half = v(vddd)[0] / 2
meas tran tcq_fall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=400n
let fall = 1e9 * tcq_fall
set fallv = "$&fall"
destroy all

let rise_ns = $risev
let fall_ns = $fallv
let tcq_ns = rise_ns
if fall_ns > rise_ns
  let tcq_ns = fall_ns
end
