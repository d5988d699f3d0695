* idle: supply current with the clock held low after five decisions, bias input excluded
.include conditions.inc
.param vdd=1.8 cm=0.5
.param vcm={0.05 + cm * (vdd - 0.1)}

* CLOCK: FIVE DECISIONS FROM 100 NS, LOW FROM 550 NS TO THE END
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 5)
vtest tests 0 0

* INPUTS: 50 MV ABOUT VCM, SIGN + - + - +, CHANGED 65 NS AFTER EACH RISING EDGE
vcol cols 0 pwl(0 {vcm + 0.025} 165n {vcm + 0.025} 166n {vcm - 0.025} 265n {vcm - 0.025} 266n {vcm + 0.025}
+ 365n {vcm + 0.025} 366n {vcm - 0.025} 465n {vcm - 0.025} 466n {vcm + 0.025})
vramp ramps 0 pwl(0 {vcm - 0.025} 165n {vcm - 0.025} 166n {vcm + 0.025} 265n {vcm + 0.025} 266n {vcm - 0.025}
+ 365n {vcm - 0.025} 366n {vcm + 0.025} 465n {vcm + 0.025} 466n {vcm - 0.025})
vtpa tpas 0 {vcm}
vtpb tpbs 0 {vcm}

.control
save i(vdda) i(vddd)
tran 0.5n 1.55u 0 5n
let ia = -1e9 * i(vdda)
let id = -1e9 * i(vddd)
meas tran idd_vdda_na avg ia from=1.35u to=1.55u
meas tran idd_vddd_na avg id from=1.35u to=1.55u
let idd_na = idd_vdda_na + idd_vddd_na
print idd_na
.endc
.end
