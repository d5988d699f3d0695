* power: average power over a full-scale ramp in 128 clocks, bias included; each supply's share, and VDDD's
* energy per cycle with its equivalent switched capacitance
.include conditions.inc
.param vdd=1.8
.param step={(vdd - 0.1) / 128}
.param col={0.05 + 64.5 * step}

* CLOCK: ONE SETTLING CLOCK AT 100 NS, THEN 128 MEASURED FROM 200 NS
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 129)
vtest tests 0 0

* RAMP: 0.05 + K * STEP AT THE RISING EDGE 200 NS + K * 100 NS; CORNERS 65 NS AFTER EDGES
vramp ramps 0 pwl(0 {0.05 - 0.35 * step} 165n {0.05 - 0.35 * step} 13.065u {0.05 + 128.65 * step})

* COLUMN: HALF A STEP OFF THE RAMP GRID AT MID-SCALE
vcol cols 0 {col}
vtpa tpas 0 {vdd / 2}
vtpb tpbs 0 {vdd / 2}

.control
save v(vdda) i(vdda) i(vddd) i(vbias)
tran 0.5n 13.01u 0 5n
let vsup = v(vdda)[0]
let pa = -1e6 * vsup * i(vdda)
let pd = -1e6 * vsup * i(vddd)
let pb = -1e6 * vsup * i(vbias)
meas tran avg_vdda_uw avg pa from=200n to=13u
meas tran avg_vddd_uw avg pd from=200n to=13u
meas tran avg_bias_uw avg pb from=200n to=13u
let avg_uw = avg_vdda_uw + avg_vddd_uw + avg_bias_uw
* SHARES OF THE TOTAL, AND VDDD'S ENERGY PER 100 NS CYCLE WITH THE CAPACITANCE THAT WOULD DRAW IT AT
* ONE FULL SWING A CYCLE (E = C VDD^2)
let share_vdda_pct = 100 * avg_vdda_uw / avg_uw
let share_vddd_pct = 100 * avg_vddd_uw / avg_uw
let share_bias_pct = 100 * avg_bias_uw / avg_uw
let vddd_fj_cycle = avg_vddd_uw * 100
let vddd_cap_ff = vddd_fj_cycle / (vsup * vsup)
print avg_uw avg_vdda_uw avg_vddd_uw avg_bias_uw
print share_vdda_pct share_vddd_pct share_bias_pct vddd_fj_cycle vddd_cap_ff
.endc
.end
