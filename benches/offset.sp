* offset: trip point at the 10 MHz clock with the input held, one mismatch sample a run
.param vdd=1.8 cm=0.5
.include offset.inc
.end
