* delay: clock-to-output at 1 mV from the trip point, each decision after a full-scale opposite one
.include trip.inc
.param vdd=1.8 cm=0.5

.control
* 10 UV RESOLUTION FOR THE MEMORY ROW: +-40 MV FOR THE FIRST TRIP POINT (THE DRAWN CORE HOLDS A SYSTEMATIC
* OFFSET OF SEVERAL MV), +-1.25 MV ABOUT IT FOR THE SECOND (ITS MEMORY REACHES 0.3 MV)
set range = 0.04
set steps = 13
set window = 0.00125
set wsteps = 8
.include trip_search.ctl

* HEADROOM, BIAS-LINE STEPS AND THE TRIGGER, 1 MV ABOVE THE TRIP POINT AFTER A LOW HISTORY
alterparam hist = -1
let try = vos + 1m
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(vddd) v(xdut.xcore.en) v(xdut.xcore.xlat.trg) v(xdut.xcore.op) v(xdut.xcore.on)
save v(xdut.xcore.xpre.sp) v(xdut.xcore.xpre.sn)
save v(xdut.nb) v(xdut.pb) v(xdut.nc) v(xdut.pc)
save @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xpre.xmk1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xpre.xmk1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xpre.xms1a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xpre.xms1a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 420n 0 1n
let vsup = v(vddd)[0]
let half = vsup / 2
let quarter = vsup / 4

* TRIGGER: TRG AT A QUARTER OF THE SUPPLY, ABOUT THE FOOT'S THRESHOLD
meas tran ten when v(xdut.xcore.en)=$&half rise=1 td=400n
meas tran ttrig when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran opup find v(xdut.xcore.op) when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran onup find v(xdut.xcore.on) when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran spt find v(xdut.xcore.xpre.sp) when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran snt find v(xdut.xcore.xpre.sn) when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran idn find @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id] when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran idp find @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[id] when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
let dvcm_trig_mv = 1000 * (vsup - (opup + onup) / 2)
let trig_ns = 1e9 * (ttrig - ten)

* SIGNAL-FREE FALL: COMMON-MODE FALL OF OP AND ON WHEN THE LATER CONDUCTING PAIR'S COMMON SOURCE IS LAST
* MORE THAN 20 MV FROM ITS LEVEL AT THE TRIGGER; A PAIR CONDUCTS WITH A FIFTH OF THE OTHER'S CURRENT OR MORE
let window = (time gt 400.5n) * (time lt ttrig)
let awayp = window * (abs(v(xdut.xcore.xpre.sp) - spt) gt 0.02)
let awayn = window * (abs(v(xdut.xcore.xpre.sn) - snt) gt 0.02)
let tp = vecmax(awayp * time)
let tn = vecmax(awayn * time)
let conductp = abs(idp) ge 0.2 * abs(idn)
let conductn = abs(idn) ge 0.2 * abs(idp)
let tpairs = 400.5n
if conductp
  if tp > tpairs
    let tpairs = tp
  end
end
if conductn
  if tn > tpairs
    let tpairs = tn
  end
end
meas tran oppair find v(xdut.xcore.op) at=$&tpairs
meas tran onpair find v(xdut.xcore.on) at=$&tpairs
let pairs_ns = 1e9 * (tpairs - ten)
let dvcm_pairs_mv = 1000 * (vsup - (oppair + onpair) / 2)
let signal_free = dvcm_pairs_mv / dvcm_trig_mv
let dupper = onup - opup

* PAIRS, SINK AND SOURCE: VDS - VDSAT 4 NS INTO EVALUATION, SETTLED
meas tran vdsn find @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] at=404n
meas tran vdsatn find @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=404n
meas tran vdsp find @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds] at=404n
meas tran vdsatp find @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=404n
meas tran vdsk find @m.xdut.xcore.xpre.xmk1a.msky130_fd_pr__nfet_01v8[vds] at=404n
meas tran vdsatk find @m.xdut.xcore.xpre.xmk1a.msky130_fd_pr__nfet_01v8[vdsat] at=404n
meas tran vdss find @m.xdut.xcore.xpre.xms1a.msky130_fd_pr__pfet_01v8[vds] at=404n
meas tran vdsats find @m.xdut.xcore.xpre.xms1a.msky130_fd_pr__pfet_01v8[vdsat] at=404n
let margin_n_mv = 1000 * (vdsn - vdsatn)
let margin_p_mv = 1000 * (abs(vdsp) - abs(vdsatp))
let margin_sink_mv = 1000 * (vdsk - vdsatk)
let margin_source_mv = 1000 * (abs(vdss) - abs(vdsats))

* BIAS LINES: LARGEST STEP BETWEEN THE EDGE AND 3 NS AFTER IT
meas tran nb0 find v(xdut.nb) at=399.5n
meas tran pb0 find v(xdut.pb) at=399.5n
meas tran nc0 find v(xdut.nc) at=399.5n
meas tran pc0 find v(xdut.pc) at=399.5n
let dnb = abs(v(xdut.nb) - nb0)
let dpb = abs(v(xdut.pb) - pb0)
let dnc = abs(v(xdut.nc) - nc0)
let dpc = abs(v(xdut.pc) - pc0)
meas tran nbstep max dnb from=400n to=403n
meas tran pbstep max dpb from=400n to=403n
meas tran ncstep max dnc from=400n to=403n
meas tran pcstep max dpc from=400n to=403n
let step_nb_mv = 1000 * nbstep
let step_pb_mv = 1000 * pbstep
let step_nc_mv = 1000 * ncstep
let step_pc_mv = 1000 * pcstep
set dupperv = "$&dupper"
print margin_n_mv margin_p_mv margin_sink_mv margin_source_mv
print step_nb_mv step_pb_mv step_nc_mv step_pc_mv
print dvcm_trig_mv trig_ns pairs_ns dvcm_pairs_mv signal_free
destroy all

* INTEGRATION GAIN: V(ON) - V(OP) AT THE TRIGGER, 1 MV BELOW THE TRIP POINT AFTER THE SAME HISTORY
let try = vos - 1m
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(vddd) v(xdut.xcore.xlat.trg) v(xdut.xcore.op) v(xdut.xcore.on)
tran 0.1n 420n 0 1n
let quarter = v(vddd)[0] / 4
meas tran oplow find v(xdut.xcore.op) when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
meas tran onlow find v(xdut.xcore.on) when v(xdut.xcore.xlat.trg)=$&quarter rise=1 td=400n
let dlower = onlow - oplow
set dlowerv = "$&dlower"
destroy all
let gain = ($dupperv - $dlowerv) / 2m
print gain

* 1 MV FROM THE MEAN TRIP POINT AFTER EACH HISTORY
set od = 1m
set risefrom = $vosv
set fallfrom = $vosv
.include tcq.ctl
print rise_ns fall_ns tcq_ns
.endc
.end
