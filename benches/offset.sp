* offset: trip point after either history, one mismatch sample a run
.include trip.inc
.param vdd=1.8 cm=0.5

.control
* 0.1 MV RESOLUTION OVER +-100 MV
set range = 0.1
set steps = 11
.include trip_search.ctl
.endc
.end
