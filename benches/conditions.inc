* Shared bench conditions: supplies, bias, source impedances and output loads around the macro.
.include ../spice/olocomparator.spice
.include sources.inc

* MACRO
xdut vdda vssa vddd vssd ibias clk test col ramp tpa tpb q qb olocomparator

* OUTPUT LOADS
xloadq q vssd vssd vddd vddd qload sky130_fd_sc_hd__inv_1
xloadqb qb vssd vssd vddd vddd qbload sky130_fd_sc_hd__inv_1
cq q 0 10f
cqb qb 0 10f
