* delay: clock-to-output at 1 mV from the trip point, each decision after a full-scale opposite one
.include trip.inc
.param vdd=1.8 cm=0.5

.control
.include trip_search.ctl

* 1 MV ABOVE AFTER A LOW HISTORY, Q RISES
alterparam hist = -1
let try = vos + 1m
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(clk) v(q) v(qb) v(vddd)
save @m.xdut.xcore.xpre.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xpre.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xpre.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xpre.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xpre.xmnk1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xpre.xmnk2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.2n 560n 0 2n
let half = v(vddd)[0] / 2
meas tran tcq_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=500n
let sink = @m.xdut.xcore.xpre.xmnk1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xpre.xmnk2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran sink3 find sink at=503.25n
let sink90 = 0.9 * sink3
meas tran fold90 trig v(clk) val=$&half rise=2 targ sink val=$&sink90 rise=1 td=500n
meas tran vdsn find @m.xdut.xcore.xpre.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] at=502.25n
meas tran vdsatn find @m.xdut.xcore.xpre.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=502.25n
meas tran vdsp find @m.xdut.xcore.xpre.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] at=502.25n
meas tran vdsatp find @m.xdut.xcore.xpre.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=502.25n
let margin_n_mv = 1000 * (vdsn - vdsatn)
let margin_p_mv = 1000 * (abs(vdsp) - abs(vdsatp))
let fold90_ns = 1e9 * fold90
let rise_ns = 1e9 * tcq_rise
print margin_n_mv margin_p_mv fold90_ns
set risev = "$&rise_ns"
destroy all

* 1 MV BELOW AFTER A HIGH HISTORY, Q FALLS
alterparam hist = 1
let try = $vosv - 1m
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(clk) v(q) v(vddd)
tran 0.2n 560n 0 2n
let half = v(vddd)[0] / 2
meas tran tcq_fall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=500n
let fall_ns = 1e9 * tcq_fall
let rise_ns = $risev
let tcq_ns = rise_ns
if fall_ns > rise_ns
  let tcq_ns = fall_ns
end
print rise_ns fall_ns tcq_ns
.endc
.end
