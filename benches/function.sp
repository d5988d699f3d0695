* function: single-slope conversions, a clock-low hold and test-mode decisions, from power-up
.include conditions.inc
.param vdd=1.8
.param step={(vdd - 0.1) / 64}
.param col0={0.05 + 10.5 * step} col1={0.05 + 31.5 * step} col2={0.05 + 52.5 * step}
.param mid={vdd / 2}

* CLOCK: 198 CONVERSION CLOCKS, 50 US LOW, 12 MORE
vclk1 clks clkmid pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 198)
vclk2 clkmid 0 pulse(0 {vdd} 70u 0.5n 0.5n 49.5n 100n 12)

* RAMP: THREE 64-STEP SLOPES, EACH RETURNING DURING A CLOCK-LOW HALF, THEN 80 MV FOR THE RESTART
vramp1 ramps rampmid pulse(0.05 {vdd - 0.05} 100n 6.4u 20n 55n 6.6u 3)
vramp2 rampmid 0 pwl(0 0 19.965u 0 19.975u 0.03)

* COLUMN: HALF A STEP OFF THE RAMP GRID; THEN CM = 0 DECISIONS; THEN OPPOSITE TO THE TEST PINS
vcol cols 0 pwl(0 {col0} 6.565u {col0} 6.566u {col1} 13.165u {col1} 13.166u {col2} 19.965u {col2} 19.966u 0.095
+ 70.065u 0.095 70.066u 0.065 70.165u 0.065 70.166u 0.095 70.265u 0.095 70.266u 0.065
+ 70.365u 0.065 70.366u 0.05 70.465u 0.05 70.466u 0.18 70.665u 0.18 70.666u 0.05 70.865u 0.05 70.866u 0.18
+ 70.965u 0.18 70.966u 0.05 71.065u 0.05 71.066u 0.18)

* TEST PINS: +-20 MV ABOUT MID-RAIL, PATTERN + - - + + - + -
vtpa tpas 0 pwl(0 {mid + 0.02} 70.465u {mid + 0.02} 70.466u {mid - 0.02} 70.665u {mid - 0.02} 70.666u {mid + 0.02}
+ 70.865u {mid + 0.02} 70.866u {mid - 0.02} 70.965u {mid - 0.02} 70.966u {mid + 0.02} 71.065u {mid + 0.02} 71.066u {mid - 0.02})
vtpb tpbs 0 {mid}
vtest tests 0 pwl(0 0 70.375u 0 70.38u {vdd})

* POWER-UP: THE SR LATCH'S DC SOLUTION IS ITS METASTABLE POINT, WHICH NO REAL POWER-UP HOLDS UNTIL
* THE FIRST CLOCK, SO IT STARTS IN ONE OF ITS TWO STATES
.ic v(q)=0 v(qb)={vdd}

.control
tran 0.5n 71.25u 0 5n
let clk = v(clk)
let test = v(test)
let col = v(col)
let ramp = v(ramp)
let tpa = v(tpa)
let tpb = v(tpb)
let q = v(q)
let qb = v(qb)
set wr_singlescale
set wr_vecnames
wrdata function.dat clk test col ramp tpa tpb q qb
.endc
.end
