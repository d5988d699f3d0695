* trip: trip point after either history, then clock-to-output at 1 mV from it, at one common mode
.include conditions.inc
.param vdd=1.8 cm=0.5
.param vcm={0.05 + cm * (vdd - 0.1)}
.param vd=0 hist=1
.param low={vcm < vdd / 2}
.param histp={hist > 0 ? (low ? vdd - 0.05 : vcm) : (low ? vcm : 0.05)}
.param histn={hist > 0 ? (low ? vcm : 0.05) : (low ? vdd - 0.05 : vcm)}

* CLOCK: A HISTORY DECISION AT 100 NS, THE MEASURED ONE AT 500 NS
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 400n 2)
vtest tests 0 0

* INPUTS: FULL-SCALE HISTORY, THEN VCM + VD AGAINST VCM, SETTLED OVER 17 TIME CONSTANTS
vcol cols 0 pwl(0 {histp} 160n {histp} 161n {vcm + vd})
vramp ramps 0 pwl(0 {histn} 160n {histn} 161n {vcm})
vtpa tpas 0 {0.05 + cm * (vdd - 0.1)}
vtpb tpbs 0 {0.05 + cm * (vdd - 0.1)}

.control
* BISECTION AFTER EACH HISTORY
foreach h 1 -1
  set lo = -0.04
  set hi = 0.04
  alterparam hist = $h
  repeat 13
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
print vos_mv hyst_mv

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
meas tran tcq_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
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
meas tran tcq_fall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
let fall_ns = 1e9 * tcq_fall
let rise_ns = $risev
let tcq_ns = rise_ns
if fall_ns > rise_ns
  let tcq_ns = fall_ns
end
print rise_ns fall_ns tcq_ns
.endc
.end
