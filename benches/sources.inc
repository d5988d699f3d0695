* Supplies, bias current and source impedances shared by every bench that clocks the comparator.
* A bench drives the source nodes cols, ramps, tpas, tpbs, tests and clks.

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
