* Shared bench conditions: supplies, bias, source impedances and output loads around the macro.
* A bench drives the source nodes cols, ramps, tpas, tpbs, tests and clks.
.include ../spice/olocomparator.spice

* SUPPLIES, EACH ON ITS OWN SOURCE
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0
vbias vbias 0 {vdd}
ibias vbias ibias 0.5u

* SOURCE IMPEDANCES
rcol cols col 20k
ccol col 0 1p
rramp ramps ramp 20k
cramp ramp 0 1p
rtpa tpas tpa 20k
ctpa tpa 0 1p
rtpb tpbs tpb 20k
ctpb tpb 0 1p
rclk clks clk 1k
rtest tests test 1k

* MACRO
xdut vdda vssa vddd vssd ibias clk test col ramp tpa tpb q qb olocomparator

* OUTPUT LOADS
xloadq q vssd vssd vddd vddd qload sky130_fd_sc_hd__inv_1
xloadqb qb vssd vssd vddd vddd qbload sky130_fd_sc_hd__inv_1
cq q 0 10f
cqb qb 0 10f
