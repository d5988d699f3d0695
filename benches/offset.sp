* offset: trip point after either history, one mismatch sample a run
.include trip.inc
.param vdd=1.8 cm=0.5

.control
.include trip_search.ctl
.endc
.end
