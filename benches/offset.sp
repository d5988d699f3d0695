* offset: trip point after either history, one mismatch sample a run
.include trip.inc
.param vdd=1.8 cm=0.5

.control
* 0.12 MV RESOLUTION OVER +-60 MV
set range = 0.06
set steps = 10
.include trip_search.ctl
.endc
.end
