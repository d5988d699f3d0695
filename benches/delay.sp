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

* HEADROOM, BIAS-LINE STEPS AND RESET RELEASE, 1 MV ABOVE AFTER A LOW HISTORY
alterparam hist = -1
let try = vos + 1m
set tryv = "$&try"
alterparam vd = $tryv
reset
save v(vddd) v(xdut.xcore.en) v(xdut.xcore.xlat.clkr)
save v(xdut.nb) v(xdut.pb) v(xdut.nc) v(xdut.pc)
save @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xpre.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xpre.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xpre.xmk1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xpre.xmk1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xpre.xms1a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xpre.xms1a.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 410n 0 1n
let half = v(vddd)[0] / 2
meas tran release trig v(xdut.xcore.en) val=$&half rise=3 targ v(xdut.xcore.xlat.clkr) val=$&half rise=3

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

* BIAS LINES: LARGEST STEP BETWEEN THE EDGE AND THE RESET RELEASE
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
let release_ns = 1e9 * release
print margin_n_mv margin_p_mv margin_sink_mv margin_source_mv
print step_nb_mv step_pb_mv step_nc_mv step_pc_mv release_ns
destroy all

* 1 MV FROM THE MEAN TRIP POINT AFTER EACH HISTORY
set od = 1m
set risefrom = $vosv
set fallfrom = $vosv
.include tcq.ctl
print rise_ns fall_ns tcq_ns
.endc
.end
