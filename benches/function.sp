* function: single-slope conversions, a clock-low hold, test-mode decisions and a common-mode jump
* across the input range, from power-up
.include conditions.inc
.param vdd=1.8
.param step={(vdd - 0.1) / 64}
.param col0={0.05 + 10.5 * step} col1={0.05 + 31.5 * step} col2={0.05 + 52.5 * step}
.param mid={vdd / 2}

* CLOCK: 198 CONVERSION CLOCKS, 50 US LOW, 18 MORE
vclk1 clks clkmid pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 198)
vclk2 clkmid 0 pulse(0 {vdd} 70u 0.5n 0.5n 49.5n 100n 18)

* RAMP: THREE 64-STEP SLOPES, EACH RETURNING DURING A CLOCK-LOW HALF, THEN 80 MV FOR THE RESTART;
* THEN THE COMMON-MODE JUMP: 0.2 V, 1.6 V AND 0.2 V AGAIN, EACH STEP 20 NS AFTER A DECISION'S EDGE SO THAT
* THE 20 KOHM AND 1 PF SOURCES SETTLE FOR 80 NS (RAMP AND COLUMN MOVE TOGETHER THROUGH EQUAL SOURCES)
vramp1 ramps rampmid pulse(0.05 {vdd - 0.05} 100n 6.4u 20n 55n 6.6u 3)
vramp2 rampmid 0 pwl(0 0 19.965u 0 19.975u 0.03 71.12u 0.03 71.121u 0.15 71.32u 0.15 71.321u 1.55
+ 71.52u 1.55 71.521u 0.15)

* COLUMN: HALF A STEP OFF THE RAMP GRID; THEN CM = 0 DECISIONS; THEN OPPOSITE TO THE TEST PINS; THEN +6 AND
* -6 MV ABOUT THE RAMP AT 0.2 V, 1.6 V AND 0.2 V, SO THAT EACH JUMP FOLLOWS A LOW DECISION WITH A HIGH ONE:
* 6 MV, SO THAT WITH THE SOURCES' RESIDUE (UNDER 0.5 MV AFTER 80 NS) THEY LIE OUTSIDE THE JUDGE'S 5 MV GUARD
* BAND; EACH STEP 20 NS AFTER AN EDGE
vcol cols 0 pwl(0 {col0} 6.565u {col0} 6.566u {col1} 13.165u {col1} 13.166u {col2} 19.965u {col2} 19.966u 0.095
+ 70.065u 0.095 70.066u 0.065 70.165u 0.065 70.166u 0.095 70.265u 0.095 70.266u 0.065
+ 70.365u 0.065 70.366u 0.05 70.465u 0.05 70.466u 0.18 70.665u 0.18 70.666u 0.05 70.865u 0.05 70.866u 0.18
+ 70.965u 0.18 70.966u 0.05 71.065u 0.05 71.066u 0.18 71.12u 0.18 71.121u 0.206 71.22u 0.206 71.221u 0.194
+ 71.32u 0.194 71.321u 1.606 71.42u 1.606 71.421u 1.594 71.52u 1.594 71.521u 0.206 71.62u 0.206 71.621u 0.194)

* TEST PINS: +-20 MV ABOUT MID-RAIL, PATTERN + - - + + - + -
vtpa tpas 0 pwl(0 {mid + 0.02} 70.465u {mid + 0.02} 70.466u {mid - 0.02} 70.665u {mid - 0.02} 70.666u {mid + 0.02}
+ 70.865u {mid + 0.02} 70.866u {mid - 0.02} 70.965u {mid - 0.02} 70.966u {mid + 0.02} 71.065u {mid + 0.02} 71.066u {mid - 0.02})
vtpb tpbs 0 {mid}
vtest tests 0 pwl(0 0 70.375u 0 70.38u {vdd} 71.12u {vdd} 71.121u 0)

* POWER-UP: THE SR LATCH'S DC SOLUTION IS ITS METASTABLE POINT, WHICH NO REAL POWER-UP HOLDS UNTIL
* THE FIRST CLOCK, SO IT STARTS IN ONE OF ITS TWO STATES
.ic v(q)=0 v(qb)={vdd}

.control
tran 0.5n 71.85u 0 5n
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
