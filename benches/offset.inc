* The offset bench's trip search, shared with the model's mismatch samples.
.include conditions.inc
.param vd=0

* CLOCK: TWO DECISIONS AT 10 MHZ, THE SECOND JUDGED
* The first decision from the operating point trips up to 12 mV away from the later ones (mismatch
* sample at tt, cm = 0.5), which agree from the second on: the common sources and bias lines start it from
* rest, not from the previous cycle.
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n 2)
vtest tests 0 0

* INPUTS: VCM + VD AGAINST VCM, VCM = 0.05 + CM (VDD - 0.1), HELD FROM THE OPERATING POINT ON
vcol cols 0 {0.05 + cm * (vdd - 0.1) + vd}
vramp ramps 0 {0.05 + cm * (vdd - 0.1)}
vtpa tpas 0 {0.05 + cm * (vdd - 0.1)}
vtpb tpbs 0 {0.05 + cm * (vdd - 0.1)}

.control
* BISECTION OVER +-120 MV IN 10 HALVINGS, 0.23 MV RESOLUTION; THE DRAWN CORE'S SAMPLES REACH PAST 60 MV
set range = 0.12
set steps = 10
set inrange = 1
set tstop = 160n
set tread = 159n
let unresolved = 0
let centre = 0
let span = $range
let halvings = $steps
.include bisect.ctl
let vos_mv = 1000 * trip
let unresolved_steps = unresolved
if $inrange > 0
  print vos_mv unresolved_steps
end
.endc
