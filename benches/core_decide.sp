* core_decide: six decisions of the drawn core at +-5 mV about mid-rail, with the bias cell and the SR latch
.param vdd=1.8
.param mid={vdd / 2}
.param lo={vdd / 2 - 0.005} hi={vdd / 2 + 0.005}

.include sources.inc

* CELLS: THE CORE AS EXTRACTED, THE BIAS CELL AND SR LATCH FROM THEIR SCHEMATICS
.include ../build/netlist/bias_srlatch.spice
xbias vdda vssa ibias nb pb nc pc bias
xcore vdda vssa vddd vssd nb pb nc pc clk test col ramp tpa tpb lp ln core
xsr vddd vssd lp ln q qb srlatch
cq q 0 10f
cqb qb 0 10f

* CLOCK: 10 MHZ, RISING EDGES AT 100 NS + K * 100 NS
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 12)
vtest tests 0 0
vtpa tpas 0 {mid}
vtpb tpbs 0 {mid}
vramp ramps 0 {mid}

* COLUMN: + - - + + -, EACH LEVEL HELD FOR TWO CLOCKS FROM 65 NS AFTER AN EDGE; THE SECOND DECISION
* OF EACH LEVEL (200 NS + J * 200 NS) IS JUDGED, 6.75 TIME CONSTANTS OF THE SOURCE AFTER THE STEP
vcol cols 0 pwl(0 {hi} 265n {hi} 266n {lo} 665n {lo} 666n {hi} 1065n {hi} 1066n {lo})

* POWER-UP: THE SR LATCH STARTS IN ONE OF ITS TWO STATES
.ic v(q)=0 v(qb)={vdd}

.control
tran 0.1n 1.25u 0 1n
* INP ABOVE INN PULLS OP, AND SO LP, LOW; BOTH HIGH 40 NS AFTER THE EDGE IS NO DECISION
meas tran lp1 find v(lp) at=240n
meas tran ln1 find v(ln) at=240n
meas tran lp2 find v(lp) at=440n
meas tran ln2 find v(ln) at=440n
meas tran lp3 find v(lp) at=640n
meas tran ln3 find v(ln) at=640n
meas tran lp4 find v(lp) at=840n
meas tran ln4 find v(ln) at=840n
meas tran lp5 find v(lp) at=1040n
meas tran ln5 find v(ln) at=1040n
meas tran lp6 find v(lp) at=1240n
meas tran ln6 find v(ln) at=1240n
let half = v(vddd)[0] / 2
let high1 = (lp1 lt half) and (ln1 gt half)
let low2 = (ln2 lt half) and (lp2 gt half)
let low3 = (ln3 lt half) and (lp3 gt half)
let high4 = (lp4 lt half) and (ln4 gt half)
let high5 = (lp5 lt half) and (ln5 gt half)
let low6 = (ln6 lt half) and (lp6 gt half)
let errors = 6 - high1 - low2 - low3 - high4 - high5 - low6
print errors
.endc
.end
